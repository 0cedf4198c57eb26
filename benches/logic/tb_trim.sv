// ==========================================================================
// tb_trim.sv  Self-checking bench of the trim search
// ==========================================================================
`timescale 1ns / 1ps

module tb_trim;

  localparam real PERIOD       = 20.0;
  localparam real HALF         = PERIOD / 2;
  localparam int  SEARCH_LIMIT = 2000;      // cycles
  localparam int  HOST_LIMIT   = 2000;      // cycles
  localparam real RUN_LIMIT    = 1.0e7;     // ns
  localparam real SPLIT_STEP   = 3.0;       // mV per tap step

  localparam logic [15:0] EVEN_ROW = 16'hAAAA;
  localparam logic [15:0] ODD_ROW  = 16'h5555;

  logic        clk = 1'b0;
  logic        por_n = 1'b0;
  logic        rst_n = 1'b1;
  logic        vddl_ok = 1'b0;
  logic        rrdv_en = 1'b1;
  logic        retrim = 1'b0;
  logic        host_req = 1'b0;
  logic        host_we = 1'b0;
  logic [3:0]  host_addr = 4'd0;
  logic [15:0] host_din = 16'd0;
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
  logic [15:0] mem_dout;
  real         vddh = 0.0;
  real         vddl = 0.0;

  string case_name = "start";
  string params;
  int    failures = 0;
  int    cases = 0;

  always #(HALF) clk = !clk;

  ninrow_trim trim (.*);

  ninrow_model macro (
    .clk(clk), .ce(mem_ce), .we(mem_we), .addr(mem_addr), .din(mem_din), .dout(mem_dout),
    .tap(mem_tap), .rrdv_en(mem_rrdv_en), .vddh(vddh), .vddl(vddl));

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check(input bit ok, input string text);
    if (!ok) begin
      failures++;
      $display("miss: %s: %s", case_name, text);
    end
  endtask

  function automatic logic [15:0] pattern(input int row, input bit inverse);
    return ((row % 2) ? ODD_ROW : EVEN_ROW) ^ {16{inverse}};
  endfunction

  // --------------------------------------------------------------------------
  // Launch edge of the macro inputs
  // --------------------------------------------------------------------------
  // Two monitors: the inputs at each rising edge are compared with their
  // values 1 ps before it, and any change must fall on a falling edge. The
  // second one also catches a change made in the update region of a rising
  // edge, which the first one samples too early to see.
  // Both start after the first power-on reset. por_n is low from time 0
  // without an edge, so the RTL clears its unknown pins at the first rising
  // clk edge through its reset synchroniser.
  wire [25:0] macro_inputs = {mem_ce, mem_we, mem_addr, mem_din, mem_tap, mem_rrdv_en};
  logic [25:0] before_edge;
  realtime     last_fall = 0.0;
  bit          monitoring = 1'b0;
  int          edge_misses = 0;

  initial begin
    #(HALF - 0.001);
    forever begin
      before_edge = macro_inputs;
      #(PERIOD);
    end
  end

  always @(posedge clk)
    if (monitoring && macro_inputs !== before_edge) edge_misses++;

  always @(negedge clk) last_fall = $realtime;

  always @(macro_inputs)
    if (monitoring && $realtime != last_fall) edge_misses++;

  // --------------------------------------------------------------------------
  // Model setup
  // --------------------------------------------------------------------------
  // typical.params holds slow-corner figures of the schematic
  // characterisation. Its format has no comment lines, so the note is here.
  task automatic load_typical();
    macro.load(params);
    vddh = macro.vdd_v;
  endtask

  // Reads pass from this code upward, with the threshold halfway between two
  // codes at the case's vddh. Both patterns get the same split, so a host
  // word that is not a checkerboard reads at the same codes.
  task automatic reads_from(input int code);
    real first;
    first = macro.required_mv() - (code - 0.5) * SPLIT_STEP;
    for (int side = 0; side < 2; side++) begin
      macro.split0_mv[side]      = first;
      macro.split7_mv[side]      = first + 7 * SPLIT_STEP;
      macro.split_same0_mv[side] = first;
      macro.split_same7_mv[side] = first + 7 * SPLIT_STEP;
    end
  endtask

  // Writes pass from this code upward, with the flip time halfway between
  // the write pulses of this code and the one below.
  task automatic writes_from(input int code);
    real flip;
    flip = 0.5 * (macro.write_pulse_ns(code - 1) + macro.write_pulse_ns(code));
    for (int side = 0; side < 2; side++) macro.t_flip[side] = flip;
  endtask

  function automatic int first_passing();
    for (int code = 0; code < 8; code++)
      if (macro.read_ok(code) && macro.write_ok(code)) return code;
    return -1;
  endfunction

  task automatic check_setup(input int first);
    check(first_passing() == first,
          $sformatf("setup: the model first passes at code %0d, not %0d", first_passing(), first));
  endtask

  // --------------------------------------------------------------------------
  // Resets
  // --------------------------------------------------------------------------
  // The array is set unknown at power-on, so that only this search can
  // leave the pattern in it.
  task automatic power_on(input bit rrdv, input bit vddl_good);
    @(negedge clk);
    por_n    = 1'b0;
    rst_n    = 1'b1;
    retrim   = 1'b0;
    host_req = 1'b0;
    host_we  = 1'b0;
    rrdv_en  = rrdv;
    vddl_ok  = vddl_good;
    vddl     = vddl_good ? macro.vddl_v : 0.0;
    for (int row = 0; row < 16; row++) macro.memory[row] = 'x;
    repeat (3) @(negedge clk);
    monitoring = 1'b1;
    por_n = 1'b1;
  endtask

  task automatic start_case(input string name);
    case_name   = name;
    edge_misses = 0;
    load_typical();
  endtask

  task automatic end_case();
    check(edge_misses == 0,
          $sformatf("%0d macro input changes away from the falling clk edge", edge_misses));
    cases++;
  endtask

  // --------------------------------------------------------------------------
  // Search results
  // --------------------------------------------------------------------------
  // Flags are sampled on the falling edge, away from the register updates.
  task automatic wait_done(output bit finished);
    int waited = 0;
    while (trim_done !== 1'b1 && waited < SEARCH_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    finished = (trim_done === 1'b1);
    check(finished, $sformatf("no trim_done within %0d cycles", SEARCH_LIMIT));
  endtask

  // The last pattern written is the inverse checkerboard at the last code
  // searched.
  task automatic check_pattern(input int skip_row);
    for (int row = 0; row < 16; row++)
      if (row != skip_row)
        check(macro.memory[row] === pattern(row, 1'b1),
              $sformatf("row %0d holds %h, expected %h", row, macro.memory[row], pattern(row, 1'b1)));
  endtask

  task automatic check_result(input int code, input bit fail, input int skip_row);
    logic [2:0] want;
    bit         finished;
    want = code;
    wait_done(finished);
    if (!finished) return;
    check(trim_code === want, $sformatf("trim_code %b, expected %0d", trim_code, code));
    check(trim_fail === fail, $sformatf("trim_fail %b, expected %0d", trim_fail, fail));
    check_pattern(skip_row);
    @(negedge clk);
    check(mem_tap === want, $sformatf("mem_tap %b after the search, expected %0d", mem_tap, code));
  endtask

  // --------------------------------------------------------------------------
  // Host
  // --------------------------------------------------------------------------
  task automatic host_access(input bit write, input logic [3:0] address, input logic [15:0] data,
                             output logic [15:0] result);
    int waited = 0;
    @(negedge clk);
    host_req  = 1'b1;
    host_we   = write;
    host_addr = address;
    host_din  = data;
    do begin
      @(negedge clk);
      waited++;
    end while (host_ack !== 1'b1 && waited < HOST_LIMIT);
    result = host_dout;
    check(host_ack === 1'b1, $sformatf("no host_ack within %0d cycles", HOST_LIMIT));
    check(host_ack !== 1'b1 || trim_done === 1'b1, "host request served while trim_done is low");
    host_req = 1'b0;
    host_we  = 1'b0;
  endtask

  task automatic host_read_check(input logic [3:0] address, input logic [15:0] want);
    logic [15:0] word;
    host_access(1'b0, address, 16'd0, word);
    check(word === want, $sformatf("host read of row %0d gave %h, expected %h", address, word, want));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  // Even codes are set by the reads alone. Odd codes are set by the writes,
  // with the reads passing one code earlier.
  task automatic first_pass(input int first);
    start_case($sformatf("first_pass_%0d", first));
    if (first % 2 == 0) begin
      reads_from(first);
    end else begin
      reads_from(first - 1);
      writes_from(first);
    end
    check_setup(first);
    power_on(1'b1, 1'b1);
    check_result(first < 7 ? first + 1 : 7, 1'b0, -1);
    end_case();
  endtask

  // The reads fail at every code while the writes pass, so the last
  // pattern is still in the array.
  task automatic no_pass();
    start_case("no_pass");
    reads_from(8);
    check_setup(-1);
    power_on(1'b1, 1'b1);
    check_result(7, 1'b1, -1);
    end_case();
  endtask

  task automatic weak_writes();
    start_case("weak_writes");
    writes_from(1);
    reads_from(2);
    check_setup(2);
    check(!macro.write_ok(0) && macro.write_ok(1) && !macro.read_ok(1),
          "setup: code 0 writes and code 1 reads do not fail as intended");
    power_on(1'b1, 1'b1);
    check_result(3, 1'b0, -1);
    end_case();
  endtask

  task automatic warm_reset_idle();
    logic [15:0] word;
    logic [15:0] snapshot [16];
    int          accesses = 0;
    int          drops = 0;
    start_case("warm_reset_idle");
    reads_from(3);
    check_setup(3);
    power_on(1'b1, 1'b1);
    check_result(4, 1'b0, -1);
    host_access(1'b1, 4'd5, 16'hC3A5, word);
    for (int row = 0; row < 16; row++) snapshot[row] = macro.memory[row];

    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (100) begin
      @(negedge clk);
      if (mem_ce !== 1'b0) accesses++;
      if (trim_done !== 1'b1) drops++;
    end
    check(accesses == 0, $sformatf("%0d cycles of macro access after the warm reset", accesses));
    check(drops == 0, $sformatf("trim_done low for %0d cycles after the warm reset", drops));
    check(trim_code === 3'd4, $sformatf("trim_code %b after the warm reset, expected 4", trim_code));
    check(trim_fail === 1'b0, $sformatf("trim_fail %b after the warm reset", trim_fail));
    for (int row = 0; row < 16; row++)
      check(macro.memory[row] === snapshot[row],
            $sformatf("row %0d changed across the warm reset, %h to %h", row, snapshot[row], macro.memory[row]));

    host_read_check(4'd5, 16'hC3A5);
    host_read_check(4'd6, pattern(6, 1'b1));
    end_case();
  endtask

  // The search is stopped at code 2 and must start again from code 0.
  task automatic warm_reset_search();
    start_case("warm_reset_search");
    reads_from(5);
    check_setup(5);
    power_on(1'b1, 1'b1);
    wait_code(2);
    repeat (20) @(negedge clk);
    check(trim_done === 1'b0 && mem_ce === 1'b1, "no search under way before the warm reset");

    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check(trim_code === 3'd2, $sformatf("trim_code %b while rst_n is held, expected 2 kept", trim_code));
    check(mem_ce === 1'b0, "mem_ce high while rst_n is held");
    rst_n = 1'b1;
    check_first_write_tap(3'd0);
    check_result(6, 1'b0, -1);
    end_case();
  endtask

  task automatic host_write_search();
    logic [15:0] word;
    start_case("host_write_search");
    reads_from(2);
    check_setup(2);
    power_on(1'b1, 1'b1);
    repeat (50) @(negedge clk);
    check(trim_done === 1'b0, "no search under way at the host write");
    fork
      host_access(1'b1, 4'd9, 16'h9A3C, word);
      check_result(3, 1'b0, -1);
    join
    check(macro.memory[9] === 16'h9A3C, $sformatf("row 9 holds %h after the host write", macro.memory[9]));
    check_pattern(9);
    host_read_check(4'd9, 16'h9A3C);
    end_case();
  endtask

  task automatic power_on_search();
    start_case("power_on_search");
    reads_from(4);
    check_setup(4);
    power_on(1'b1, 1'b1);
    wait_code(3);
    repeat (20) @(negedge clk);
    check(trim_done === 1'b0 && mem_ce === 1'b1, "no search under way before the power-on reset");

    por_n = 1'b0;
    repeat (3) @(negedge clk);
    check(trim_code === 3'd0, $sformatf("trim_code %b while por_n is held, expected 0", trim_code));
    check(trim_done === 1'b0 && trim_fail === 1'b0, "flags not cleared while por_n is held");
    check(mem_ce === 1'b0, "mem_ce high while por_n is held");
    por_n = 1'b1;
    check_first_write_tap(3'd0);
    check_result(5, 1'b0, -1);
    end_case();
  endtask

  // VDDL comes up 5 us after the reset. No row may be written before.
  task automatic late_vddl();
    int accesses = 0;
    int early = 0;
    start_case("late_vddl");
    check_setup(0);
    power_on(1'b1, 1'b0);
    repeat (250) begin
      @(negedge clk);
      if (mem_ce !== 1'b0) accesses++;
      if (trim_done !== 1'b0) early++;
    end
    check(accesses == 0, $sformatf("%0d cycles of macro access before VDDL was good", accesses));
    check(early == 0, $sformatf("trim_done high for %0d cycles before VDDL was good", early));

    vddl    = macro.vddl_v;
    vddl_ok = 1'b1;
    check_result(1, 1'b0, -1);
    end_case();
  endtask

  task automatic reference_mode();
    int rrdv_cycles = 0;
    int waited = 0;
    start_case("reference_mode");
    check_setup(0);
    power_on(1'b0, 1'b0);
    fork
      check_result(1, 1'b0, -1);
      while (trim_done !== 1'b1 && waited < SEARCH_LIMIT) begin
        @(negedge clk);
        waited++;
        if (mem_rrdv_en !== 1'b0) rrdv_cycles++;
      end
    join
    check(rrdv_cycles == 0, $sformatf("mem_rrdv_en not low for %0d cycles of the search", rrdv_cycles));
    end_case();
  endtask

  // The host word in row 3 must be overwritten by the new search.
  task automatic host_retrim();
    logic [15:0] word;
    int          waited = 0;
    start_case("retrim");
    check_setup(0);
    power_on(1'b1, 1'b1);
    check_result(1, 1'b0, -1);
    host_access(1'b1, 4'd3, 16'hBEEF, word);
    host_read_check(4'd3, 16'hBEEF);

    reads_from(5);
    check_setup(5);
    @(negedge clk) retrim = 1'b1;
    @(negedge clk) retrim = 1'b0;
    while (trim_done !== 1'b0 && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    check(trim_done === 1'b0, "trim_done still high 10 cycles after retrim");
    check_result(6, 1'b0, -1);
    host_read_check(4'd3, pattern(3, 1'b1));
    end_case();
  endtask

  // --------------------------------------------------------------------------
  // Case helpers
  // --------------------------------------------------------------------------
  task automatic wait_code(input int code);
    int waited = 0;
    while (trim_code !== 3'(code) && waited < SEARCH_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    check(trim_code === 3'(code), $sformatf("the search never reached code %0d", code));
  endtask

  task automatic check_first_write_tap(input logic [2:0] code);
    int waited = 0;
    while (!(mem_ce === 1'b1 && mem_we === 1'b1) && waited < SEARCH_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    check(mem_ce === 1'b1 && mem_we === 1'b1 && mem_tap === code,
          $sformatf("first write after the reset at tap %b, expected %0d", mem_tap, code));
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("model_params=%s", params))
      $fatal(1, "tb_trim: no +model_params=FILE");

    for (int first = 0; first < 8; first++) first_pass(first);
    no_pass();
    weak_writes();
    warm_reset_idle();
    warm_reset_search();
    host_write_search();
    power_on_search();
    late_vddl();
    reference_mode();
    host_retrim();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("tb_trim: end");
    $finish;
  end

  initial begin
    #(RUN_LIMIT);
    $fatal(1, "tb_trim: stopped at %0t in case %s", $realtime, case_name);
  end

endmodule
