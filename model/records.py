"""Long records of the real-number model at typical: transfer, range threshold, pulse rate.

The model runs with the product's recovery count and reads every pulse as the
microcontroller does: two baselines and a 1 MIP calibration in manual mode,
then each reading scaled by the HG gain and, in low gain, by the range ratio.
"""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))
import bench  # noqa: E402
from stimulus import RECOVERY  # noqa: E402  the product's count, read from the RTL

ROOT = bench.ROOT
SPACING_NS = 80000.0          # past the product's recovery count after trig falls
TRANSFER_MIP = [0.1, 0.2, 0.5, 1, 2, 5, 7, 8, 9, 10, 12, 20, 50, 100, 200, 500, 700, 900, 1000]
THRESHOLD_MIP = [6.0, 6.5, 7.0, 7.5, 7.75, 8.0, 8.25, 8.5, 9.0, 9.5, 10.0]
RATE_FIRST_MIP = 1000.0
RATE_SECOND_MIP = 1.0

# second charges on both sides of the first trig's fall plus the count
GATE_US = (RECOVERY * bench.CLK_PERIOD_NS + bench.T_TRIG_NS + bench.TRIG_LENGTH_NS - bench.T_CHARGE_NS) / 1000.0
RATE_INTERVALS_US = sorted({6, 8, 10, 15, 20, 40, 60, math.floor(GATE_US), math.ceil(GATE_US), 80, 120})


def allowed_error(q):
    return max(0.03 * q, 0.1)


def load_params(path):
    data = json.loads(Path(path).read_text())
    return data["params"]


def calibrated_run(workdir, name, params, pulses, recovery=RECOVERY):
    """pulses: list of (q, manual, man_range, start_ns); calibration goes first."""
    head = [(0.0, True, 0), (0.0, True, 1), (1.0, True, 0)]
    events = []
    t0 = SPACING_NS
    for q, manual, man_range in head:
        events.append(bench.acquisition(q, manual=manual, man_range=man_range, t0=t0))
        t0 += SPACING_NS
    for q, manual, man_range, start in pulses:
        events.append(bench.acquisition(q, manual=manual, man_range=man_range, t0=t0 + start))
    end = max(e["t_release"] for e in events) + 1000.0
    readings, _ = bench.run_model(workdir, name, params, events, stop_ns=end, recovery=recovery)
    for index in range(3):
        if index not in readings:
            raise bench.BenchError(f"calibration acquisition {index} gave no valid")
    cal = {"base_h": readings[0]["aout"], "base_l": readings[1]["aout"],
           "gain_h": readings[2]["aout"] - readings[0]["aout"]}
    return cal, {index - 3: readings[index] for index in readings if index >= 3}


def reading_mip(cal, ratio, aout, in_low_gain):
    if in_low_gain:
        return (aout - cal["base_l"]) * ratio / cal["gain_h"]
    return (aout - cal["base_h"]) / cal["gain_h"]


def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def transfer(workdir, params, ratio):
    pulses = [(q, False, 0, i * SPACING_NS) for i, q in enumerate(TRANSFER_MIP)]
    cal, readings = calibrated_run(workdir, "transfer", params, pulses)
    rows, worst = [], 0.0
    for i, q in enumerate(TRANSFER_MIP):
        r = readings.get(i)
        if r is None:
            rows.append([q, "none", "", "", "", "no valid"])
            worst = float("inf")
            continue
        value = reading_mip(cal, ratio, r["aout"], r["range"] > 0.5)
        error = value - q
        share = abs(error) / allowed_error(q)
        worst = max(worst, share)
        rows.append([q, "LG" if r["range"] > 0.5 else "HG", f"{r['aout']:.4f}", f"{value:.4g}",
                     f"{100 * error / q:+.2f}", f"{share:.2f}"])
    header = ["charge (MIP)", "range", "aout (V)", "reading (MIP)", "error (%)", "of allowed"]
    return cal, table(header, rows), worst


