# ==========================================================================
# test_replica_wiring.py  Tests of the replica wiring generator
# ==========================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import gen_replica_wiring  # noqa: E402
from waves import MeasureError  # noqa: E402

NETLIST = """* two rows and two columns
.subckt ninrow_array bl0 bl1 blb0 blb1 wl0 wl1 vcell0 vcell1 vss
C0 bl0 vss 10.0e-15
C1 bl1 vss 11.0e-15
C2 blb0 vss 9.0e-15
C3 blb1 bl1 1.5e-15
C4 blb1 vss 10.0e-15
C5 wl0 vss 14.0e-15
C6 wl1 vss 15.0e-15
C7 vcell0 vss 25.0e-15
C8 vcell1 vss 22.0e-15
.ends
"""


@pytest.fixture
def two_by_two(monkeypatch):
    monkeypatch.setattr(gen_replica_wiring, "ROWS", 2)
    monkeypatch.setattr(gen_replica_wiring, "COLUMNS", 2)


def test_largest_line_of_each_kind(two_by_two):
    values = gen_replica_wiring.wiring(NETLIST)
    # bl1 carries 11.0 + 1.5 fF and beats blb1 (10.0 + 1.5)
    assert values["replica_bl_wire"] == pytest.approx(12.5)
    assert values["replica_wl_wire"] == pytest.approx(15.0)
    assert values["replica_vcell_wire"] == pytest.approx(25.0)


def test_largest_in_either_order(two_by_two):
    swapped = NETLIST.replace("wl0 vss 14.0e-15", "wl0 vss 16.0e-15").replace("vcell1 vss 22.0e-15",
                                                                              "vcell1 vss 27.0e-15")
    values = gen_replica_wiring.wiring(swapped)
    assert values["replica_wl_wire"] == pytest.approx(16.0)
    assert values["replica_vcell_wire"] == pytest.approx(27.0)


def test_rendered_parameters_in_femtofarads(two_by_two):
    text = gen_replica_wiring.render(gen_replica_wiring.wiring(NETLIST))
    assert ".param replica_bl_wire    =  12.50f" in text
    assert ".param replica_vcell_wire =  25.00f" in text
    assert text.splitlines()[1].startswith("* ninrow_replica_wiring.sp")


def test_missing_line_fails(two_by_two):
    with pytest.raises(MeasureError):
        gen_replica_wiring.wiring(NETLIST.replace("C6 wl1 vss 15.0e-15\n", ""))


def test_garbled_capacitor_fails(two_by_two):
    with pytest.raises(MeasureError):
        gen_replica_wiring.wiring(NETLIST.replace("15.0e-15", "fifteen"))


def test_missing_netlist_fails(tmp_path):
    assert gen_replica_wiring.main(["gen_replica_wiring.py", str(tmp_path / "none.spice")]) == 1
