// ==========================================================================
// model_power.sv  Model power over the rw_power accesses
// ==========================================================================
`timescale 1ns / 1ps

module model_power;

  localparam real PERIOD        = 20.0;
  localparam real FIRST_RISE    = 10.0;
  localparam real SAMPLE_BEFORE = 0.5;    // dout is checked this long before the next rising edge
  localparam int  STEPS         = 8;
  localparam int  ACCESSES      = 2 * STEPS;
  localparam int  SKIP_CYCLES   = 2;

  logic        clk = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic [15:0] dout;
  logic [2:0]  tap = 3'd7;
  real         vddh = 0.0;
  real         vddl = 0.0;
  real         energy_at [ACCESSES + 1];

  always #(PERIOD / 2) clk = !clk;

  ninrow_model macro (
    .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout), .tap(tap),
    .rrdv_en(1'b1), .vddh(vddh), .vddl(vddl));

  // ------------------------------------------------------------------------
  // Access list of rw_power
  // ------------------------------------------------------------------------
  // Each step writes a row with its checkerboard word and reads it back.
  function automatic bit is_write(input int index);
    return index % 2 == 0;
  endfunction

  function automatic logic [3:0] row_of(input int index);
    return 4'((5 * (index / 2)) % 16);
  endfunction

  function automatic logic [15:0] word_of(input int index);
    return (index / 2) % 2 == 1 ? 16'h5555 : 16'hAAAA;
  endfunction

  function automatic real rise_ns(input int index);
    return FIRST_RISE + PERIOD * index;
  endfunction

  // ------------------------------------------------------------------------
  // Stimulus and read checks
  // ------------------------------------------------------------------------
  // Inputs change on the falling edge before their rising edge. The first
  // access is set at 1 ns instead, after the model has loaded its file.
  task automatic drive();
    for (int index = 0; index < ACCESSES; index++) begin
      if (index > 0) @(negedge clk);
      energy_at[index] = macro.energy_pj;
      ce   = 1'b1;
      we   = is_write(index);
      addr = row_of(index);
      din  = is_write(index) ? word_of(index) : din;
    end
    @(negedge clk);
    energy_at[ACCESSES] = macro.energy_pj;
    ce = 1'b0;
    we = 1'b0;
  endtask

  task automatic check_reads();
    for (int index = 1; index < ACCESSES; index += 2) begin
      #(rise_ns(index + 1) - SAMPLE_BEFORE - $realtime);
      if (dout !== word_of(index))
        $fatal(1, "model_power: read %0d of row %0d gave %h, expected %h",
               index, row_of(index), dout, word_of(index));
    end
  endtask

  // ------------------------------------------------------------------------
  // Figures
  // ------------------------------------------------------------------------
  // The average runs over whole cycles from the third, as power.py takes
  // the transistor run.
  task automatic report();
    real read_energy, write_energy;
    int  reads, writes;
    read_energy  = 0.0;
    write_energy = 0.0;
    reads        = 0;
    writes       = 0;
    for (int index = SKIP_CYCLES; index < ACCESSES; index++)
      if (is_write(index)) begin
        write_energy += energy_at[index + 1] - energy_at[index];
        writes++;
      end else begin
        read_energy += energy_at[index + 1] - energy_at[index];
        reads++;
      end
    $display("tap_code = %0d", tap);
    $display("model_power_uw = %.6g",
             macro.average_power_uw(rise_ns(SKIP_CYCLES) - PERIOD / 2, rise_ns(ACCESSES) - PERIOD / 2));
    $display("model_read_energy_pj = %.6g", read_energy / reads);
    $display("model_write_energy_pj = %.6g", write_energy / writes);
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  // The model's energy does not depend on the tap code, so the longest code
  // is taken unless +tap_code=N gives one.
  initial begin
    string path;
    int    code;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model_power: no +model_params=FILE");
    if ($value$plusargs("tap_code=%d", code)) begin
      if (code < 0 || code > 7) $fatal(1, "model_power: tap code %0d is not a code from 0 to 7", code);
      tap = 3'(code);
    end

    #1;
    if (!macro.loaded || !macro.leakage_loaded)
      $fatal(1, "model_power: %s must hold the block runs and the leakage runs", path);
    vddh = macro.vdd_v;
    vddl = macro.vddl_v;
    fork
      drive();
      check_reads();
    join
    report();
    $finish;
  end

endmodule
