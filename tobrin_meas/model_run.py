"""Compiling and running the real-number model's testbenches with Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Typical defaults, the same values that model/*.sv holds. The tuning coefficients are the fit
# described in model/tobrin_osc.sv.
TYPICAL = {
    "osc_a_low": 4.30103e-20,
    "osc_b_low": 3.57842e-22,
    "osc_d_low": -2.48749e-21,
    "osc_e_low": 2.68381e-21,
    "osc_a_high": 3.92355e-20,
    "osc_b_high": 3.26436e-22,
    "osc_d_high": -2.26918e-21,
    "osc_e_high": 2.44826e-21,
    "vcm": 0.75,
    "vdd": 1.8,
    "det_gain": 3.42e4,
    "filter_r": 16.3e3,
    "filter_c1": 24.0e-12,
    "filter_c2": 1.62e-12,
    "hold_tau": 110e-9,
    "fll_i": 99e-6,  # fll_pump at its own ratio of 5, fll bench at typical
    "fll_narrow": 0.39e-9,
    "fll_wide": 0.99e-9,
    "win_low": -0.137,
    "win_high": 0.135,
    "div_free": 0.0,
    "osc_dead": 0,
}

# Plusargs that the testbenches read with %d
INTEGERS = {"osc_dead", "mode", "bank", "gain", "cycles", "check"}

STEP_CYCLES = 400  # step_tb default
FIXED_FIGURES = {
    "lock": ("lock_us", "relock_us", "lock_mode", "lock_bank"),
    "range": ("rate0_bands", "rate1_bands", "lowest_ghz", "highest_ghz", "kvco_29_mhz_per_v"),
    "sequence": ("osc_start_us", "count_hold", "count_helper", "helper_up_pulses",
                 "helper_dn_pulses", "count_locked", "pulses_locked", "freq_end_ghz",
                 "te_end_ps", "vctrl_end_v", "low_end", "high_end"),
    "checks": ("freq_before_ghz", "freq_low_ghz", "mode_after", "running_after",
               "freq_after_ghz"),
}

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(ERROR|FATAL|Error|Fatal)\b|Invalid .* value passed|Unable to open")


class ModelRunError(RuntimeError):
    """A testbench that did not compile, did not finish cleanly or left out a figure."""

    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def plusarg(name, value):
    """One +name=value argument, refusing anything that is not a finite number."""
    if not NAME.match(str(name)):
        raise ValueError(f"plusarg name {name!r} is not an identifier")
    if isinstance(value, str):
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"plusarg {name} = {value!r} is not a number") from None
    elif isinstance(value, (int, float)):
        number = float(value)
    else:
        raise ValueError(f"plusarg {name} = {value!r} is not a number")
    if not math.isfinite(number):
        raise ValueError(f"plusarg {name} = {value!r} is not finite")
    if name in INTEGERS or isinstance(value, int):
        if number != int(number):
            raise ValueError(f"plusarg {name} = {value!r} must be a whole number")
        return f"+{name}={int(number)}"
    return f"+{name}={number!r}"


def sources(root=ROOT):
    files = sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
    if not files:
        raise ModelRunError(f"no SystemVerilog sources under {root}")
    return files


def expected_figures(testbench, arguments):
    if testbench == "step":
        cycles = int(arguments.get("cycles", STEP_CYCLES))
        return [f"error_ps_{cycle}" for cycle in range(cycles)]
    return list(FIXED_FIGURES.get(testbench, ()))


def figures(text, required=()):
    """The name = number lines of a run, checked for every required name, a garbled value, a name
    printed twice and NaN."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelRunError(f"garbled figure line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise ModelRunError(f"figure {name} is {value}")
        if name in found:
            raise ModelRunError(f"figure {name} printed twice")
        found[name] = number
    missing = [name for name in required if name not in found]
    if missing:
        raise ModelRunError(f"{len(missing)} figures missing, first {missing[0]}")
    if not found:
        raise ModelRunError("the run printed no figure")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelRunError(f"{name} is not on the path")
    return path


def run(testbench, params, workdir, extra=None):
    """Compile model/<testbench>_tb.sv with rtl/*.sv and model/*.sv, run it and return its figures.

    params and extra are plusargs (extra holds the testbench's own, such as step_s or cycles).
    Everything is written in workdir.
    """
    if not NAME.match(str(testbench)):
        raise ValueError(f"testbench name {testbench!r} is not an identifier")
    bench_file = ROOT / "model" / f"{testbench}_tb.sv"
    if not bench_file.is_file():
        raise ModelRunError(f"no testbench {bench_file.name} in {ROOT / 'model'}")
    arguments = dict(params)
    arguments.update(extra or {})
    plusargs = [plusarg(name, value) for name, value in arguments.items()]

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = build(f"{testbench}_tb", sources(), workdir)
    output = simulate(image, plusargs, workdir, f"{testbench}_tb.log")
    try:
        return figures(output, expected_figures(testbench, arguments))
    except ModelRunError as error:
        raise ModelRunError(str(error), output) from None


def build(top, files, workdir):
    """Compile files with top as the root module into workdir/top.vvp."""
    image = Path(workdir) / f"{top}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelRunError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, plusargs, workdir, log_name):
    """Output of vvp on a compiled image. A failed exit or an error or fatal line raises."""
    result = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                            cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(workdir) / log_name).write_text(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise ModelRunError(f"{Path(image).stem} failed: {failures[0]}", output)
    if result.returncode != 0:
        raise ModelRunError(f"{Path(image).stem} exited with {result.returncode}, see {log_name}", output)
    return output


def decay_cycle(values, step_ps, fraction=1 / 3):
    """First reference cycle whose |error| lies below fraction of the step, from error_ps_K figures."""
    cycle = 0
    while f"error_ps_{cycle}" in values:
        if abs(values[f"error_ps_{cycle}"]) < fraction * abs(step_ps):
            return cycle
        cycle += 1
    raise ModelRunError(f"error never falls below {fraction:.3g} of {step_ps} ps in {cycle} cycles")
