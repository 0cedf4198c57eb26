# ==========================================================================
# test_decoder.py  Tests of the row decoder measurement
# ==========================================================================
import decoder
import numpy
import pytest
from conftest import write_wrdata

VDD = 1.8
CYCLE = 5e-9
STEP = 20e-12
ROWS = 16


def decoder_waves(cycles=ROWS, rrdv=True, rows=None):
    """Ideal decoder waves, one access a cycle with the address counting up.

    rows maps each address to the row that it selects."""
    rows = numpy.arange(ROWS) if rows is None else numpy.asarray(rows)
    time = numpy.arange(0, cycles * CYCLE, STEP)
    phase, address = time % CYCLE, (time // CYCLE).astype(int) % ROWS
    enabled = (phase >= 1e-9) & (phase < 4e-9)
    opened = (phase >= 2e-9) & (phase < 3.2e-9)
    selected = (phase >= 1.3e-9) & (phase < 3.6e-9)
    waves = {"en": VDD * enabled, "rrdv_en": numpy.full(len(time), VDD if rrdv else 0.0)}
    for bit in range(decoder.ADDRESS_BITS):
        waves[f"a{bit}"] = VDD * ((address >> bit) & 1)
    for row in range(ROWS):
        mine = rows[address] == row
        waves[f"wl{row}"] = VDD * (opened & mine)
        waves[f"vsel_n{row}"] = VDD * ~(selected & mine) if rrdv else numpy.zeros(len(time))
    return time, waves


def bump(time, waves, name, cycle, level, start=2.2e-9, width=0.3e-9):
    """Sets name to level for width from start in the given cycle."""
    inside = (time >= cycle * CYCLE + start) & (time < cycle * CYCLE + start + width)
    waves[name] = numpy.where(inside, level, waves[name])


def write(folder, main=None, held=None):
    for name, (time, waves) in (("decoder.txt", main or decoder_waves()),
                                ("decoder_held.txt", held or decoder_waves(2, rrdv=False))):
        write_wrdata(folder / name, time, [waves[signal] for signal in decoder.NAMES])


def run(folder, capsys):
    code = decoder.main(["decoder.py", str(folder)])
    return code, capsys.readouterr().out


def test_every_row_selected_and_held(corner, capsys):
    write(corner)
    assert run(corner, capsys) == (0, "rows_correct = 16\nrows_held = 16\n")


def test_swapped_predecoder_lines(corner, capsys):
    rows = list(range(ROWS))
    rows[1], rows[2] = 2, 1
    write(corner, decoder_waves(rows=rows), decoder_waves(2, rrdv=False, rows=rows))
    assert run(corner, capsys) == (0, "rows_correct = 14\nrows_held = 14\n")


def test_stuck_address_bit(corner, capsys):
    rows = [address & ~4 for address in range(ROWS)]
    write(corner, decoder_waves(rows=rows))
    assert run(corner, capsys) == (0, "rows_correct = 8\nrows_held = 16\n")


def test_word_line_levels(corner, capsys):
    # another row's word line: 0.15 VDDH passes, 0.3 VDDH fails
    time, waves = decoder_waves()
    bump(time, waves, "wl9", 4, 0.15 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 16\nrows_held = 16\n")
    bump(time, waves, "wl9", 4, 0.3 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 15\nrows_held = 16\n")

    # the addressed word line: 0.6 VDDH passes, 0.4 VDDH fails
    time, waves = decoder_waves()
    waves["wl6"] = numpy.minimum(waves["wl6"], 0.6 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 16\nrows_held = 16\n")
    waves["wl6"] = numpy.minimum(waves["wl6"], 0.4 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 15\nrows_held = 16\n")


def test_supply_select_levels(corner, capsys):
    # another row's select: a dip to 0.85 VDDH passes, to 0.7 VDDH fails
    time, waves = decoder_waves()
    bump(time, waves, "vsel_n3", 11, 0.85 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 16\nrows_held = 16\n")
    bump(time, waves, "vsel_n3", 11, 0.7 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 15\nrows_held = 16\n")

    # the addressed select must fall below half swing
    time, waves = decoder_waves()
    waves["vsel_n12"] = numpy.maximum(waves["vsel_n12"], 0.6 * VDD)
    write(corner, (time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 15\nrows_held = 16\n")


def test_all_rows_mode(corner, capsys):
    time, waves = decoder_waves(2, rrdv=False)
    bump(time, waves, "vsel_n7", 1, 0.15 * VDD)
    write(corner, held=(time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 16\nrows_held = 16\n")
    bump(time, waves, "vsel_n7", 1, 0.3 * VDD)
    write(corner, held=(time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 16\nrows_held = 15\n")

    # selects held low, but the RRDV file must still show each row selected
    time, waves = decoder_waves(rrdv=False)
    write(corner, main=(time, waves))
    assert run(corner, capsys) == (0, "rows_correct = 0\nrows_held = 16\n")


def test_glitch_between_accesses(corner, capsys):
    # after en falls, before the next access, and in the last access's tail
    for cycle, start in ((7, 4.4e-9), (15, 4.4e-9)):
        time, waves = decoder_waves()
        bump(time, waves, "wl0", cycle, 0.3 * VDD, start=start)
        write(corner, (time, waves))
        assert run(corner, capsys) == (0, "rows_correct = 15\nrows_held = 16\n")


def test_address_not_visited(corner, capsys):
    time, waves = decoder_waves()
    late = time >= 15 * CYCLE
    write(corner, (time[~late], {name: wave[~late] for name, wave in waves.items()}))
    assert run(corner, capsys) == (0, "rows_correct = 15\nrows_held = 16\n")


def test_highest_level_in_either_order():
    time = numpy.linspace(0, 4e-9, 401)
    low_first = numpy.where(time < 2e-9, 0.2, 0.9) * (time > 0.5e-9) * (time < 3.5e-9)
    high_first = numpy.where(time < 2e-9, 0.9, 0.2) * (time > 0.5e-9) * (time < 3.5e-9)
    assert decoder.extremes(time, low_first, 0, 4e-9) == (0.0, 0.9)
    assert decoder.extremes(time, high_first, 0, 4e-9) == (0.0, 0.9)
    assert decoder.extremes(time, high_first, 2.5e-9, 4e-9) == (0.0, 0.2)


def test_missing_and_garbled_inputs_fail(corner, capsys):
    assert run(corner, capsys) == (1, "")
    write(corner)
    (corner / "decoder_held.txt").unlink()
    assert run(corner, capsys) == (1, "")
    write(corner)
    (corner / "decoder.txt").write_text("0 0 1e-9 garbage\n")
    assert run(corner, capsys) == (1, "")
    assert decoder.main(["decoder.py", str(corner), "nokit"]) == 2


@pytest.mark.parametrize("name", ["a2", "rrdv_en"])
def test_input_between_levels_fails(corner, capsys, name):
    time, waves = decoder_waves()
    waves[name] = numpy.where((time > 5 * CYCLE) & (time < 6 * CYCLE), 0.5 * VDD, waves[name])
    write(corner, (time, waves))
    assert run(corner, capsys) == (1, "")


def test_no_access_fails(corner, capsys):
    time, waves = decoder_waves()
    waves["en"] = numpy.zeros(len(time))
    write(corner, (time, waves))
    assert run(corner, capsys) == (1, "")
