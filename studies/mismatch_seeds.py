"""Mismatch at a second seed count

Reruns the mismatch decks of gravel lut build with 200 pairs at two other seeds,
and prints each sigma and fitted coefficient beside the 40-pair figures of build/lut/.
Run from the repository root after make lut:

    .venv/bin/python studies/mismatch_seeds.py
"""

import sys
from pathlib import Path

from gravel.lut import mismatch
from gravel.spice import Job, run_jobs

SAMPLES = 200
SEEDS = (2201, 2202)
RUNS = Path("build/studies/mismatch_seeds")


def main():
    built = mismatch.load_mismatch()["devices"]

    # run every device at both seeds
    jobs = [Job(f"{device}_{seed}", mismatch.deck(device, SAMPLES, seed), [mismatch.RAW])
            for device in mismatch.DEVICES for seed in SEEDS]
    folders = run_jobs(jobs, RUNS, label="mismatch seeds")

    # print the coefficients beside the table's
    print(f"{'device':22s} {'coefficient':12s} {'40 pairs':>9s} " + " ".join(f"{'seed ' + str(s):>10s}" for s in SEEDS))
    for device in mismatch.DEVICES:
        records = [mismatch.summarize(device, mismatch.measure(device, folders[f"{device}_{seed}"], SAMPLES),
                                      SAMPLES, seed) for seed in SEEDS]
        for _, _, name, unit in mismatch.QUANTITIES[device]:
            values = " ".join(f"{r['coefficients'][name]['value']:10.3f}" for r in records)
            print(f"{device:22s} {name:12s} {built[device]['coefficients'][name]['value']:9.3f} {values}  {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
