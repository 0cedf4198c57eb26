// ==========================================================================
// trim_search.sv  Trim search on the model at one corner
// ==========================================================================
`timescale 1ns / 1ps

module trim_search;

  localparam real PERIOD = 20.0;
  localparam int  LIMIT  = 8 * 70 + 50;   // cycles: eight codes of 64 accesses, and the start

  logic        clk = 1'b0;
  logic        por_n = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce, we, rrdv_en, host_ack, trim_done, trim_fail;
  logic [3:0]  addr;
  logic [15:0] din, dout, host_dout;
  logic [2:0]  tap, trim_code;
  real         vddh, vddl;

  always #(PERIOD / 2) clk = ~clk;

  ninrow_trim trim (
    .clk(clk), .por_n(por_n), .rst_n(rst_n), .vddl_ok(1'b1), .rrdv_en(1'b1),
    .retrim(1'b0), .host_req(1'b0), .host_we(1'b0), .host_addr(4'd0), .host_din(16'd0),
    .host_ack(host_ack), .host_dout(host_dout), .trim_done(trim_done), .trim_fail(trim_fail),
    .trim_code(trim_code), .mem_ce(ce), .mem_we(we), .mem_addr(addr), .mem_din(din),
    .mem_tap(tap), .mem_rrdv_en(rrdv_en), .mem_dout(dout));

  ninrow_model macro (
    .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout), .tap(tap),
    .rrdv_en(rrdv_en), .vddh(vddh), .vddl(vddl));

  // ------------------------------------------------------------------------
  // Figures of the model at codes 0 and 7 and at the kept code
  // ------------------------------------------------------------------------
  // The search reads checkerboards, and trimmed.py compares access_ns with
  // the transistors' checkerboard read, so the plain names are checkerboard
  // figures. The same-word read is printed beside them at the kept code.
  task automatic report_figures(input int kept);
    int first;
    first = -1;
    for (int code = 7; code >= 0; code--)
      if (macro.read_ok(code) && macro.write_ok(code)) first = code;
    $display("first_code = %0d", first);
    $display("kept_code = %0d", kept);
    $display("trim_fail = %0d", trim_fail);
    $display("required_mv = %.3f", macro.required_mv());
    for (int code = 0; code < 8; code += 7) begin
      $display("access_code%0d_ns = %.4f", code, macro.access_pattern_ns(code, 1'b0));
      $display("split_code%0d_mv = %.2f", code, macro.split_pattern_mv(code, 1'b0));
      $display("write_margin_code%0d_ns = %.4f", code, macro.write_margin_ns(code));
    end
    $display("access_ns = %.4f", macro.access_pattern_ns(kept, 1'b0));
    $display("split_mv = %.2f", macro.split_pattern_mv(kept, 1'b0));
    $display("write_margin_ns = %.4f", macro.write_margin_ns(kept));
    $display("access_same_ns = %.4f", macro.access_pattern_ns(kept, 1'b1));
    $display("split_same_mv = %.2f", macro.split_pattern_mv(kept, 1'b1));
    if (macro.leakage_loaded) macro.report_idle_power();
  endtask

  initial begin
    // the model loads its parameters at time 0
    #1 vddh = macro.vdd_v;
    vddl = macro.vddl_v;
    #(3 * PERIOD) por_n = 1'b1;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < LIMIT && trim_done !== 1'b1; cycle++) @(posedge clk);
    if (trim_done !== 1'b1) $fatal(1, "trim_search: the search did not finish in %0d cycles", LIMIT);
    report_figures(trim_code);
    $finish;
  end

endmodule
