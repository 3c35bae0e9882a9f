#!/usr/bin/env python3
"""INL of both channels from the held outputs that the linearity bench wrote.

Each channel's baseline (zero charge) is subtracted, a straight line is
fitted by least squares over the channel's range, and the largest residual
is given as a share of the fitted swing at the top of the range. Each
low-gain reading is also scaled as the microcontroller scales it, by the
corner's 1 MIP high-gain gain and the typical range ratio, and its error
against the charge is given.
"""

import argparse
import os
import sys
from pathlib import Path

from readings import RATIO_FILE, ReadingError, load_ratio

HG_RANGE = (0.1, 10.0)
LG_RANGE = (10.0, 1000.0)
# charges that the comparator sends to the low-gain range
LG_READ_FROM = 12.0
MIN_POINTS = 8
COLUMNS = ["mip", "v_hg", "v_lg"]


class PointsError(Exception):
    pass


def load_points(path):
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"no points file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise PointsError(f"{path}: header is not {' '.join(COLUMNS)}")
    points = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise PointsError(f"{path}:{number}: expected {len(COLUMNS)} fields, got '{line}'")
        try:
            mip, v_hg, v_lg = (float(field) for field in fields)
        except ValueError:
            raise PointsError(f"{path}:{number}: not a number in '{line}'") from None
        if v_hg < -1 or v_lg < -1:
            raise PointsError(f"{path}:{number}: a held output was not measured")
        if mip in points:
            raise PointsError(f"{path}:{number}: charge {mip} twice")
        points[mip] = (v_hg, v_lg)
    if 0.0 not in points:
        raise PointsError(f"{path}: no zero-charge baseline")
    return points


def fit_line(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


def inl_pct_fs(points, column, span):
    low, high = span
    chosen = sorted(m for m in points if low <= m <= high)
    if len(chosen) < MIN_POINTS:
        raise PointsError(f"{len(chosen)} charges from {low} to {high} MIP, need {MIN_POINTS}")
    base = points[0.0][column]
    ys = [points[m][column] - base for m in chosen]
    offset, slope = fit_line(chosen, ys)
    if slope <= 0:
        raise PointsError(f"channel {column} has a gain of {slope:.4g} V/MIP, not positive")
    worst = max(abs(y - (offset + slope * m)) for m, y in zip(chosen, ys))
    return 100.0 * worst / (slope * high)


def gain_mv_per_mip(points, column, mip):
    if mip not in points:
        raise PointsError(f"no point at {mip} MIP")
    return 1000.0 * (points[mip][column] - points[0.0][column]) / mip


def lg_reading_errors(points, ratio):
    """Error in % of each low-gain reading scaled by the 1 MIP high-gain gain."""
    hg_gain = points[1.0][0] - points[0.0][0] if 1.0 in points else None
    if hg_gain is None or hg_gain <= 0:
        raise PointsError("no positive high-gain gain at 1 MIP")
    errors = {}
    for mip in sorted(m for m in points if m >= LG_READ_FROM):
        reading = (points[mip][1] - points[0.0][1]) * ratio / hg_gain
        errors[mip] = 100.0 * (reading - mip) / mip
    if len(errors) < 3:
        raise PointsError(f"{len(errors)} low-gain readings, need 3")
    return errors


def figures(points, ratio):
    result = {
        "inl_hg_pct_fs": inl_pct_fs(points, 0, HG_RANGE),
        "inl_lg_pct_fs": inl_pct_fs(points, 1, LG_RANGE),
        "lg_gain_12_mv_per_mip": gain_mv_per_mip(points, 1, 12.0),
        "lg_gain_30_mv_per_mip": gain_mv_per_mip(points, 1, 30.0),
        "hg_gain_1_mv_per_mip": gain_mv_per_mip(points, 0, 1.0),
    }
    result["lg_gain_step_pct"] = 100.0 * (result["lg_gain_30_mv_per_mip"]
                                          / result["lg_gain_12_mv_per_mip"] - 1.0)
    errors = lg_reading_errors(points, ratio)
    for mip, error in errors.items():
        result[f"lg_error_{mip:g}_pct"] = error
    result["lg_ratio_error_pct"] = max(abs(error) for error in errors.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ratio", default=str(RATIO_FILE))
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise PointsError("no run folder: give --dir or set SIGNOFF_DIR")
        result = figures(load_points(Path(args.dir) / "points.txt"), load_ratio(args.ratio))
    except (PointsError, ReadingError, OSError, ValueError, KeyError, ZeroDivisionError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
