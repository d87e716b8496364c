import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("layout_merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

PORTS = ["a", "b", "g", "vss"]


def lines(text):
    return [line for line in text.strip().splitlines()]


def test_fingers_join_with_areas_on_their_own_nets():
    text = """
.subckt top vss g b a
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=8 as=3 ps=10 w=3 l=0.15
C0 a vss 1f
.ends
"""
    out = merge.merge(lines(text), PORTS)
    assert out[0] == ".subckt top a b g vss"
    device = [line for line in out if line.startswith("XM")]
    assert len(device) == 1
    fields = dict(token.split("=") for token in device[0].split()[6:])
    assert device[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert float(fields["w"]) == 6 and fields["nf"] == "2"
    # a collects X0's drain and X1's source, b the other two
    assert float(fields["ad"]) == 4 and float(fields["pd"]) == 14
    assert float(fields["as"]) == 7 and float(fields["ps"]) == 14
    assert [line.split()[1:] for line in out if line.startswith("C")] == [["a", "vss", "1e-15"]]


def test_unequal_lengths_or_gates_stay_apart():
    text = """
.subckt top vss g b a
X0 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X1 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
X2 a b g vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
"""
    out = merge.merge(lines(text), PORTS)
    assert len([line for line in out if line.startswith("XM")]) == 3


def test_parallel_capacitor_units_become_a_multiple():
    text = """
.subckt top vss g b a
X0 a vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 a vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 b vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
.ends
"""
    out = merge.merge(lines(text), PORTS)
    caps = [line for line in out if line.startswith("XD")]
    assert len(caps) == 2
    assert caps[0].endswith("m=2") and not caps[1].endswith("m=2")


def test_port_set_must_match_the_schematic():
    text = """
.subckt top vss g b
X0 b g vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
"""
    with pytest.raises(ValueError):
        merge.merge(lines(text), PORTS)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        merge.merge(lines(".subckt top vss g b a\nX0 a g b vss nomodel w=3\n.ends"), PORTS)
    with pytest.raises(ValueError):
        merge.merge(lines(".subckt top vss g b a\nX0 a g b vss sky130_fd_pr__nfet_01v8 w\n.ends"), PORTS)
    with pytest.raises(ValueError):
        merge.merge(lines(".subckt top vss g b a\nQ0 a g b\n.ends"), PORTS)
    with pytest.raises(ValueError):
        merge.merge(lines("X0 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15"), PORTS)


def test_schematic_ports_read_and_missing_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt top a b g vss\n.ends top\n")
    assert merge.schematic(path, "top")[0] == PORTS
    with pytest.raises(ValueError):
        merge.schematic(path, "nokit_cell")


def test_schematic_names_label_matching_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt top a b g vss\n"
                    "xmone a g b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2  $ comment\n"
                    "xmtwo b a g vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n"
                    ".ends top\n")
    _, names = merge.schematic(path, "top")
    text = """
.subckt top vss g b a
X0 b g a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X1 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X2 g b a vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
.ends
"""
    out = merge.merge(lines(text), PORTS, names)
    starts = sorted(line.split()[0] for line in out if line.startswith(("X", "x")))
    assert len(starts) == 2 and starts[0].startswith("XM") and starts[1] == "xmone"


def test_small_couplings_go_to_ground_at_both_ends():
    text = """
.subckt top vss g b a
C0 a b 0.4f
C1 a b 2f
C2 a vss 3f
C3 g vdd 0.2f
.ends
"""
    out = merge.merge(lines(text), PORTS)
    caps = {tuple(line.split()[1:3]): merge.farads(line.split()[3]) for line in out if line.startswith("C")}
    assert caps[("a", "b")] == pytest.approx(2e-15)
    assert caps[("a", "vss")] == pytest.approx(3.4e-15)
    assert caps[("b", "vss")] == pytest.approx(0.4e-15)
    assert caps[("g", "vdd")] == pytest.approx(0.2e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        merge.merge(lines(".subckt top vss g b a\nC0 a b 2x\n.ends"), PORTS)
    with pytest.raises(ValueError):
        merge.merge(lines(".subckt top vss g b a\nC0 a b\n.ends"), PORTS)


def test_output_does_not_depend_on_the_extraction_order():
    body = ["X0 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15",
            "X1 b g a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15",
            "X2 g b a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15",
            "X3 a vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
            "X4 b vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
            "C0 a b 3f", "C1 g vss 2f", "C2 b a 0.5f"]
    first = merge.merge([".subckt top vss g b a"] + body + [".ends"], PORTS)
    second = merge.merge([".subckt top vss g b a"] + body[::-1] + [".ends"], PORTS)
    assert first == second
