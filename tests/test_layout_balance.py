import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "layout" / "vco_core.spice"
spec = importlib.util.spec_from_file_location("layout_balance", ROOT / "layout" / "balance.py")
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)

NETLIST = """* test
.subckt top p1 p2 p3 p4 vss
C0 p1 vss 10f
C1 p2 vss 12f
C2 p3 vss 11f
C3 p4 vss 11.5f
C4 p1 p3 2f
C5 p2 p4 0.5f
+
C6 x y 1p
.ends top
"""


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_a_coupling_counts_at_both_ports(tmp_path):
    totals = balance.port_totals(write(tmp_path, NETLIST))
    assert totals == pytest.approx({"p1": 12.0, "p2": 12.5, "p3": 13.0, "p4": 12.0})


@pytest.mark.parametrize("first", ["p1", "p4"])
def test_spread_is_taken_over_the_lowest_port(first):
    totals = {"p1": 100.0, "p2": 101.0, "p3": 101.5, "p4": 100.5}
    totals[first], totals["p3"] = 103.0, 100.0
    assert balance.spread(totals) == pytest.approx(0.03)


def test_a_port_without_wiring_is_refused(tmp_path):
    with pytest.raises(ValueError):
        balance.port_totals(write(tmp_path, NETLIST.replace("C3 p4 vss 11.5f", "").replace("p2 p4", "p2 x")))


def test_a_garbled_capacitor_is_refused(tmp_path):
    with pytest.raises(ValueError):
        balance.port_totals(write(tmp_path, NETLIST.replace("10f", "ten")))


def test_a_netlist_without_capacitors_is_refused(tmp_path):
    with pytest.raises(ValueError):
        balance.port_totals(write(tmp_path, ".subckt top p1 p2 p3 p4\n.ends top\n"))


def test_the_drawn_ports_carry_wiring_within_one_percent():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make layout"
    totals = balance.port_totals(EXTRACTED)
    assert balance.spread(totals) <= 0.01, totals
