"""Cut counts on the drawn core's current paths, read from its GDS, against the kit's ratings."""
import math
import sys
from dataclasses import dataclass

import klayout.db as db

CUT_LAYERS = {"via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}

# Per-cut DC ratings in sky130_fd_sc_hd__nom.tlef (mA at Tj = 90 C). The kit gives no
# rating at 125 C, so they are scaled by Black's equation (n = 2, Ea = 0.9 eV).
RATING_90C_MA = {"via2": 0.48, "via3": 0.48, "via4": 2.49}
DERATE_125C = 0.28
MARGIN = 1.2

TAIL_MA = 4.0  # 40 x the 100 uA mirror unit
PAIR_MA = 2.0
PORT_RMS_MA = 16.2  # tank current at fast, 3.41 V pp differential over 2.394 nH at 4.95 GHz


@dataclass
class Path:
    name: str
    layer: str
    boxes: list  # (x1, y1, x2, y2) in um
    current_ma: float


def rating_ma(layer):
    return RATING_90C_MA[layer] * DERATE_125C


def needed(path):
    return math.ceil(MARGIN * path.current_ma / rating_ma(path.layer) - 1e-9)


def read_cuts(gds):
    """Centres of every cut, by layer, in um. A file that is not GDS, or holds no single
    top cell, is refused."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    cuts = {}
    for name, (layer, datatype) in CUT_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        centres = []
        if index is not None:
            region = db.Region(tops[0].begin_shapes_rec(index)).merged()
            for polygon in region.each():
                box = polygon.bbox()
                centres.append((box.center().x * layout.dbu, box.center().y * layout.dbu))
        cuts[name] = centres
    if not any(cuts.values()):
        raise ValueError(f"{gds}: no cuts on any via layer")
    return cuts


def count(cuts, path):
    return sum(1 for x, y in cuts[path.layer]
               if any(x1 <= x <= x2 and y1 <= y <= y2 for x1, y1, x2, y2 in path.boxes))


def check(cuts, paths):
    """(path, cuts, cuts needed) for every path, the least margin first."""
    rows = [(path, count(cuts, path), needed(path)) for path in paths]
    return sorted(rows, key=lambda row: (row[1] / row[2], row[0].name))


# PATHS OF THE DRAWN CORE
# Windows in each core's frame: o runs outward from the core's centre at x = +-22 um,
# and the lower half is the mirror of the upper one.
def core_box(sx, sy, o1, y1, o2, y2):
    xa, xb = sx * (22.0 + o1), sx * (22.0 + o2)
    ya, yb = sy * y1, sy * y2
    return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))


def core_paths():
    paths = []
    for sx, core in ((-1, "a"), (1, "b")):
        def box(o1, y1, o2, y2, sy=1):
            return core_box(sx, sy, o1, y1, o2, y2)

        paths += [
            Path(f"tail_{core} source via2", "via2", [box(1.5, -2.4, 6.3, -0.25)], TAIL_MA),
            Path(f"tail_{core} source via3", "via3", [box(1.5, -2.4, 6.3, -0.25)], TAIL_MA),
            Path(f"tail_{core} source via4", "via4", [box(-1.5, -2.5, 1.5, 3.6)], TAIL_MA),
            Path(f"tail_{core} drain via2", "via2", [box(-6.7, 0.12, -2.7, 2.4), box(1.5, 0.12, 5.5, 2.4)], TAIL_MA),
            Path(f"pmos_{core}1 source via2", "via2", [box(-7.4, 6.6, -2.7, 7.88), box(1.5, 6.6, 5.5, 7.88)], PAIR_MA),
            Path(f"pmos_{core}2 source via2", "via2", [box(-7.4, -7.88, -2.7, -6.6)], PAIR_MA),
        ]
        for sy, half in ((1, "1"), (-1, "2")):
            def hbox(o1, y1, o2, y2):
                return core_box(sx, sy, o1, y1, o2, y2)

            columns = [(5.3, 7.95), (-7.95, -5.5)]
            windows = [(1.5, 4.15), (-0.5, 0.5), (-4.5, -2.7)]
            upper = (-1.7, 0.5) if sy > 0 else (-0.5, 1.3)
            paths += [
                Path(f"pmos_{core}{half} drain via2", "via2", [hbox(a, 8.12, b, 9.4) for a, b in columns], PAIR_MA),
                Path(f"pmos_{core}{half} drain via3", "via3", [hbox(a, 20.0, b, 22.0) for a, b in columns], PAIR_MA),
                Path(f"nmos_{core}{half} drain via2", "via2", [hbox(a, 14.32, b, 15.6) for a, b in windows], PAIR_MA),
                Path(f"nmos_{core}{half} drain via3", "via3",
                     [hbox(a, 20.0, b, 22.0) for a, b in (windows[0], upper, windows[2])], PAIR_MA),
                Path(f"nmos_{core}{half} source via2", "via2", [hbox(a, 12.8, b, 14.08) for a, b in windows], PAIR_MA),
                Path(f"nmos_{core}{half} source via3", "via3", [hbox(a, 10.0, b, 12.0) for a, b in windows], PAIR_MA),
            ]
    for sy, half in ((1, "upper"), (-1, "lower")):
        for sx, side in ((-1, "left"), (1, "right")):
            box = (sx * 29.6, sy * 8.0, sx * 32.4, sy * 14.0)
            box = (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3]))
            paths.append(Path(f"ground rail {half} {side} via4", "via4", [box], 2 * PAIR_MA))
    for port, sx, sy in (("p1", -1, 1), ("p2", 1, 1), ("p3", -1, -1), ("p4", 1, -1)):
        box = (sx * 34.0, sy * 20.0, sx * 113.0, sy * 22.0)
        box = (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3]))
        paths.append(Path(f"port {port} lead via4", "via4", [box], PORT_RMS_MA))
    return paths


def main(gds):
    rows = check(read_cuts(gds), core_paths())
    for path, cuts, need in rows:
        print(f"{path.name:28s} {path.layer:5s} {path.current_ma:5.1f} mA  cuts {cuts:3d}  needed {need:3d}")
    return 0 if rows[0][1] >= rows[0][2] else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cuts.py GDS")
    sys.exit(main(sys.argv[1]))
