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
  // Times in ns, voltages in mV, energies in pJ, currents in uA. load() reads
  // them from the file that model/characterise.py writes. Each block figure
  // is held at both characterised supplies, [0] at vdd_lo_v and [1] at
  // vdd_hi_v.
  real vdd_v;                     // VDDH of the corner
  real vddl_v;                    // VDDL of the corner
  real vdd_lo_v;
  real vdd_hi_v;
  real sigma_offset_mv;           // sense-amplifier offset sigma from its pair size
  real t_clk_en[2];               // clk to en
  real t_en_vok[2];               // replica supply path and its detector
  real t_vok_wle[2];              // vok to wle rise
  real t_wle_rdone[2];            // replica column at tap code 0
  real t_tap_step[2];             // replica delay added by one tap step
  real t_rdone_wle[2];            // rdone to wle fall, read
  real t_rdone_wle_write[2];      // rdone to wle fall, write, with its write delay
  real t_wle_wloff[2];            // replica word-line close detector
  real t_wloff_se[2];             // wloff to se
  real t_se_dout[2];              // sense amplifier to dout, checkerboard
  real t_se_dout_same[2];         // sense amplifier to dout, same-word pattern
  real t_wle_wl[2];               // row driver, word line rise
  real t_wle_wlf[2];              // row driver, word line fall
  real t_flip[2];                 // word line to cell flip in a write
  real split0_mv[2];              // bit-line split at se, checkerboard, code 0
  real split7_mv[2];              // the same at code 7
  real split_same0_mv[2];         // bit-line split at se, same-word pattern, code 0
  real split_same7_mv[2];         // the same at code 7
  real imbalance_mv[2];           // precharge imbalance left by a write
  real e_read_pj[2];              // read with no dout bit changing
  real e_write_pj[2];             // write with no din bit changing
  real e_dout_pj[2];              // each dout bit that changes in a read
  real e_din_pj[2];               // each din bit that changes in a write
  real i_cells_ua[2];             // one column of 16 cells, [0] rows at VDDL, [1] at VDDH
  real i_column_ua[2];            // one column's periphery
  real i_switch_vddh_ua[2];       // one row switch, VDDH pin
  real i_switch_vddl_ua[2];       // one row switch, VDDL pin
  real i_periphery_ua[2];         // control, row decoder and replica, VDDH pin
  real i_replica_vddl_ua[2];      // replica cells, VDDL pin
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

  // A name of the block runs is one with a supply suffix, or one of the
  // supplies and the offset that come with them. Icarus 13 crashes on a
  // string declared inside a foreach body, so it is declared above the loop.
  function automatic bit has_block_figures();
    string suffix;
    foreach (names[index]) begin
      suffix = names[index].substr(names[index].len() - 3, names[index].len() - 1);
      if (suffix == "_lo" || suffix == "_hi") return 1'b1;
    end
    return has("vdd_lo_v") || has("vdd_hi_v") || has("sigma_offset_mv");
  endfunction

  function automatic bit has_leakage();
    string prefix;
    foreach (names[index]) begin
      prefix = names[index].substr(0, 1);
      if (prefix == "i_") return 1'b1;
    end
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

    vdd_v  = value_of(path, "vdd_v");
    vddl_v = value_of(path, "vddl_v");

    // Block runs
    // A file of the leakage runs alone serves the idle power and no access.
    // Once any figure of the block runs is in the file, all of them must be.
    if (has_block_figures()) begin
      vdd_lo_v        = value_of(path, "vdd_lo_v");
      vdd_hi_v        = value_of(path, "vdd_hi_v");
      sigma_offset_mv = value_of(path, "sigma_offset_mv");
      if (vdd_hi_v < vdd_lo_v)
        $fatal(1, "ninrow_model: %s: vdd_hi_v %g is below vdd_lo_v %g", path, vdd_hi_v, vdd_lo_v);
      for (int side = 0; side < 2; side++) begin
        string suffix;
        suffix = (side == 1) ? "_hi" : "_lo";
        t_clk_en[side]          = value_of(path, {"t_clk_en_ns", suffix});
        t_en_vok[side]          = value_of(path, {"t_en_vok_ns", suffix});
        t_vok_wle[side]         = value_of(path, {"t_vok_wle_ns", suffix});
        t_wle_rdone[side]       = value_of(path, {"t_wle_rdone_ns", suffix});
        t_tap_step[side]        = value_of(path, {"t_tap_step_ns", suffix});
        t_rdone_wle[side]       = value_of(path, {"t_rdone_wle_ns", suffix});
        t_rdone_wle_write[side] = value_of(path, {"t_rdone_wle_write_ns", suffix});
        t_wle_wloff[side]       = value_of(path, {"t_wle_wloff_ns", suffix});
        t_wloff_se[side]        = value_of(path, {"t_wloff_se_ns", suffix});
        t_se_dout[side]         = value_of(path, {"t_se_dout_ns", suffix});
        t_se_dout_same[side]    = value_of(path, {"t_se_dout_same_ns", suffix});
        t_wle_wl[side]          = value_of(path, {"t_wle_wl_ns", suffix});
        t_wle_wlf[side]         = value_of(path, {"t_wle_wlf_ns", suffix});
        t_flip[side]            = value_of(path, {"t_flip_ns", suffix});
        split0_mv[side]         = value_of(path, {"split0_mv", suffix});
        split7_mv[side]         = value_of(path, {"split7_mv", suffix});
        split_same0_mv[side]    = value_of(path, {"split_same0_mv", suffix});
        split_same7_mv[side]    = value_of(path, {"split_same7_mv", suffix});
        imbalance_mv[side]      = value_of(path, {"imbalance_mv", suffix});
        e_read_pj[side]         = value_of(path, {"e_read_pj", suffix});
        e_write_pj[side]        = value_of(path, {"e_write_pj", suffix});
        e_dout_pj[side]         = value_of(path, {"e_dout_pj", suffix});
        e_din_pj[side]          = value_of(path, {"e_din_pj", suffix});
      end
      loaded = 1;
    end

    // Leakage runs
    // A file for the trim search alone may leave them out.
    leakage_loaded = has_leakage();
    if (leakage_loaded) for (int state = 0; state < 2; state++) begin
      string suffix;
      suffix = (state == 1) ? "vddh" : "rrdv";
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
  // Supply scaling
  // ------------------------------------------------------------------------
  // The figures follow vddh once it is driven above 0 V, and the corner's
  // own vdd_v before that, so a bench may ask for them at time 0. Outside
  // the two characterised supplies each law is extended.
  function automatic real supply_v();
    return vddh > 0.0 ? vddh : vdd_v;
  endfunction

  // A file characterised at one supply only holds the same figures twice
  // and serves that supply alone.
  function automatic real fraction();
    if (!loaded) $fatal(1, "ninrow_model: no block figures were loaded");
    if (vdd_hi_v == vdd_lo_v) return 0.0;
    return (supply_v() - vdd_lo_v) / (vdd_hi_v - vdd_lo_v);
  endfunction

  function automatic real scaled(input real low, input real high);
    return low + (high - low) * fraction();
  endfunction

  // A stage's speed, the inverse of its delay, is a straight line in the
  // supply, as a drive current that rises with the overdrive gives. A
  // straight line in the delay itself put the access at 1.8 V about 4% late.
  function automatic real delay(input real low, input real high);
    if (low <= 0.0 || high <= 0.0) $fatal(1, "ninrow_model: a stage delay is not positive");
    return 1.0 / (1.0 / low + (1.0 / high - 1.0 / low) * fraction());
  endfunction

  // Energy over the square of the supply is a straight line in the supply.
  function automatic real energy(input real low, input real high);
    real volts;
    volts = supply_v();
    return (low / (vdd_lo_v * vdd_lo_v)
            + (high / (vdd_hi_v * vdd_hi_v) - low / (vdd_lo_v * vdd_lo_v)) * fraction()) * volts * volts;
  endfunction

  function automatic real tap_step_ns();
    return delay(t_tap_step[0], t_tap_step[1]);
  endfunction

  function automatic real replica_ns(input int code);
    return delay(t_wle_rdone[0], t_wle_rdone[1]) + code * tap_step_ns();
  endfunction

  // ------------------------------------------------------------------------
  // Read and write timing
  // ------------------------------------------------------------------------
  // same: some two neighbouring bits of the word are equal, so a high bit
  // line has a falling line beside it. Otherwise the word is a checkerboard.
  function automatic bit same_word(input logic [15:0] word);
    return |(word[15:1] ~^ word[14:0]);
  endfunction

  function automatic real access_pattern_ns(input int code, input bit same);
    return delay(t_clk_en[0], t_clk_en[1]) + delay(t_en_vok[0], t_en_vok[1])
         + delay(t_vok_wle[0], t_vok_wle[1]) + replica_ns(code)
         + delay(t_rdone_wle[0], t_rdone_wle[1]) + delay(t_wle_wloff[0], t_wle_wloff[1])
         + delay(t_wloff_se[0], t_wloff_se[1])
         + (same ? delay(t_se_dout_same[0], t_se_dout_same[1]) : delay(t_se_dout[0], t_se_dout[1]));
  endfunction

  function automatic real access_ns(input int code);
    real checkerboard, same;
    checkerboard = access_pattern_ns(code, 1'b0);
    same         = access_pattern_ns(code, 1'b1);
    return same > checkerboard ? same : checkerboard;
  endfunction

  function automatic real word_line_open_ns(input int code);
    return replica_ns(code) + delay(t_rdone_wle[0], t_rdone_wle[1])
         + delay(t_wle_wlf[0], t_wle_wlf[1]) - delay(t_wle_wl[0], t_wle_wl[1]);
  endfunction

  function automatic real write_pulse_ns(input int code);
    return replica_ns(code) + delay(t_rdone_wle_write[0], t_rdone_wle_write[1])
         + delay(t_wle_wlf[0], t_wle_wlf[1]) - delay(t_wle_wl[0], t_wle_wl[1]);
  endfunction

  function automatic real write_margin_ns(input int code);
    return write_pulse_ns(code) - delay(t_flip[0], t_flip[1]);
  endfunction

  function automatic bit write_ok(input int code);
    return write_margin_ns(code) > 0.0;
  endfunction

  // ------------------------------------------------------------------------
  // Read margin
  // ------------------------------------------------------------------------
  // The split is a straight line in the code between codes 0 and 7.
  function automatic real split_pattern_mv(input int code, input bit same);
    real first, last;
    if (same) begin
      first = scaled(split_same0_mv[0], split_same0_mv[1]);
      last  = scaled(split_same7_mv[0], split_same7_mv[1]);
    end else begin
      first = scaled(split0_mv[0], split0_mv[1]);
      last  = scaled(split7_mv[0], split7_mv[1]);
    end
    return first + (last - first) * code / 7.0;
  endfunction

  function automatic real split_mv(input int code);
    real checkerboard, same;
    checkerboard = split_pattern_mv(code, 1'b0);
    same         = split_pattern_mv(code, 1'b1);
    return same < checkerboard ? same : checkerboard;
  endfunction

  function automatic real required_mv();
    return SIGMAS * sigma_offset_mv + scaled(imbalance_mv[0], imbalance_mv[1]);
  endfunction

  function automatic bit read_pattern_ok(input int code, input bit same);
    return split_pattern_mv(code, same) > required_mv();
  endfunction

  function automatic bit read_ok(input int code);
    return split_mv(code) > required_mv();
  endfunction

  // ------------------------------------------------------------------------
  // Access energy
  // ------------------------------------------------------------------------
  // An unknown bit counts as a change.
  function automatic int changed_bits(input logic [15:0] previous, input logic [15:0] latest);
    logic [15:0] difference;
    int          count;
    difference = previous ^ latest;
    count = 0;
    for (int index = 0; index < 16; index++) if (difference[index] !== 1'b0) count++;
    return count;
  endfunction

  function automatic real read_energy_pj(input int changed);
    return energy(e_read_pj[0], e_read_pj[1]) + changed * energy(e_dout_pj[0], e_dout_pj[1]);
  endfunction

  function automatic real write_energy_pj(input int changed);
    return energy(e_write_pj[0], e_write_pj[1]) + changed * energy(e_din_pj[0], e_din_pj[1]);
  endfunction

  // An access with unknown inputs has no known energy, so it adds NaN and
  // every window that holds it reads NaN.
  function automatic real not_a_number();
    real zero;
    zero = 0.0;
    return zero / zero;
  endfunction

  // ------------------------------------------------------------------------
  // Idle power
  // ------------------------------------------------------------------------
  // Idle power is the sum of V x I at every pin of every block, with sign.
  // state 0: idle rows at VDDL; state 1: every row at VDDH.
  function automatic real array_power_uw(input int state);
    if (!leakage_loaded) $fatal(1, "ninrow_model: no leakage parameters were loaded");
    return COLUMNS * (state == 1 ? vdd_v : vddl_v) * i_cells_ua[state];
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
      name = (state == 1) ? "vddh" : "rrdv";
      $display("array_power_%s_uw = %.6g", name, array_power_uw(state));
      $display("switch_power_%s_uw = %.6g", name, switch_power_uw(state));
      $display("periphery_power_%s_uw = %.6g", name, periphery_power_uw(state));
    end
  endtask

  // ------------------------------------------------------------------------
  // Average power
  // ------------------------------------------------------------------------
  // Every access is logged at its clock edge. The window takes the accesses
  // from start_ns up to but not including stop_ns, and the leakage of the
  // rows' present state (rrdv_en) over its whole length.
  real energy_pj = 0.0;
  real access_times_ns[$];
  real access_energies_pj[$];

  task automatic log_access(input real energy);
    energy_pj += energy;
    access_times_ns.push_back($realtime);
    access_energies_pj.push_back(energy);
  endtask

  function automatic real average_power_uw(input real start_ns, input real stop_ns);
    real total;
    if (stop_ns <= start_ns) $fatal(1, "ninrow_model: window %g to %g ns is empty", start_ns, stop_ns);
    if ($isunknown(rrdv_en)) return not_a_number();
    total = 0.0;
    foreach (access_times_ns[index])
      if (access_times_ns[index] >= start_ns && access_times_ns[index] < stop_ns)
        total += access_energies_pj[index];
    return 1.0e3 * total / (stop_ns - start_ns) + idle_power_uw(rrdv_en ? 0 : 1);
  endfunction

  // ------------------------------------------------------------------------
  // Array
  // ------------------------------------------------------------------------
  logic [15:0] memory [ROWS];
  logic [15:0] last_din;
  logic [15:0] last_dout;
  wire         retention_lost = rrdv_en && (vddl < VDDL_OK);

  initial begin
    dout      = 'x;
    last_din  = 'x;
    last_dout = 'x;
  end

  // Idle rows sit on a dead rail while RRDV is on and VDDL is not good.
  always @(retention_lost) if (retention_lost)
    for (int row = 0; row < ROWS; row++) memory[row] = 'x;

  always @(posedge clk) if (ce === 1'b1) begin
    int          code;
    real         delay;
    bit          same;
    logic [8:0]  controls;
    logic [15:0] word;
    if (!loaded) $fatal(1, "ninrow_model: accessed before its parameters were loaded");

    // Icarus 13 reports every inline concatenation of this width as unknown,
    // so the inputs are tested through a variable.
    controls = {we, addr, tap, rrdv_en};
    if ($isunknown(controls)) begin
      for (int row = 0; row < ROWS; row++) memory[row] = 'x;
      last_din  <= 'x;
      last_dout <= 'x;
      dout <= #(access_ns(7)) 'x;
      log_access(not_a_number());
    end else begin
      code = 32'(tap);
      if (we) begin
        memory[addr] = write_ok(code) ? din : 'x;
        log_access(write_energy_pj(changed_bits(last_din, din)));
        last_din <= din;
      end else begin
        word = memory[addr];
        if ($isunknown(word)) begin
          delay = access_ns(code);
          if (!read_ok(code)) word = 'x;
        end else begin
          same  = same_word(word);
          delay = access_pattern_ns(code, same);
          if (!read_pattern_ok(code, same)) word = 'x;
        end
        log_access(read_energy_pj(changed_bits(last_dout, word)));
        last_dout <= word;
        dout <= #(delay) word;
      end
      if (retention_lost) memory[addr] = 'x;
    end
  end

endmodule
