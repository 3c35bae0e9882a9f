#!/usr/bin/env python3
"""Turn the adc readings of an acquisition bench into its figures.

chain: error_ratio, range_errors, each pulse's reading in MIP and the mean
vgh excursion at 50 and 900 MIP. range_ratio: the high-gain over low-gain
gain at one corner, optionally written to a JSON file. recovery and
recovery_sweep: the error of the 1 MIP reading that follows 1000 MIP; the
recovery deck writes its high-gain baseline, read in track mode, to track.txt,
and the valid rises after each trig that must be ignored to ignored.txt.
"""

import argparse
import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).parent
RATIO_FILE = HERE / "range_ratio.json"
COLUMNS = ["index", "t_valid", "v_adc", "v_range", "vgh_excursion_mv", "vdd_dig"]


class ReadingError(Exception):
    pass


def load_readings(path, count):
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"no readings file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise ReadingError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ReadingError(f"{path}:{number}: expected {len(COLUMNS)} fields, got '{line}'")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReadingError(f"{path}:{number}: not a number in '{line}'") from None
        row = dict(zip(COLUMNS, values))
        index = int(row["index"])
        if index in rows:
            raise ReadingError(f"{path}:{number}: acquisition {index} twice")
        rows[index] = row
    if sorted(rows) != list(range(1, count + 1)):
        raise ReadingError(f"{path}: acquisitions {sorted(rows)}, expected 1 to {count}")
    for index, row in rows.items():
        if row["t_valid"] <= 0:
            raise ReadingError(f"acquisition {index}: valid never rose")
        if row["v_adc"] < -1 or row["v_range"] < -1:
            raise ReadingError(f"acquisition {index}: no adc reading")
    return [rows[i] for i in range(1, count + 1)]


def combine(schedule, readings):
    """Attach each reading to its scheduled acquisition."""
    acquisitions = []
    for plan, reading in zip(schedule, readings):
        entry = dict(plan)
        entry["v_adc"] = reading["v_adc"]
        entry["range"] = 1 if reading["v_range"] > 0.5 * reading["vdd_dig"] else 0
        entry["vgh_excursion_mv"] = reading["vgh_excursion_mv"]
        acquisitions.append(entry)
    return acquisitions


def named(acquisitions, name):
    found = [a for a in acquisitions if a["name"] == name]
    if len(found) != 1:
        raise ReadingError(f"the schedule has {len(found)} acquisitions named {name}")
    return found[0]


def hg_gain(acquisitions, base=None):
    """High-gain gain in V per MIP from cal_1, against the base_hg reading
    unless another baseline is given."""
    if base is None:
        base = named(acquisitions, "base_hg")["v_adc"]
    cal = named(acquisitions, "cal_1")
    gain = (cal["v_adc"] - base) / cal["mip"]
    if gain <= 0:
        raise ReadingError(f"high-gain gain {gain:.4g} V/MIP is not positive")
    return gain


def read_mip(acquisition, baselines, gain, ratio):
    """The charge that a microcontroller would compute from one reading."""
    if acquisition["range"]:
        return (acquisition["v_adc"] - baselines[1]) * ratio / gain
    return (acquisition["v_adc"] - baselines[0]) / gain


def chain_figures(acquisitions, ratio):
    gain = hg_gain(acquisitions)
    baselines = (named(acquisitions, "base_hg")["v_adc"], named(acquisitions, "base_lg")["v_adc"])
    figures = {"gain_hg_mv_per_mip": 1000 * gain}
    worst = None
    errors = 0
    for acquisition in acquisitions:
        if not acquisition["name"].startswith("p"):
            continue
        mip = acquisition["mip"]
        value = read_mip(acquisition, baselines, gain, ratio)
        allowed = max(0.03 * mip, 0.1)
        share = abs(value - mip) / allowed
        worst = share if worst is None else max(worst, share)
        errors += acquisition["range"] != acquisition["expected_range"]
        figures[f"read_{acquisition['name']}_mip"] = value
        if mip in (50.0, 900.0):
            figures[f"vgh_mean_{int(mip)}_mv"] = abs(acquisition["vgh_excursion_mv"])
    if worst is None:
        raise ReadingError("the schedule scores no pulse")
    figures["error_ratio"] = worst
    figures["range_errors"] = errors
    return figures


def ratio_figures(acquisitions, committed):
    gain = hg_gain(acquisitions)
    lg = named(acquisitions, "lg_100")
    base = named(acquisitions, "base_lg")["v_adc"]
    gain_lg = (lg["v_adc"] - base) / lg["mip"]
    if gain_lg <= 0:
        raise ReadingError(f"low-gain gain {gain_lg:.4g} V/MIP is not positive")
    ratio = gain / gain_lg
    # against the committed typical ratio: at tt this shows a stale constant,
    # at the other corners how far the ratio moves
    return {"gain_hg_mv_per_mip": 1000 * gain, "gain_lg_mv_per_mip": 1000 * gain_lg,
            "range_ratio": ratio, "range_ratio_change_pct": 100 * abs(ratio / committed - 1)}


