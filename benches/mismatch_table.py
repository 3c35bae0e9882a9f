#!/usr/bin/env python3
"""Mismatch breakdown: the spread of each block's gain over the samples.

Reads the run.log of every sample folder that `signoff sim ... mismatch
--samples N` left, and prints each figure's mean and its sigma in % of the
mean, as a table for the design review.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = [
    ("hg_core_v_per_mip", "pha_hgcore, high-gain charge gain at 1 MIP"),
    ("hg_gain_ratio", "pha_gain"),
    ("hg_th_ratio", "pha_th, high gain"),
    ("hg_total_v_per_mip", "high-gain channel at 1 MIP"),
    ("lg_csa_v_per_mip", "split and pha_csa_lg at 100 MIP"),
    ("lg_th_ratio", "pha_th, low gain"),
    ("lg_total_v_per_mip", "low-gain channel at 100 MIP"),
    ("ratio", "range ratio"),
]
LINE = re.compile(r"^(\w+) = (\S+)$")


class SampleError(Exception):
    pass


def read_sample(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in dict(FIGURES):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SampleError(f"{path}: not a number in '{line.strip()}'") from None
    missing = [name for name, _ in FIGURES if name not in found]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    return found


def breakdown(samples):
    if len(samples) < 3:
        raise SampleError(f"{len(samples)} samples, need 3")
    rows = []
    for name, label in FIGURES:
        values = [sample[name] for sample in samples]
        mean = statistics.fmean(values)
        if mean <= 0:
            raise SampleError(f"{name}: mean {mean:.4g} is not positive")
        rows.append((label, name, mean, 100.0 * statistics.stdev(values) / mean))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the bench's folder, holding CORNER_sample_N run folders")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        logs = sorted(Path(args.folder).glob(f"{args.corner}_sample_*/run.log"))
        rows = breakdown([read_sample(log) for log in logs])
    except (SampleError, OSError) as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 1
    print(f"{len(logs)} samples at {args.corner}")
    print(f"{'block':44s} {'figure':20s} {'mean':>10s} {'sigma %':>8s}")
    for label, name, mean, sigma in rows:
        print(f"{label:44s} {name:20s} {mean:10.5g} {sigma:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
