"""ngspice batch runs"""

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Lines of ngspice output that void a run even when it exits with 0
FATAL_MARKERS = ("error", "singular matrix", "timestep too small", "no convergence", "doanalyses:")


@dataclass
class Job:
    """One ngspice deck, run in a folder of its own."""

    name: str
    deck: str
    outputs: list = field(default_factory=list)


class SimulationError(RuntimeError):
    pass


def workers():
    """Return the number of parallel ngspice runs, one for each core."""
    return max(1, len(os.sched_getaffinity(0)))


def _fatal_line(text):
    for line in text.splitlines():
        low = line.lower()
        if any(marker in low for marker in FATAL_MARKERS) and "warning" not in low:
            return line.strip()
    return None


def run_one(job, folder):
    """Run one job in its folder and return the folder; raise SimulationError on any failure."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    if "set num_threads=1" not in job.deck:
        raise SimulationError(f"{job.name}: the deck must set num_threads=1")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / f"{job.name}.sp"
    deck.write_text(job.deck)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    # Name the first complaint, because the failed write that follows a failed analysis ends stderr.
    fatal = _fatal_line(run.stdout + "\n" + run.stderr)
    if run.returncode != 0:
        detail = fatal or run.stderr.strip()[-300:]
        raise SimulationError(f"{job.name}: ngspice exited with {run.returncode}: {detail}")
    if fatal:
        raise SimulationError(f"{job.name}: {fatal}")
    for name in job.outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{job.name}: ngspice wrote no {name}")
    return folder


def run_jobs(jobs, root, label="ngspice", count=None):
    """Run jobs over the cores, one folder each under root, printing progress; return {name: folder}."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names must be unique")
    count = count or workers()
    root = Path(root)
    folders = {}
    start = time.monotonic()
    print(f"{label}: {len(jobs)} runs on {count} workers", flush=True)
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(run_one, job, root / job.name): job for job in jobs}
        failures = []
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                folders[job.name] = future.result()
                state = "done"
            except SimulationError as error:
                failures.append(str(error))
                state = "FAILED"
            print(f"{label}: [{done}/{len(jobs)}] {job.name} {state} ({time.monotonic() - start:.0f} s)", flush=True)
    if failures:
        raise SimulationError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return folders


# Start of each plot of a raw file, and of its data
START = b"Title:"
BINARY = b"Binary:\n"


@dataclass
class Plot:
    """One plot of a raw file: its variables' names and types in lower case, and its values, one
    row for each point."""

    names: list
    kinds: list
    values: np.ndarray


def _raw_header(text, path):
    """Return (fields, names, kinds) of a plot's header, refusing a line that is neither a field nor a
    variable."""
    fields, names, kinds = {}, [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise SimulationError(f"raw file {path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            kinds.append(parts[2].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise SimulationError(f"raw file {path}: garbled header line {line!r}")
        fields[key.strip().lower()] = value.strip()
    return fields, names, kinds


def read_plot(path):
    """Return the last plot of an ngspice binary raw file, refusing a file that is missing, cut short,
    over-long or garbled. A file holds one plot for each write to it, one after another."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file missing: {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"raw file {path} unreadable: {error.strerror}") from error

    plots = []
    position = 0
    while position < len(data):
        # take the header up to its Binary line
        if not data.startswith(START, position):
            what = "does not begin with a plot" if not plots else f"holds {len(data) - position} bytes past its data"
            raise SimulationError(f"raw file {path} {what}")
        marker = data.find(BINARY, position)
        if marker < 0:
            raise SimulationError(f"raw file {path}: plot {len(plots) + 1} has no binary data; "
                                  "the deck must set filetype=binary")
        fields, names, kinds = _raw_header(data[position:marker].decode("utf-8", errors="replace"), path)

        # check the counts
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"raw file {path}: header lacks the variable or point count") from error
        if count < 1 or points < 0:
            raise SimulationError(f"raw file {path}: header counts {count} variables and {points} points")
        if len(names) != count:
            raise SimulationError(f"raw file {path}: header lists {len(names)} of {count} variables")

        # take the data
        complex_data = "complex" in fields.get("flags", "").lower()
        start = marker + len(BINARY)
        end = start + count * points * (16 if complex_data else 8)
        if end > len(data):
            raise SimulationError(f"raw file {path} cut short: {len(data) - start} of {end - start} bytes of data")
        values = np.frombuffer(data[start:end], dtype="<c16" if complex_data else "<f8").reshape(points, count)
        plots.append(Plot(names, kinds, values.copy()))
        position = end

    if not plots:
        raise SimulationError(f"raw file {path} holds no plot")
    return plots[-1]


def read_raw(path):
    """Read the last plot of an ngspice binary raw file into {lower-case trace name: array}."""
    plot = read_plot(path)
    return dict(zip(plot.names, plot.values.T.copy()))


def printed_values(text, names):
    """Return the values that ngspice printed as 'name = value', refusing a missing or garbled one."""
    values = {}
    for name in names:
        found = None
        for line in text.splitlines():
            left, sep, right = line.partition("=")
            if sep and left.strip().lower() == name.lower():
                found = right.strip().split()[0] if right.strip() else ""
        if found is None:
            raise SimulationError(f"no value of {name} in the ngspice output")
        try:
            values[name] = float(found)
        except ValueError as error:
            raise SimulationError(f"value of {name} is not a number: {found!r}") from error
    return values