def recovery_figures(acquisitions, track=None):
    """Error of the 1 MIP reading after 1000 MIP, with the chain's scaling.

    The high-gain baseline is the base_hg acquisition where the schedule has
    one, and otherwise `track`, the level of aout in track mode read by the
    deck before the calibration charge.
    """
    if any(a["name"] == "base_hg" for a in acquisitions):
        base = named(acquisitions, "base_hg")["v_adc"]
    elif track is None:
        raise ReadingError("no base_hg acquisition and no track-mode baseline")
    else:
        base = track
    gain = hg_gain(acquisitions, base)
    late = named(acquisitions, "p1")
    if late["range"]:
        raise ReadingError("the 1 MIP reading after 1000 MIP is in low gain")
    value = (late["v_adc"] - base) / gain
    return {"gain_hg_mv_per_mip": 1000 * gain, "read_p1_mip": value,
            "recovery_error_mip": abs(value - late["mip"])}


def load_track(path):
    """The deck's track-mode baseline, 'aout_track_v = VALUE'."""
    text = Path(path).read_text().split("=")
    if len(text) != 2 or text[0].strip() != "aout_track_v":
        raise ReadingError(f"{path}: not one 'aout_track_v = VALUE' line")
    value = float(text[1])
    if not 0.5 < value < 3.0:
        raise ReadingError(f"{path}: track-mode baseline {value} V is implausible")
    return value


def ignored_figures(path, schedule):
    """Valid rises after each ignored trig, and their sum as early_valid_rises.

    The deck writes one 'index valid_rises' line for each ignored acquisition,
    numbered as in the whole schedule, and -1 where it could not read valid.
    """
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["index", "valid_rises"]:
        raise ReadingError(f"{path}: header is not 'index valid_rises'")
    rises = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            index, count = (int(field) for field in fields)
        except ValueError:
            raise ReadingError(f"{path}:{number}: not two integers in '{line}'") from None
        if index in rises:
            raise ReadingError(f"{path}:{number}: acquisition {index} twice")
        if count < 0:
            raise ReadingError(f"{path}:{number}: valid was not read after acquisition {index}")
        rises[index] = count
    wanted = {index: plan["name"] for index, plan in enumerate(schedule, 1) if plan.get("ignored")}
    if not wanted:
        raise ReadingError("the schedule has no ignored trig")
    if sorted(rises) != sorted(wanted):
        raise ReadingError(f"{path}: acquisitions {sorted(rises)}, expected the ignored {sorted(wanted)}")
    figures = {f"valid_rises_{wanted[index]}": rises[index] for index in sorted(wanted)}
    figures["early_valid_rises"] = sum(rises.values())
    return figures


def load_ratio(path):
    data = json.loads(Path(path).read_text())
    ratio = float(data["range_ratio"])
    if not 10 < ratio < 1000:
        raise ReadingError(f"{path}: range ratio {ratio} is implausible")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["chain", "range_ratio", "recovery", "recovery_sweep"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ratio", default=str(RATIO_FILE))
    parser.add_argument("--write", help="range_ratio: write the figure to this JSON file")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise ReadingError("no run folder: give --dir or set SIGNOFF_DIR")
        whole = json.loads((HERE / f"{args.bench}_schedule.json").read_text())["acquisitions"]
        # an ignored trig has no reading of its own
        schedule = [plan for plan in whole if not plan.get("ignored")]
        readings = load_readings(Path(args.dir) / "readings.txt", len(schedule))
        acquisitions = combine(schedule, readings)
        if args.bench == "chain":
            figures = chain_figures(acquisitions, load_ratio(args.ratio))
        elif args.bench == "recovery":
            figures = recovery_figures(acquisitions, load_track(Path(args.dir) / "track.txt"))
            figures.update(ignored_figures(Path(args.dir) / "ignored.txt", whole))
        elif args.bench == "recovery_sweep":
            figures = recovery_figures(acquisitions)
        else:
            figures = ratio_figures(acquisitions, load_ratio(args.ratio))
    except (ReadingError, OSError, KeyError, ValueError) as error:
        print(f"readings: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.write:
        record = {"range_ratio": figures["range_ratio"],
                  "gain_hg_mv_per_mip": figures["gain_hg_mv_per_mip"],
                  "gain_lg_mv_per_mip": figures["gain_lg_mv_per_mip"],
                  "generated_by": "benches/readings.py range_ratio through make range-ratio, at tt"}
        Path(args.write).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
