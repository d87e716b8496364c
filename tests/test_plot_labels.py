from pathlib import Path

import pytest

from tobrin_meas.plots import corner_label, corners_of, netlist_kind, run_label

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"typical": ("tt", 1.8, 27.0), "slow": ("ss", 1.71, 125.0), "fast": ("ff", 1.89, -40.0)}


def environ(corner, process, vdd, temp):
    return dict(SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp)


def test_a_corner_at_its_own_conditions_keeps_its_name():
    assert corner_label(environ("typical", "tt", "1.8", "27.0"), CORNERS) == ("typical", "typical")
    assert corner_label(environ("slow", "ss", "1.71", "125"), CORNERS) == ("slow", "slow")


@pytest.mark.parametrize("vdd, temp", [("1.71", "125"), ("1.89", "125"), ("1.71", "-40")])
def test_a_crossing_never_takes_its_base_corner_name(vdd, temp):
    text, tag = corner_label(environ("fast", "ff", vdd, temp), CORNERS)
    assert tag != "fast" and tag.startswith("fast_")
    assert f"{float(vdd):g} V" in text and f"{float(temp):g}" in text


def test_a_corner_of_another_configuration_keeps_its_own_name():
    text, tag = corner_label(environ("fast_passives_high", "ff", "1.89", "-40"), CORNERS)
    assert tag == "fast_passives_high"
    assert text == "fast_passives_high (ff, 1.89 V, -40 \u00b0C)"
    assert tag not in CORNERS


def test_two_crossings_get_two_names():
    first = corner_label(environ("slow", "ss", "1.71", "-40"), CORNERS)[1]
    second = corner_label(environ("slow", "ss", "1.89", "-40"), CORNERS)[1]
    assert first != second


@pytest.mark.parametrize("values", [
    dict(SIGNOFF_CORNER="typical", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8"),
    environ("typical", "tt", "high", "27"),
    environ("typical", "tt", "nan", "27"),
    environ("", "tt", "1.8", "27"),
])
def test_corner_label_refuses_a_missing_or_garbled_environment(values):
    with pytest.raises(ValueError):
        corner_label(values, CORNERS)


def cells(tmp_path, header):
    path = tmp_path / "cells.spice"
    path.write_text(f"* The cells of bench loop\n{header}\n.subckt vco_core p1 p2\n.ends\n* coil\n.subckt coil a b\n.ends\n")
    return path


def test_extracted_core_is_named(tmp_path):
    assert netlist_kind(cells(tmp_path, "* vco_core, extracted by the project")) == "extracted core"


def test_schematic_core_is_named(tmp_path):
    assert netlist_kind(cells(tmp_path, "* vco_core")) == "schematic"


def test_another_cell_extracted_does_not_name_the_core(tmp_path):
    assert netlist_kind(cells(tmp_path, "* vco_core\n* coil, extracted by the project")) == "schematic"


def test_netlist_without_the_core_or_missing_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench loop\n.subckt coil a b\n.ends\n")
    with pytest.raises(ValueError):
        netlist_kind(path)
    with pytest.raises(ValueError):
        netlist_kind(tmp_path / "absent.spice")


def test_project_corners_are_read():
    assert corners_of(ROOT / "signoff" / "tobrin.limits.toml") == CORNERS


def test_corners_of_refuses_a_file_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(ValueError):
        corners_of(path)
    path.write_text('[[corner]]\nname = "typical"\nvdd = 1.8\n')
    with pytest.raises(ValueError):
        corners_of(path)


def test_run_label_puts_corner_and_netlist_together(tmp_path):
    values = environ("fast", "ff", "1.71", "125") | {"SIGNOFF_NETLIST": str(cells(tmp_path, "* vco_core, extracted"))}
    text, kind, tag = run_label(values, ROOT / "signoff" / "tobrin.limits.toml")
    assert kind == "extracted core" and tag == "fast_1.71v_125c" and text.startswith("fast crossing")
    del values["SIGNOFF_NETLIST"]
    with pytest.raises(ValueError):
        run_label(values, ROOT / "signoff" / "tobrin.limits.toml")
