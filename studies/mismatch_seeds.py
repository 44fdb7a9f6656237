"""Mismatch at two other seeds

Reruns the mismatch decks of gravel lut build at the build's pair count with two other seeds,
and prints each fitted coefficient beside the figure of build/lut/.
Run from the repository root after make lut:

    .venv/bin/python studies/mismatch_seeds.py
"""

import sys
from pathlib import Path

from gravel.lut import mismatch
from gravel.spice import Job, run_jobs

SAMPLES = mismatch.SAMPLES
SEEDS = (2201, 2202)
WORKERS = 2
RUNS = Path("build/studies/mismatch_seeds")


def main():
    built = mismatch.load_mismatch()["devices"]
    for device, record in built.items():
        if record["samples"] != SAMPLES:
            print(f"build/lut holds {record['samples']} pairs of {device}, not {SAMPLES}: run make lut",
                  file=sys.stderr)
            return 1

    # run every device at both seeds
    jobs = [Job(f"{device}_{seed}", mismatch.deck(device, SAMPLES, seed), [mismatch.RAW])
            for device in mismatch.DEVICES for seed in SEEDS]
    folders = run_jobs(jobs, RUNS, label="mismatch seeds", count=WORKERS)

    # print the coefficients beside the table's
    print(f"{SAMPLES} pairs at every seed")
    print(f"{'device':22s} {'coefficient':12s} {'build seed':>10s} " + " ".join(f"{'seed ' + str(s):>10s}" for s in SEEDS))
    for device in mismatch.DEVICES:
        records = [mismatch.summarize(device, mismatch.measure(device, folders[f"{device}_{seed}"], SAMPLES),
                                      SAMPLES, seed) for seed in SEEDS]
        for _, _, name, unit in mismatch.QUANTITIES[device]:
            values = " ".join(f"{r['coefficients'][name]['value']:10.3f}" for r in records)
            print(f"{device:22s} {name:12s} {built[device]['coefficients'][name]['value']:10.3f} {values}  {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
