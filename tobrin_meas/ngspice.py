"""Running ngspice decks from the command benches."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from . import waves

SIGNOFF_NAMES = ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")
FAILURE_MARKS = ("Error", "Timestep too small", "aborted", "doAnalyses:")


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def prepare(directory):
    """Give a run folder the .spiceinit of signoff's own decks, so command benches solve alike."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    return directory


def log(bench, message):
    print(f"{bench} bench: {message}", file=sys.stderr, flush=True)


def environment(bench):
    """The SIGNOFF_* settings of a command bench, as strings keyed without the prefix."""
    values = {name: os.environ.get("SIGNOFF_" + name) for name in SIGNOFF_NAMES}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise SystemExit(f"{bench} bench: missing SIGNOFF_" + ", SIGNOFF_".join(missing))
    return values


def start(path, bench):
    path = Path(path)
    log(bench, f"running {path.name}")
    return subprocess.Popen(["ngspice", "-b", path.name, "-o", path.stem + ".log"],
                            cwd=path.parent, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def finish(path, process, bench, tables=None):
    """Wait for a run and read its table, failing on a bad exit, a missing table or an error line.

    A deck that writes several tables names them in tables, and they come back as a list.
    """
    path = Path(path)
    status = process.wait()
    files = [path.with_suffix(".txt")] if tables is None else [path.parent / name for name in tables]
    if status != 0 or not all(data.is_file() for data in files):
        raise SystemExit(f"{bench} bench: ngspice failed on {path.name}, see {path.stem}.log")
    log_file = path.with_suffix(".log")
    text = log_file.read_text(errors="replace") if log_file.is_file() else ""
    lines = text.splitlines()
    errors = [lines[index] for index in failures(lines) if not gmin_trial_overflow(lines, index)]
    if errors:
        raise SystemExit(f"{bench} bench: {path.name} stopped: {errors[0].strip()}")
    read = [waves.read_table(data) for data in files]
    return read[0] if tables is None else read


def failures(lines):
    """Indices of the log lines that mark a failed or stopped run."""
    return [index for index, line in enumerate(lines) if line.lstrip().startswith(FAILURE_MARKS[0])
            or any(mark in line for mark in FAILURE_MARKS[1:])]


def gmin_trial_overflow(lines, index):
    """Whether a log line is a cosh overflow of the kit's varactor on a trial inside a gmin stepping
    that then completed. Such a trial leaves no trace in the operating point, so the run stands."""
    if "out of range for cosh" not in lines[index]:
        return False
    markers = [number for number, line in enumerate(lines) if "gmin stepping" in line or "No. of Data Rows" in line]
    before = [lines[number] for number in markers if number < index]
    after = [lines[number] for number in markers if number > index]
    return (bool(before) and bool(after) and "Starting" in before[-1] and "gmin stepping" in before[-1]
            and after[0].strip().endswith("gmin stepping completed"))


def gmin_overflows_only(text):
    """Whether a log that ended normally has errors, and every one is such a gmin-stepping trial."""
    lines = text.splitlines()
    errors = failures(lines)
    return bool(errors) and "ngspice-45 done" in text and all(gmin_trial_overflow(lines, index) for index in errors)


def children_cpu():
    """User CPU seconds of every finished child process, the simulations of a bench."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run_all(paths, bench, workers=1):
    """Run decks with at most `workers` ngspice processes at once; tables in the order given."""
    tables = [None] * len(paths)
    running = []
    for index, path in enumerate(paths):
        if len(running) == workers:
            done, done_path, process = running.pop(0)
            tables[done] = finish(done_path, process, bench)
        running.append((index, path, start(path, bench)))
    for done, done_path, process in running:
        tables[done] = finish(done_path, process, bench)
    return tables

