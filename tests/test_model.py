# ==========================================================================
# test_model.py  Tests of the real-number model in Icarus
# ==========================================================================
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ninrow_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model" / "composed.params"

# --------------------------------------------------------------------------
# Hand figures of composed.params
# --------------------------------------------------------------------------
# Every delay at 2.0 V is 0.8 of its value at 1.6 V, and vdd_v is 1.7 V.
# The speed, 1/delay, is a line in the supply, so a delay at 1.8 V is
# 1/1.125 and at 1.7 V 1/1.0625 of its value at 1.6 V.
# Stages at 1.6 V and code 3: clk to en 0.2, en to vok 1.0, vok to wle 0.1,
# replica 1.0 + 3 x 0.1, rdone to wle 0.1, wle to wloff 0.6, wloff to se 0.2,
# se to dout 1.0 (1.5 on the same-word pattern).
ACCESS_LO = 0.2 + 1.0 + 0.1 + 1.0 + 3 * 0.1 + 0.1 + 0.6 + 0.2 + 1.0
ACCESS_SAME_LO = ACCESS_LO - 1.0 + 1.5
CHECKER = 0xAAAA
SAME = 0xC3A5

PROBE = """`timescale 1ns / 1ps
module probe;
  logic        clk = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [15:0] din = 16'd0;
  logic [15:0] dout;
  logic [15:0] word;
  logic [2:0]  tap = 3'd0;
  real         vddh = 0.0;
  real         vddl = 0.0;
  realtime     read_edge = 0.0;
  realtime     delay = -1.0;
  int          millivolts, code;

  always #10 clk = !clk;

  ninrow_model macro (
    .clk(clk), .ce(ce), .we(we), .addr(4'd3), .din(din), .dout(dout), .tap(tap),
    .rrdv_en(1'b1), .vddh(vddh), .vddl(vddl));

  always @(dout) delay = $realtime - read_edge;

  initial begin
    if (!$value$plusargs("word=%h", word)) $fatal(1, "probe: no +word");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "probe: no +code");
    if (!$value$plusargs("vddh_mv=%d", millivolts)) millivolts = 0;
    #1 vddl = macro.vddl_v;
    vddh = millivolts / 1000.0;
    tap  = 3'(code);
    ce   = 1'b1;
    we   = 1'b1;
    din  = word;
    @(negedge clk) we = 1'b0;
    @(posedge clk) read_edge = $realtime;
    @(negedge clk) ce = 1'b0;
    #15;
    $display("access_ns = %.6f", macro.access_ns(code));
    $display("access_checker_ns = %.6f", macro.access_pattern_ns(code, 1'b0));
    $display("access_same_ns = %.6f", macro.access_pattern_ns(code, 1'b1));
    $display("split_mv = %.6f", macro.split_mv(code));
    $display("split_same_mv = %.6f", macro.split_pattern_mv(code, 1'b1));
    $display("required_mv = %.6f", macro.required_mv());
    $display("read_delay_ns = %.6f", delay);
    $display("read_word = %h", dout);
    $finish;
  end
endmodule
"""


def compile_bench(folder, name, sources):
    program = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return program


def run(program, *plusargs):
    ran = subprocess.run(["vvp", "-n", str(program)] + list(plusargs), capture_output=True, text=True)
    figures = {}
    for line in ran.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = value.strip()
    return ran, figures


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "probe.sv").write_text(PROBE)
    return {"probe": compile_bench(folder, "probe", [MODEL, folder / "probe.sv"]),
            "power": compile_bench(folder, "power", [MODEL, ROOT / "benches" / "model_power.sv"])}


def probe(benches, word, code, millivolts=None):
    plusargs = [f"+model_params={PARAMS}", f"+word={word:04x}", f"+code={code}"]
    if millivolts is not None:
        plusargs.append(f"+vddh_mv={millivolts}")
    ran, figures = run(benches["probe"], *plusargs)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout, ran.stdout + ran.stderr
    return figures


# --------------------------------------------------------------------------
# Access and supply scaling
# --------------------------------------------------------------------------
@pytest.mark.parametrize("millivolts, scale", [(1600, 1.0), (2000, 0.8), (1800, 1 / 1.125), (None, 1 / 1.0625)])
def test_access_at_code_3_follows_the_supply_line(benches, millivolts, scale):
    figures = probe(benches, CHECKER, 3, millivolts)
    assert float(figures["access_checker_ns"]) == pytest.approx(ACCESS_LO * scale, abs=1e-4)
    assert float(figures["read_delay_ns"]) == pytest.approx(ACCESS_LO * scale, abs=2e-3)
    assert figures["read_word"] == "aaaa"


@pytest.mark.parametrize("millivolts, scale", [(1600, 1.0), (2000, 0.8), (1800, 1 / 1.125)])
def test_same_word_reads_take_the_slower_sense(benches, millivolts, scale):
    figures = probe(benches, SAME, 3, millivolts)
    assert float(figures["access_same_ns"]) == pytest.approx(ACCESS_SAME_LO * scale, abs=1e-4)
    assert float(figures["read_delay_ns"]) == pytest.approx(ACCESS_SAME_LO * scale, abs=2e-3)
    assert float(figures["access_ns"]) == pytest.approx(ACCESS_SAME_LO * scale, abs=1e-4)
    assert figures["read_word"] == f"{SAME:04x}"


