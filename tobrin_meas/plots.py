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
