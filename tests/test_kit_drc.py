# ==========================================================================
# test_kit_drc.py  Tests of the kit's full-deck DRC run on the array
# ==========================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit_drc  # noqa: E402
from kit_drc import KitDrcError, deck_text, read_report, verdict  # noqa: E402

PLANTED = ROOT / "tests" / "faults" / "lvtn_short_of_gates.patch"


def report(path, rules, items):
    """A report database as KLayout's DRC writes it: rules, then (rule, place) items."""
    categories = "".join(f"<category><name>{rule}</name><description>{rule}</description>"
                         f"<categories/></category>" for rule in rules)
    entries = "".join(f"<item><tags/><category>'{rule}'</category><cell>top</cell>"
                      f"<values><value>edge-pair: {place}</value></values></item>" for rule, place in items)
    path.write_text(f"<?xml version=\"1.0\"?><report-database><categories>{categories}</categories>"
                    f"<cells/><items>{entries}</items></report-database>")
    return path


def test_clean_report_passes(tmp_path):
    lines, clean = verdict(*read_report(report(tmp_path / "r.lyrdb", ["lvtn.4b", "m1.1", "poly.1a"], [])))
    assert clean
    assert lines[0].endswith("3 rules, 0 violations")
    assert lines[-1] == "kit_drc: PASS"


@pytest.mark.parametrize("order", [1, -1])
def test_violations_are_counted_by_rule(tmp_path, order):
    items = [("lvtn.4b", "(1,2;3,2)/(1,1;3,1)"), ("m1.1", "(5,5;6,5)/(5,6;6,6)"), ("lvtn.4b", "(7,2;9,2)/(7,1;9,1)")]
    rules, counts, places = read_report(report(tmp_path / "r.lyrdb", ["lvtn.4b", "m1.1"], items[::order]))
    assert counts == {"lvtn.4b": 2, "m1.1": 1}
    lines, clean = verdict(rules, counts, places)
    assert not clean
    assert lines[0].endswith("2 rules, 3 violations")
    assert lines[1].startswith("  lvtn.4b: 2 at edge-pair:") and lines[2].startswith("  m1.1: 1 at edge-pair:")
    assert lines[-1] == "kit_drc: FAIL"


def test_missing_report_fails(tmp_path):
    with pytest.raises(KitDrcError, match="cannot read"):
        read_report(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    path = report(tmp_path / "r.lyrdb", ["lvtn.4b", "m1.1"], [])
    path.write_text(path.read_text()[:-30])
    with pytest.raises(KitDrcError, match="cannot read"):
        read_report(path)


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><categories/><cells/></report-database>")
    with pytest.raises(KitDrcError, match="no categories or no items"):
        read_report(path)


def test_item_of_unknown_rule_fails(tmp_path):
    path = report(tmp_path / "r.lyrdb", ["lvtn.4b", "m1.1"], [("poly.1a", "(0,0;1,0)/(0,1;1,1)")])
    with pytest.raises(KitDrcError, match="unknown rule"):
        read_report(path)


def test_back_end_only_run_fails(tmp_path):
    with pytest.raises(KitDrcError, match="lvtn.4b"):
        verdict(*read_report(report(tmp_path / "r.lyrdb", ["m1.1", "m1.2"], [])))


def test_deck_turns_front_end_rules_on(tmp_path):
    deck = tmp_path / "deck.lydrc"
    deck.write_text("<klayout-macro><text>FEOL    = false # front\nBEOL    = true\nthreads(4)\n"
                    "lvtn.width(0.38)</text></klayout-macro>")
    text = deck_text(deck)
    assert "FEOL = true" in text and "false" not in text.split("#")[0]
    assert "threads(1)" in text and "threads(4)" not in text
    deck.write_text("<klayout-macro><text>BEOL = true\nthreads(4)\n</text></klayout-macro>")
    with pytest.raises(KitDrcError, match="FEOL 0 times"):
        deck_text(deck)
    with pytest.raises(KitDrcError, match="cannot read the deck"):
        deck_text(tmp_path / "none.lydrc")


def test_missing_layout_fails(tmp_path):
    assert kit_drc.main(["kit_drc.py", str(tmp_path / "none.gds"), str(tmp_path / "out")]) == 1


def test_planted_lvtn_short_of_gates_fails(tmp_path, monkeypatch):
    """The planted bitcell with lvtn 0.15 um past its n gates: 6 gates a cell, 256 cells.
    Layout and folder are given relative to the working folder, in two different folders, as make
    gives them; KLayout would take a relative report path from the layout's folder."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PLANTED)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    layout = tmp_path / "gds" / "array.gds"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    drawn = subprocess.run([python, str(tmp_path / "layout" / "ninrow_array.py"), str(layout)],
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    monkeypatch.chdir(tmp_path)
    assert kit_drc.main(["kit_drc.py", "gds/array.gds", "run/out"]) == 1
    _, counts, _ = read_report(tmp_path / "run" / "out" / "kit_drc.lyrdb")
    assert counts == {"lvtn.4b": 1536}
