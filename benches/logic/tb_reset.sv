// ==========================================================================
// tb_reset.sv  Unknown outputs of ninrow_trim after each reset
// ==========================================================================
`timescale 1ns / 1ps

module tb_reset;

  localparam int TIMEOUT_CYCLES = 2000;
  localparam int WEAK_TAPS      = 2;

  logic        clk        = 1'b0;
  logic        por_n      = 1'b1;
  logic        rst_n      = 1'b1;
  logic        vddl_ok    = 1'b0;
  logic        rrdv_en    = 1'b1;
  logic        retrim     = 1'b0;
  logic        host_req   = 1'b0;
  logic        host_we    = 1'b0;
  logic [3:0]  host_addr  = 4'd0;
  logic [15:0] host_din   = 16'd0;
  logic        host_ack;
  logic [15:0] host_dout;
  logic        trim_done;
  logic        trim_fail;
  logic [2:0]  trim_code;
  logic        mem_ce;
  logic        mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din;
  logic [2:0]  mem_tap;
  logic        mem_rrdv_en;
  logic [15:0] mem_dout   = 16'd0;

  int unknown_total       = 0;
  int failures            = 0;

  always #10 clk = !clk;

  ninrow_trim dut (.*);

  // --------------------------------------------------------------------------
  // Macro stand-in
  // --------------------------------------------------------------------------
  // The array starts at zero, so that an unknown can only come from the trim
  // logic. Writes at tap codes below WEAK_TAPS lose bit 0, so the search has
  // to step past its first codes.
  logic [15:0] array [16];

  initial
    for (int row = 0; row < 16; row++)
      array[row] = 16'd0;

  always @(posedge clk)
    if (mem_ce === 1'b1) begin
      if (mem_we === 1'b1)
        array[mem_addr] <= (mem_tap < WEAK_TAPS) ? (mem_din & 16'hFFFE) : mem_din;
      else
        mem_dout <= #4 array[mem_addr];
    end

  // --------------------------------------------------------------------------
  // Unknown count
  // --------------------------------------------------------------------------
  function automatic int unknown_bits();
    logic [47:0] outputs;
    int count = 0;
    outputs = {host_ack, host_dout, trim_done, trim_fail, trim_code,
               mem_ce, mem_we, mem_addr, mem_din, mem_tap, mem_rrdv_en};
    foreach (outputs[bit_index])
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic sample(input string label);
    int count;
    count = unknown_bits();
    unknown_total += count;
    $display("unknown %-24s %0d", label, count);
  endtask

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_done(input string label);
    int waited = 0;
    while (trim_done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (trim_done !== 1'b1) begin
      $display("error %s: no trim_done within %0d cycles", label, TIMEOUT_CYCLES);
      failures++;
    end else begin
      $display("done  %-24s code %0d fail %0d after %0d cycles", label, trim_code, trim_fail, waited);
    end
  endtask

  // Mid-search: ce is high and trim_done low.
  task automatic wait_busy(input int count);
    cycles(count);
    if (mem_ce !== 1'b1 || trim_done !== 1'b0) begin
      $display("error: no search under way");
      failures++;
    end
  endtask

  task automatic check_ce_low(input string label);
    if (mem_ce !== 1'b0) begin
      $display("error %s: mem_ce is %b during reset", label, mem_ce);
      failures++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    // power-on reset alone, from an unknown start, asserted after time zero
    // and sampled before the first clock edge
    #2 por_n = 1'b0;
    #3 sample("por_held_no_clock");
    cycles(3);
    sample("por_held");
    check_ce_low("por");
    vddl_ok = 1'b1;
    @(negedge clk) por_n = 1'b1;
    cycles(4);
    sample("por_released");
    wait_done("first_search");

    // warm reset alone, while idle
    @(negedge clk) rst_n = 1'b0;
    #1 sample("rst_held_no_clock");
    cycles(3);
    sample("rst_held");
    check_ce_low("rst");
    @(negedge clk) rst_n = 1'b1;
    cycles(4);
    sample("rst_released");
    if (trim_done !== 1'b1) begin
      $display("error: rst_n lost trim_done");
      failures++;
    end

    // both resets together
    @(negedge clk) begin
      por_n = 1'b0;
      rst_n = 1'b0;
    end
    #1 sample("both_held_no_clock");
    cycles(3);
    sample("both_held");
    check_ce_low("both");
    @(negedge clk) begin
      por_n = 1'b1;
      rst_n = 1'b1;
    end
    cycles(4);
    sample("both_released");
    wait_done("after_both");

    // power-on reset during a search
    @(negedge clk) retrim = 1'b1;
    wait_busy(40);
    retrim = 1'b0;
    @(negedge clk) por_n = 1'b0;
    #1 sample("por_in_search_no_clock");
    cycles(3);
    sample("por_in_search_held");
    check_ce_low("por_in_search");
    @(negedge clk) por_n = 1'b1;
    cycles(4);
    sample("por_in_search_released");
    wait_done("after_por_in_search");

    // warm reset during a search, which restarts it
    @(negedge clk) retrim = 1'b1;
    wait_busy(100);
    retrim = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    #1 sample("rst_in_search_no_clock");
    cycles(3);
    sample("rst_in_search_held");
    check_ce_low("rst_in_search");
    @(negedge clk) rst_n = 1'b1;
    cycles(4);
    sample("rst_in_search_released");
    wait_done("after_rst_in_search");

    // rst_n held across a por_n pulse, released first and then last
    @(negedge clk) rst_n = 1'b0;
    cycles(2);
    @(negedge clk) por_n = 1'b0;
    cycles(2);
    @(negedge clk) rst_n = 1'b1;
    cycles(2);
    sample("por_after_rst_held");
    @(negedge clk) por_n = 1'b1;
    cycles(4);
    sample("por_after_rst_released");
    wait_done("after_overlap");

    cycles(10);
    sample("end_idle");
    $display("unknown_total %0d", unknown_total);
    $display("failures %0d", failures);
    $display("tb_reset: end");
    $finish;
  end

endmodule