def threshold(workdir, params, ratio):
    pulses = []
    for i, q in enumerate(THRESHOLD_MIP):
        base = 3 * i * SPACING_NS
        pulses += [(q, False, 0, base), (q, True, 0, base + SPACING_NS), (q, True, 1, base + 2 * SPACING_NS)]
    cal, readings = calibrated_run(workdir, "threshold", params, pulses)
    rows, points = [], []
    for i, q in enumerate(THRESHOLD_MIP):
        auto, high, low = (readings.get(3 * i + k) for k in range(3))
        if auto is None or high is None or low is None:
            raise bench.BenchError(f"no valid at {q} MIP in the threshold sweep")
        hg = reading_mip(cal, ratio, high["aout"], False)
        lg = reading_mip(cal, ratio, low["aout"], True)
        chosen = "LG" if auto["range"] > 0.5 else "HG"
        value = lg if chosen == "LG" else hg
        rows.append([q, f"{high['aout']:.4f}", chosen, f"{hg:.4g}", f"{lg:.4g}",
                     f"{100 * (hg - q) / q:+.2f}", f"{100 * (lg - q) / q:+.2f}", f"{value:.4g}"])
        points.append((q, hg, lg, chosen))
    header = ["charge (MIP)", "held HG (V)", "range", "HG reading", "LG reading",
              "HG error (%)", "LG error (%)", "auto reading"]
    return cal, table(header, rows), points


def rate(workdir, params, ratio):
    rows = []
    for interval in RATE_INTERVALS_US:
        pulses = [(RATE_FIRST_MIP, False, 0, 0.0), (RATE_SECOND_MIP, False, 0, interval * 1000.0)]
        row = [interval]
        for recovery in (RECOVERY, bench.BENCH_RECOVERY):
            cal, readings = calibrated_run(workdir, f"rate_{interval}_{recovery}", params, pulses,
                                           recovery=recovery)
            first, second = readings.get(0), readings.get(1)
            if first is None:
                raise bench.BenchError("the first pulse of the rate run gave no valid")
            if second is None:
                row += ["ignored", ""]
                continue
            value = reading_mip(cal, ratio, second["aout"], second["range"] > 0.5)
            row += [f"{value:.4f}", f"{value - RATE_SECOND_MIP:+.4f}"]
        rows.append(row)
    header = ["interval (us)", f"reading, count {RECOVERY} (MIP)", "error (MIP)",
              f"reading, count {bench.BENCH_RECOVERY} (MIP)", "error (MIP)"]
    return table(header, rows)


def plot_threshold(points, vth_mip, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    q = [p[0] for p in points]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    ax.plot(q, [p[1] for p in points], "o-", label="high gain")
    ax.plot(q, [p[2] for p in points], "s-", label="low gain")
    ax.plot(q, q, "k:", lw=0.8, label="charge")
    switch = [p[0] for p in points if p[3] == "LG"]
    if switch:
        ax.axvline(min(switch), color="grey", lw=0.8, ls="--", label="first low-gain pick")
    ax.set_xlabel("charge (MIP)")
    ax.set_ylabel("reading (MIP)")
    ax.set_title("model at tt, both ranges across the threshold", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["transfer", "threshold", "rate"])
    parser.add_argument("--params", default=str(ROOT / "build" / "model" / "params_tt.json"))
    parser.add_argument("--plot", help="PNG of the threshold sweep")
    args = parser.parse_args()

    params = load_params(args.params)
    ratio = json.loads((ROOT / "benches" / "range_ratio.json").read_text())["range_ratio"]
    workdir = ROOT / "build" / "model" / args.record
    workdir.mkdir(parents=True, exist_ok=True)

    if args.record == "transfer":
        cal, text, worst = transfer(workdir, params, ratio)
        print(f"baselines {cal['base_h']:.4f} V (HG), {cal['base_l']:.4f} V (LG), "
              f"1 MIP gain {1e3 * cal['gain_h']:.2f} mV, range ratio {ratio:.3f}")
        print(text)
        print(f"worst_of_allowed = {worst:.3f}")
    elif args.record == "threshold":
        cal, text, points = threshold(workdir, params, ratio)
        print(text)
        if args.plot:
            plot_threshold(points, None, args.plot)
    else:
        print(rate(workdir, params, ratio))
    return 0


if __name__ == "__main__":
    sys.exit(main())
