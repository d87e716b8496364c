import math
import re
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from .waves import window

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100     # 800 x 500 px
MAX_BYTES = 200_000


def new_figure(rows=1, columns=1, sharex=True):
    """Return (figure, axes) of the project size, drawn by Agg without pyplot."""
    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI, layout="constrained")
    axes = figure.subplots(rows, columns, sharex=sharex, squeeze=False)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.5, alpha=0.5)
    return figure, (axes[0, 0] if axes.size == 1 else axes)


def save_png(path, figure):
    """Write figure as a PNG of 800 x 500 px and return its path.

    Raises ValueError, and removes the file, when it comes out above 200 kB.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.set_size_inches(WIDTH, HEIGHT)
    figure.set_dpi(DPI)

    # Quantize to 64 colours because antialiased dense traces otherwise approach 200 kB.
    canvas = FigureCanvasAgg(figure)
    canvas.draw()
    image = Image.fromarray(np.asarray(canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=64, dither=Image.Dither.NONE).save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        path.unlink()
        raise ValueError(f"{path}: {size} bytes, above {MAX_BYTES}, plot fewer points")
    return path


def plot_waves(path, t, traces, title=None, ylabel="V", start=None, stop=None):
    """Plot {label: trace} against time in ns and save it with save_png."""
    t = np.asarray(t, dtype=float)
    keep = window(t, start, stop)
    figure, axis = new_figure()
    for label, values in traces.items():
        axis.plot(t[keep] * 1e9, np.asarray(values, dtype=float)[keep], linewidth=1, label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel(ylabel)
    if title:
        axis.set_title(title)
    if len(traces) > 1:
        axis.legend(loc="best", fontsize="small")
    return save_png(path, figure)


# RUN LABELS
CORE = "vco_core"


def netlist_kind(path, cell=CORE):
    """"extracted core" where the run's netlist (signoff's cells.spice) took the cell from its
    extraction, else "schematic"."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read the run's netlist ({error})") from None
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
        raise ValueError(f"{path}: no subcircuit {cell}")
    return "extracted core" if re.search(rf"(?im)^\*\s*{cell},\s*extracted\b", text) else "schematic"


def corners_of(path):
    """{name: (process, vdd, temp)} of the [[corner]] entries of a signoff configuration."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: cannot read the corners ({error})") from None
    try:
        corners = {entry["name"]: (entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: a corner lacks its name, process, vdd or temp ({error})") from None
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


def corner_label(environ, corners):
    """(text, tag) of the corner that ran, from signoff's SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and
    SIGNOFF_TEMP. A run at the corner's own conditions takes its name for both. A crossing (--at) names
    its supply and temperature, so it can never take the corner's file name."""
    try:
        name, process = environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"]
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise ValueError(f"missing {error.args[0]}, so the run's corner is not known") from None
    except ValueError:
        raise ValueError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise ValueError("SIGNOFF_VDD and SIGNOFF_TEMP must be finite")
    conditions = f"{process}, {vdd:g} V, {temp:g} \u00b0C"
    if not name:
        raise ValueError("SIGNOFF_CORNER is empty")
    if name not in corners:
        # a corner of another configuration (crossings/passives.toml), never one of the signed corners
        return f"{name} ({conditions})", name
    base_process, base_vdd, base_temp = corners[name]
    if process == base_process and math.isclose(vdd, base_vdd, abs_tol=1e-6) and math.isclose(temp, base_temp, abs_tol=1e-6):
        return name, name
    return f"{name} crossing ({conditions})", f"{name}_{vdd:g}v_{temp:g}c"


def run_label(environ, config):
    """(corner text, netlist kind, file tag) of a bench run, from signoff's environment and the
    configuration that holds the corners."""
    text, tag = corner_label(environ, corners_of(config))
    try:
        netlist = environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise ValueError("missing SIGNOFF_NETLIST, so the run's netlist is not known") from None
    return text, netlist_kind(netlist), tag
