#!/usr/bin/env python3
"""Draw the datasheet's INL and noise plots from a finished sign-off run.

Reads the linearity bench's points.txt at each corner and the noise rows of
values.csv under the run's spec folder (build/signoff/pha/spec after
`signoff run signoff/pha.toml`), and writes doc/inl.png and doc/noise.png.
Run through `make datasheet-plots`.
"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from linearity import HG_RANGE, LG_RANGE, PointsError, fit_line, load_points  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def residuals(points, column, span):
    low, high = span
    chosen = sorted(m for m in points if low <= m <= high)
    base = points[0.0][column]
    ys = [points[m][column] - base for m in chosen]
    offset, slope = fit_line(chosen, ys)
    return chosen, [100.0 * (y - offset - slope * m) / (slope * high) for m, y in zip(chosen, ys)]


def plot_inl(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3))
    for corner in CORNERS:
        points = load_points(spec / "linearity" / corner / "points.txt")
        for axis, column, span in ((axes[0], 0, HG_RANGE), (axes[1], 1, LG_RANGE)):
            mips, errors = residuals(points, column, span)
            axis.semilogx(mips, errors, marker="o", markersize=3, label=corner)
    axes[0].set_title("high gain, 0.1 to 10 MIP")
    axes[1].set_title("low gain, 10 to 1000 MIP")
    for axis in axes:
        axis.set_xlabel("charge (MIP)")
        axis.set_ylabel("INL (% FS)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    fig.suptitle("INL at the held outputs, extracted HG core and LG amplifier, linearity bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_noise(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    noise = {}
    with open(spec / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] == "noise_hg":
                noise[row["where"]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in noise]
    if missing:
        raise PointsError(f"no noise_hg figure at {', '.join(missing)}")
    fig, axis = plt.subplots(figsize=(4, 3))
    axis.bar(CORNERS, [noise[corner] for corner in CORNERS])
    axis.axhline(6.4, color="red", label="limit 6.4 fC")
    axis.axhline(4.0, color="gray", linestyle="--", label="stretch 4.0 fC")
    axis.set_ylabel("fC rms")
    axis.set_title(".noise estimate referred to the held value, extracted HG core", fontsize=8)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="spec folder of a finished sign-off run")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)
    try:
        plot_inl(args.spec, args.out / "inl.png")
        plot_noise(args.spec, args.out / "noise.png")
    except (PointsError, OSError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
