// ==========================================================================
// ninrow_model.sv  Timed real-number model of the Ninrow macro
// ==========================================================================
`timescale 1ns / 1ps

module ninrow_model (
  input  logic        clk,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout,
  input  logic [2:0]  tap,
  input  logic        rrdv_en,
  input  real         vddh,
  input  real         vddl
);

  // ------------------------------------------------------------------------
  // Parameters from the block runs of one corner
  // ------------------------------------------------------------------------
  // Times in ns, voltages in mV, currents in uA. load() reads them from the
  // file that model/characterise.py writes.
  real vdd_v;                  // VDDH of the characterisation
  real vddl_v;                 // VDDL of the characterisation
  real t_clk_en;               // clock buffer and input latch
  real t_en_vsel;              // predecoder and row driver to vsel_n
  real t_vsel_wl;              // vcell rise and word line to half swing
  real t_wl_open0;             // word line open at tap code 0
  real t_tap_step;             // replica delay added by one tap step
  real t_wlf_se;               // word line below half swing to sense enable
  real t_se_dout;              // sense amplifier, output latch and buffer
  real split0_mv;              // bit-line split at sense enable, code 0
  real bl_high_mv;             // high bit line at sense enable
  real bl_slew_mv_per_ns;      // fall of the low line as the word line closes
  real imbalance_mv;           // precharge imbalance left by a write
  real sigma_offset_mv;        // sense-amplifier offset sigma from its pair size
  real t_flip;                 // word line to cell flip, whole row written
  real t_write_pulse0;         // write word-line pulse at code 0
  real i_cells_ua[2];          // one column of 16 cells, [0] rows at VDDL, [1] at VDDH
  real i_column_ua[2];         // one column's periphery
  real i_switch_vddh_ua[2];    // one row switch, VDDH pin
  real i_switch_vddl_ua[2];    // one row switch, VDDL pin
  real i_periphery_ua[2];      // control, row decoder and replica, VDDH pin
  real i_replica_vddl_ua[2];   // replica cells, VDDL pin
  bit  loaded;
  bit  leakage_loaded;

  localparam int  ROWS    = 16;
  localparam int  COLUMNS = 16;
  localparam real SIGMAS  = 6.0;
  localparam real VDDL_OK = 0.63;   // 90% of the 0.70 V retention rail

  // ------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------
  string names[$];
  real   values[$];

  function automatic real value_of(input string path, input string name);
    foreach (names[index]) if (names[index] == name) return values[index];
    $fatal(1, "ninrow_model: %s has no %s", path, name);
    return 0.0;
  endfunction

  function automatic bit has(input string name);
    foreach (names[index]) if (names[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic load(input string path);
    int    file, count;
    string name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ninrow_model: cannot open %s", path);
    loaded = 0;
    leakage_loaded = 0;
    names.delete();
    values.delete();
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        names.push_back(name);
        values.push_back(value);
      end else if (!$feof(file))
        $fatal(1, "ninrow_model: %s: a line is not 'name value'", path);
    end
    $fclose(file);

    vdd_v             = value_of(path, "vdd_v");
    vddl_v            = value_of(path, "vddl_v");

    // A file of the leakage runs alone serves the idle power and no access.
    if (has("t_clk_en_ns")) begin
      t_clk_en          = value_of(path, "t_clk_en_ns");
      t_en_vsel         = value_of(path, "t_en_vsel_ns");
      t_vsel_wl         = value_of(path, "t_vsel_wl_ns");
      t_wl_open0        = value_of(path, "t_wl_open0_ns");
      t_tap_step        = value_of(path, "t_tap_step_ns");
      t_wlf_se          = value_of(path, "t_wlf_se_ns");
      t_se_dout         = value_of(path, "t_se_dout_ns");
      split0_mv         = value_of(path, "split0_mv");
      bl_high_mv        = value_of(path, "bl_high_mv");
      bl_slew_mv_per_ns = value_of(path, "bl_slew_mv_per_ns");
      imbalance_mv      = value_of(path, "imbalance_mv");
      sigma_offset_mv   = value_of(path, "sigma_offset_mv");
      t_flip            = value_of(path, "t_flip_ns");
      t_write_pulse0    = value_of(path, "t_write_pulse0_ns");
      loaded = 1;
    end

    // A file for the trim search alone may leave out the leakage runs.
    leakage_loaded = has("i_cells_ua_rrdv");
    if (leakage_loaded) for (int state = 0; state < 2; state++) begin
      string suffix;
      suffix = state ? "vddh" : "rrdv";
      i_cells_ua[state]        = value_of(path, {"i_cells_ua_", suffix});
      i_column_ua[state]       = value_of(path, {"i_column_ua_", suffix});
      i_switch_vddh_ua[state]  = value_of(path, {"i_switch_vddh_ua_", suffix});
      i_switch_vddl_ua[state]  = value_of(path, {"i_switch_vddl_ua_", suffix});
      i_periphery_ua[state]    = value_of(path, {"i_periphery_ua_", suffix});
      i_replica_vddl_ua[state] = value_of(path, {"i_replica_vddl_ua_", suffix});
    end
    if (!loaded && !leakage_loaded) $fatal(1, "ninrow_model: %s holds neither timing nor leakage", path);
  endtask

  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) load(path);
  end

  // ------------------------------------------------------------------------
  // Equations
  // ------------------------------------------------------------------------
  // The tap adds equal steps of replica delay, which hold the word line open
  // longer in a read and lengthen the write pulse by the same amount.
  function automatic real word_line_open_ns(input int code);
    return t_wl_open0 + code * t_tap_step;
  endfunction

  function automatic real access_ns(input int code);
    return t_clk_en + t_en_vsel + t_vsel_wl + word_line_open_ns(code) + t_wlf_se + t_se_dout;
  endfunction

  // The low line keeps falling at its closing slew until the word line
  // closes, and the split can never exceed the high line.
  function automatic real split_mv(input int code);
    real split;
    split = split0_mv + bl_slew_mv_per_ns * code * t_tap_step;
    return split < bl_high_mv ? split : bl_high_mv;
  endfunction

  function automatic real required_mv();
    return SIGMAS * sigma_offset_mv + imbalance_mv;
  endfunction

  function automatic real write_margin_ns(input int code);
    return t_write_pulse0 + code * t_tap_step - t_flip;
  endfunction

  function automatic bit read_ok(input int code);
    return split_mv(code) > required_mv();
  endfunction

  function automatic bit write_ok(input int code);
    return write_margin_ns(code) > 0.0;
  endfunction

  // Idle power is the sum of V x I at every pin of every block, with sign.
  // state 0: idle rows at VDDL; state 1: every row at VDDH.
  function automatic real array_power_uw(input int state);
    if (!leakage_loaded) $fatal(1, "ninrow_model: no leakage parameters were loaded");
    return COLUMNS * (state ? vdd_v : vddl_v) * i_cells_ua[state];
  endfunction

  function automatic real switch_power_uw(input int state);
    if (!leakage_loaded) $fatal(1, "ninrow_model: no leakage parameters were loaded");
    return ROWS * (vdd_v * i_switch_vddh_ua[state] + vddl_v * i_switch_vddl_ua[state]);
  endfunction

  function automatic real periphery_power_uw(input int state);
    if (!leakage_loaded) $fatal(1, "ninrow_model: no leakage parameters were loaded");
    return COLUMNS * vdd_v * i_column_ua[state] + vdd_v * i_periphery_ua[state]
         + vddl_v * i_replica_vddl_ua[state];
  endfunction

  function automatic real idle_power_uw(input int state);
    return array_power_uw(state) + switch_power_uw(state) + periphery_power_uw(state);
  endfunction

  task automatic report_idle_power();
    $display("idle_power_rrdv_uw = %.6g", idle_power_uw(0));
    $display("idle_power_vddh_uw = %.6g", idle_power_uw(1));
    $display("idle_power_ratio = %.4f", idle_power_uw(1) / idle_power_uw(0));
    for (int state = 0; state < 2; state++) begin
      string name;
      name = state ? "vddh" : "rrdv";
      $display("array_power_%s_uw = %.6g", name, array_power_uw(state));
      $display("switch_power_%s_uw = %.6g", name, switch_power_uw(state));
      $display("periphery_power_%s_uw = %.6g", name, periphery_power_uw(state));
    end
  endtask

  // ------------------------------------------------------------------------
  // Array
  // ------------------------------------------------------------------------
  logic [15:0] memory [ROWS];
  wire         retention_lost = rrdv_en && (vddl < VDDL_OK);

  initial dout = 'x;

  // Idle rows sit on a dead rail while RRDV is on and VDDL is not good.
  always @(retention_lost) if (retention_lost)
    for (int row = 0; row < ROWS; row++) memory[row] = 'x;

  always @(posedge clk) if (ce === 1'b1) begin
    int         code;
    real        delay;
    logic [8:0] controls;
    if (!loaded) $fatal(1, "ninrow_model: accessed before its parameters were loaded");

    // Icarus 13 reports every inline concatenation of this width as unknown,
    // so the inputs are tested through a variable.
    controls = {we, addr, tap, rrdv_en};
    if ($isunknown(controls)) begin
      for (int row = 0; row < ROWS; row++) memory[row] = 'x;
      dout <= #(access_ns(7)) 'x;
    end else begin
      code = tap;
      if (we) memory[addr] = write_ok(code) ? din : 'x;
      else begin
        delay = access_ns(code);
        dout <= #(delay) read_ok(code) ? memory[addr] : 'x;
      end
      if (retention_lost) memory[addr] = 'x;
    end
  end

endmodule
