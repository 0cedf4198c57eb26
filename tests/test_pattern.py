# ==========================================================================
# test_pattern.py  Tests of the access sequences and stimulus
# ==========================================================================
import pattern


def test_committed_stimulus_is_current():
    for name, text in pattern.generated().items():
        assert (pattern.STIM_DIR / name).read_text() == text, f"{name} is stale: run python3 benches/measure/pattern.py"


def test_checkerboard_covers_every_row_with_both_words():
    accesses = pattern.checkerboard()
    reads = [access for access in accesses if not access.write]
    assert len(reads) * pattern.BITS == 512
    assert {(access.row, access.word) for access in reads} == \
        {(row, pattern.checker_word(row, inverse)) for row in range(16) for inverse in (False, True)}
    assert pattern.checker_word(0) == 0xAAAA and pattern.checker_word(1) == 0x5555


def test_inputs_change_on_falling_edges():
    line = pattern._pwl([0, 1, 1, 0])
    assert line == "pwl(0n 0 20.05n 0 20.2n {vdd} 60.05n {vdd} 60.2n 0)"
    assert pattern.rise_ns(1) - 0.5 * pattern.PERIOD_NS == 20


def test_rrdv_modes():
    assert "vrrdv rrdv_src 0 0\n" in pattern.include("no_vddl")
    assert "vrrdv rrdv_src 0 {vdd}\n" in pattern.include("edge_rows")
    assert "{tstate}" in pattern.include("idle_leakage")
