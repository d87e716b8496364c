import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "vco_core.gds"
spec = importlib.util.spec_from_file_location("layout_cuts", ROOT / "layout" / "cuts.py")
cuts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cuts)


def write_gds(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def via2_row(n, x0, y0):
    return [(69, 44, x0 + 0.4 * i, y0, x0 + 0.4 * i + 0.2, y0 + 0.2) for i in range(n)]


# COUNTING
def test_counts_the_cuts_on_a_strap(tmp_path):
    gds = write_gds(tmp_path / "row.gds", [(69, 20, -0.1, -0.1, 4.0, 0.3)] + via2_row(7, 0.0, 0.0) + via2_row(3, 0.0, 5.0))
    found = cuts.read_cuts(gds)
    path = cuts.Path("strap", "via2", [(-0.1, -0.1, 4.0, 0.3)], 0.5)
    assert cuts.count(found, path) == 7
    assert len(found["via2"]) == 10
    assert found["via3"] == [] and found["via4"] == []


def test_cuts_needed_follow_the_derated_rating():
    # 4 mA x 1.2 over 0.48 mA x 0.28 is 35.7 cuts, 2 mA needs half of that
    assert cuts.needed(cuts.Path("tail", "via2", [], 4.0)) == 36
    assert cuts.needed(cuts.Path("pair", "via3", [], 2.0)) == 18
    assert cuts.needed(cuts.Path("lead", "via4", [], 4.0)) == 7


@pytest.mark.parametrize("order", [1, -1])
def test_the_path_with_least_margin_comes_first(tmp_path, order):
    gds = write_gds(tmp_path / "two.gds", via2_row(20, 0.0, 0.0) + via2_row(12, 0.0, 10.0))
    found = cuts.read_cuts(gds)
    wide = cuts.Path("wide", "via2", [(-1, -1, 10, 1)], 2.0)
    narrow = cuts.Path("narrow", "via2", [(-1, 9, 10, 11)], 2.0)
    rows = cuts.check(found, [wide, narrow][::order])
    assert [(row[0].name, row[1], row[2]) for row in rows] == [("narrow", 12, 18), ("wide", 20, 18)]


def test_a_garbled_file_is_refused(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(Exception):
        cuts.read_cuts(garbled)


def test_an_empty_file_is_refused(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(Exception):
        cuts.read_cuts(empty)


def test_a_layout_without_cuts_is_refused(tmp_path):
    gds = write_gds(tmp_path / "metal.gds", [(70, 20, 0, 0, 5, 5)])
    with pytest.raises(ValueError):
        cuts.read_cuts(gds)


# DRAWN CORE
def test_every_current_path_of_the_drawn_core_meets_its_rating():
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    rows = cuts.check(cuts.read_cuts(GDS), cuts.core_paths())
    assert len(rows) == 44
    short = [f"{path.name}: {found} cuts, {need} needed" for path, found, need in rows if found < need]
    assert not short, "; ".join(short)