# --------------------------------------------------------------------------
# Read margin
# --------------------------------------------------------------------------
# required: 6 x 10 mV + imbalance 4 mV at 1.6 V and 6 mV at 2.0 V.
# Same-word split at code 0: 60 mV at 1.6 V, 100 mV at 2.0 V.
def test_read_goes_unknown_below_the_required_split(benches):
    figures = probe(benches, SAME, 0, 1600)
    assert float(figures["required_mv"]) == pytest.approx(64.0, abs=1e-3)
    assert float(figures["split_same_mv"]) == pytest.approx(60.0, abs=1e-3)
    assert figures["read_word"] == "xxxx"


def test_checkerboard_reads_where_the_same_word_fails(benches):
    figures = probe(benches, CHECKER, 0, 1600)
    assert figures["read_word"] == "aaaa"
    assert float(figures["split_mv"]) == pytest.approx(60.0, abs=1e-3)


def test_same_word_reads_at_the_higher_supply(benches):
    figures = probe(benches, SAME, 0, 2000)
    assert float(figures["required_mv"]) == pytest.approx(66.0, abs=1e-3)
    assert float(figures["split_same_mv"]) == pytest.approx(100.0, abs=1e-3)
    assert figures["read_word"] == f"{SAME:04x}"


def test_split_is_a_line_in_the_code(benches):
    figures = probe(benches, SAME, 3, 1800)
    assert float(figures["split_same_mv"]) == pytest.approx(80.0 + 3 * 10.0, abs=1e-3)


# --------------------------------------------------------------------------
# Power over the rw_power accesses
# --------------------------------------------------------------------------
# Energy over the square of the supply is a line in the supply. At vdd_v
# 1.7 V, a quarter of the way from 1.6 V to 2.0 V, a read costs 2.2352 pJ
# and 0.11176 pJ for each of its 16 changing dout bits, and a write
# 4.2898 pJ and 0.055881 pJ for each of its 16 changing din bits. The window
# from 40 to 320 ns holds 7 reads and 7 writes. The idle rows at VDDL add
# 16 x 0.7 V x 0.5 uA of cells and 1.7 V x 5 uA of periphery.
def at_1v7(low, high):
    return (low / 1.6 ** 2 + (high / 2.0 ** 2 - low / 1.6 ** 2) * 0.25) * 1.7 ** 2


def test_power_of_the_rw_power_accesses(benches):
    read = at_1v7(2, 3) + 16 * at_1v7(0.1, 0.15)
    write = at_1v7(4, 5) + 16 * at_1v7(0.05, 0.075)
    assert read == pytest.approx(2.2352 + 16 * 0.11176, rel=1e-4)
    idle = 16 * 0.7 * 0.5 + 1.7 * 5
    power = 7 * (read + write) / 280.0 * 1e3 + idle
    ran, figures = run(benches["power"], f"+model_params={PARAMS}")
    assert ran.returncode == 0 and "FATAL" not in ran.stdout, ran.stdout + ran.stderr
    assert float(figures["model_read_energy_pj"]) == pytest.approx(read, rel=1e-4)
    assert float(figures["model_write_energy_pj"]) == pytest.approx(write, rel=1e-4)
    assert float(figures["model_power_uw"]) == pytest.approx(power, rel=1e-4)


def test_power_bench_needs_a_parameter_file(benches):
    ran, figures = run(benches["power"])
    assert ran.returncode != 0
    assert "model_power_uw" not in figures


@pytest.mark.parametrize("name", ["vdd_lo_v", "t_clk_en_ns_lo", "t_se_dout_same_ns_hi", "e_din_pj_hi",
                                  "i_periphery_ua_rrdv"])
def test_a_file_missing_one_name_fails(benches, tmp_path, name):
    lines = [line for line in PARAMS.read_text().splitlines() if line.split()[0] != name]
    params = tmp_path / "missing.params"
    params.write_text("\n".join(lines) + "\n")
    ran, figures = run(benches["power"], f"+model_params={params}")
    assert ran.returncode != 0
    assert f"has no {name}" in ran.stdout + ran.stderr
    assert "model_power_uw" not in figures


# --------------------------------------------------------------------------
# Benches that use the model
# --------------------------------------------------------------------------
@pytest.mark.parametrize("sources", [
    ["model/ninrow_model.sv", "benches/idle_power.sv"],
    ["rtl/ninrow_trim.sv", "model/ninrow_model.sv", "benches/trim_search.sv"],
    ["benches/logic/tb_trim.sv", "model/ninrow_model.sv", "rtl/ninrow_trim.sv"],
], ids=["idle_power", "trim_search", "tb_trim"])
def test_benches_compile(tmp_path, sources):
    compile_bench(tmp_path, "bench", [ROOT / source for source in sources])


def test_a_file_of_one_supply_serves_it_alone(benches, tmp_path):
    figures = {line.split()[0]: line.split()[1] for line in PARAMS.read_text().splitlines()}
    for name in list(figures):
        if name.endswith("_hi"):
            figures[name] = figures[name[:-3] + "_lo"]
    figures["vdd_hi_v"] = figures["vdd_lo_v"]
    params = tmp_path / "one.params"
    params.write_text("".join(f"{name} {value}\n" for name, value in figures.items()))
    ran, found = run(benches["probe"], f"+model_params={params}", f"+word={CHECKER:04x}", "+code=3",
                     "+vddh_mv=1800")
    assert ran.returncode == 0 and "FATAL" not in ran.stdout, ran.stdout + ran.stderr
    assert float(found["access_checker_ns"]) == pytest.approx(ACCESS_LO, abs=1e-4)
