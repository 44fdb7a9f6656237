"""Table build"""

import importlib
import json
import time

from ..spice import run_jobs, workers

# Sweep parts in build order, each a module with jobs() and collect()
PARTS = ("mos", "npn", "res", "mismatch")


def build(config, count=None, only=None):
    """Run every sweep of the table build over the cores, then write build/lut/."""
    start = time.monotonic()
    config.out.mkdir(parents=True, exist_ok=True)
    # Remove the old manifest first, so that a failed build never looks complete to make.
    manifest_path = config.out / "manifest.json"
    manifest_path.unlink(missing_ok=True)
    if only is not None and (not only or set(only) - set(PARTS)):
        raise ValueError(f"parts to build must be among {', '.join(PARTS)}, got {', '.join(sorted(only)) or 'none'}")
    chosen = [(name, importlib.import_module(f".{name}", __package__)) for name in PARTS
              if only is None or name in only]

    # collect every part's runs so that they share the workers
    jobs = []
    for name, part in chosen:
        part_jobs = part.jobs(config)
        print(f"lut build: {name}, {len(part_jobs)} runs", flush=True)
        jobs.extend(part_jobs)
    folders = run_jobs(jobs, config.runs, label="lut build", count=count or workers())

    # turn the raw results into tables
    written = []
    for name, part in chosen:
        files = part.collect(config, folders)
        print(f"lut build: {name}, wrote {len(files)} files", flush=True)
        written.extend(files)

    seconds = time.monotonic() - start
    manifest = {
        "devices": list(config.devices), "corners": list(config.corners), "temps": list(config.temps),
        "kit": config.kit, "parts": [name for name, _ in chosen], "runs": len(jobs),
        "workers": count or workers(), "seconds": round(seconds, 1),
        "files": sorted(str(path.relative_to(config.out)) for path in written),
    }
    manifest_path.write_text(json.dumps(manifest, indent=2) + "\n")
    print(f"lut build: {len(jobs)} runs, {len(written)} files in {seconds:.0f} s", flush=True)
    return written
