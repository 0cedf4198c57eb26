# ==========================================================================
# test_readback.py  Tests of the readback measurement
# ==========================================================================
import numpy
import pattern
import readback
from conftest import write_orders, write_wrdata

VDD, VDDL = 1.8, 0.7


def douts_for(accesses, flip=None, level=None):
    """Ideal data-out waves that hold each read's word from its clock edge on."""
    time = numpy.arange(0, pattern.stop_ns(accesses) + 1, 0.5) * 1e-9
    waves = numpy.zeros((pattern.BITS, len(time)))
    for index, access in enumerate(accesses):
        if access.write:
            continue
        after = time >= (pattern.rise_ns(index) + 3) * 1e-9
        for bit in range(pattern.BITS):
            waves[bit, after] = VDD * ((access.word >> bit) & 1)
    if flip:
        index, bit = flip
        during = (time >= (pattern.rise_ns(index) + 3) * 1e-9) & (time < (pattern.rise_ns(index + 1) + 3) * 1e-9)
        waves[bit, during] = VDD - waves[bit, during] if level is None else level
    return time, waves


def run(folder, bench, capsys, orders=True):
    if orders and not (folder / "run.log").exists():
        write_orders(folder, pattern.SEQUENCES[bench]())
    code = readback.main(["readback.py", bench, str(folder)])
    return code, capsys.readouterr().out


def test_checkerboard_all_correct(corner, capsys):
    write_wrdata(corner / "readback.txt", *douts_for(pattern.checkerboard()))
    assert run(corner, "checkerboard", capsys) == (0, "bits_correct = 512\n")


def test_one_wrong_bit_and_one_middle_level(corner, capsys):
    accesses = pattern.checkerboard()
    write_wrdata(corner / "readback.txt", *douts_for(accesses, flip=(16, 5)))
    assert run(corner, "checkerboard", capsys) == (0, "bits_correct = 511\n")
    write_wrdata(corner / "readback.txt", *douts_for(accesses, flip=(16, 5), level=0.5 * VDD))
    assert run(corner, "checkerboard", capsys) == (0, "bits_correct = 511\n")


def test_inverse_words_read_as_wrong(corner, capsys):
    time, waves = douts_for(pattern.checkerboard())
    write_wrdata(corner / "readback.txt", time, VDD - waves)
    code, out = run(corner, "checkerboard", capsys)
    assert code == 0 and int(out.split("=")[1]) < 512


def kept_log(folder, sign=1, skip=None):
    write_orders(folder, pattern.edge_rows())
    lines = [(folder / "run.log").read_text()]
    for row in pattern.KEPT_ROWS:
        for column in range(pattern.BITS):
            if (row, column) == skip:
                continue
            bit = (pattern.kept_word(row) >> column) & 1
            high = (bit == 1) == (sign > 0)
            lines.append(f"kept_r{row}_c{column}_q          =  {VDDL if high else 0:.6e}")
            lines.append(f"kept_r{row}_c{column}_qb         =  {0 if high else VDDL:.6e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_edge_rows_kept(corner, capsys):
    write_wrdata(corner / "readback.txt", *douts_for(pattern.edge_rows()))
    kept_log(corner)
    assert run(corner, "edge_rows", capsys) == (0, "bits_correct = 64\nbits_kept = 224\n")
    kept_log(corner, sign=-1)
    assert run(corner, "edge_rows", capsys) == (0, "bits_correct = 64\nbits_kept = 0\n")


def test_missing_and_garbled_inputs_fail(corner, capsys):
    assert run(corner, "checkerboard", capsys) == (1, "")
    (corner / "readback.txt").write_text("0 0 1e-9 garbage\n")
    assert run(corner, "checkerboard", capsys) == (1, "")
    write_wrdata(corner / "readback.txt", *douts_for(pattern.edge_rows()))
    kept_log(corner, skip=(7, 3))
    assert run(corner, "edge_rows", capsys) == (1, "")
    assert readback.main(["readback.py", "nokit"]) == 2


def test_sense_enable_order(corner, capsys):
    accesses = pattern.checkerboard()
    write_wrdata(corner / "readback.txt", *douts_for(accesses))
    write_orders(corner, accesses, delay=-2e-10)
    assert run(corner, "checkerboard", capsys) == (1, "")
    write_orders(corner, accesses, skip=20)
    assert run(corner, "checkerboard", capsys) == (1, "")


def walk_log(folder, rows=None):
    """run.log of the address walk; rows maps each row to the row whose new word its cells hold."""
    rows = list(range(16)) if rows is None else rows
    write_orders(folder, pattern.address_walk())
    lines = [(folder / "run.log").read_text()]
    for row in range(16):
        for column in range(pattern.BITS):
            bit = (pattern.walk_word(rows[row]) >> column) & 1
            lines.append(f"kept_r{row}_c{column}_q          =  {VDDL * bit:.6e}")
            lines.append(f"kept_r{row}_c{column}_qb         =  {VDDL * (1 - bit):.6e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_address_walk_all_correct(corner, capsys):
    write_wrdata(corner / "readback.txt", *douts_for(pattern.address_walk()))
    walk_log(corner)
    assert run(corner, "address_walk", capsys) == (0, "bits_correct = 256\nbits_kept = 256\n")


def test_address_walk_rows_swapped(corner, capsys):
    # rows 1 and 2 read each other's word, and hold each other's new word at the end
    accesses = pattern.address_walk()
    swapped = [pattern.Access(access.write, access.row, pattern.row_word({1: 2, 2: 1}.get(access.row, access.row)))
               if not access.write else access for access in accesses]
    write_wrdata(corner / "readback.txt", *douts_for(swapped))
    walk_log(corner, [0, 2, 1] + list(range(3, 16)))
    differ = bin(pattern.row_word(1) ^ pattern.row_word(2)).count("1")
    assert run(corner, "address_walk", capsys) == (0, f"bits_correct = {256 - 2 * differ}\nbits_kept = {256 - 2 * differ}\n")


def test_address_walk_needs_every_row(corner, capsys):
    write_wrdata(corner / "readback.txt", *douts_for(pattern.address_walk()))
    walk_log(corner)
    text = (corner / "run.log").read_text().replace("kept_r15_c15_qb", "kept_r15_c15_qx")
    (corner / "run.log").write_text(text)
    assert run(corner, "address_walk", capsys) == (1, "")
