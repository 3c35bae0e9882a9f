#!/usr/bin/env python3
"""Write the stimulus of the acquisition benches (chain, range_ratio, supply, recovery).

Each acquisition gets a clk burst, trig, the mode pins and a charge pulse into
the pad. The output is a SPICE include and a JSON schedule that the
post-processing reads. Run through `make stimulus`.
"""

import json
import re
import sys
from pathlib import Path

MIP_PC = 0.64
CLK_PERIOD = 31.25e-9
EDGE = 1e-9
CHARGE_RISE = 5e-9
CHARGE_FLAT = 10e-9
TRIG_DELAY = 12e-9
VALID_COUNT = 127
BENCH_RECOVERY = 4
RECOVERY_MARGIN = 8
RESET_RELEASE = 0.5e-6
FIRST = 2.0e-6

# the product's count, from the sequencer's own parameter
RECOVERY = int(re.search(r"parameter int RECOVERY\s*=\s*(\d+)",
                         (Path(__file__).parent.parent / "rtl" / "pha_seq.sv").read_text()).group(1))

# name, charge in MIP, manual, man_range, expected range, spacing to the next
# charge in us (six input time constants at slow_cold after a charge; after
# the last charge, the least time the run goes on), and
# optionally the clk phase of the charge in eighths of a period
SCHEDULES = {
    "chain": [
        ("base_hg", 0.0, 1, 0, 0, 7.0),
        ("base_lg", 0.0, 1, 1, 1, 7.0),
        ("p0_1", 0.1, 0, 0, 0, 26.0),
        ("cal_1", 1.0, 1, 0, 0, 26.0),
        ("p1", 1.0, 0, 0, 0, 26.0),
        ("p5", 5.0, 0, 0, 0, 26.0),
        ("p50", 50.0, 0, 0, 1, 26.0),
        ("p900", 900.0, 0, 0, 1, 0.0),
    ],
    "range_ratio": [
        ("base_hg", 0.0, 1, 0, 0, 7.0),
        ("base_lg", 0.0, 1, 1, 1, 7.0),
        ("cal_1", 1.0, 1, 0, 0, 26.0, 0),
        ("lg_100", 100.0, 1, 1, 1, 0.0, 0),
    ],
    "supply": [
        ("p1", 1.0, 0, 0, 0, 26.0),
        ("p1000", 1000.0, 0, 0, 1, 20.0),
    ],
    # 1 MIP at delay_us after 1000 MIP, a parameter of the run
    "recovery_sweep": [
        ("base_hg", 0.0, 1, 0, 0, 7.0),
        ("cal_1", 1.0, 1, 0, 0, 26.0),
        ("p1000", 1000.0, 0, 0, 1, "delay_us"),
        ("p1", 1.0, 0, 0, 0, 0.0),
    ],
}

# the product's count, with clk running from reset to the end
#
# Each row is name, charge in MIP, manual, man_range, expected range, clk
# phase in eighths and placement. An accepted trig ("count") comes RECOVERY +
# RECOVERY_MARGIN periods after the last trig edge. The early trig
# ("overload") comes EARLY_AFTER after the 1000 MIP trig fell, while the
# channel is still in overload, and is held for EARLY_LENGTH, longer than an
# acquisition takes to reach valid. The next trig ("restarted") comes RECOVERY
# + RECOVERY_MARGIN periods after the fall of the last accepted trig, so it is
# past the count from the 1000 MIP trig but inside the count that the early
# trig restarted. A second early trig with 1000 MIP follows it as the first
# followed the accepted one, so that the 1 MIP reading, one count after the
# last trig edge, still comes one count after a 1000 MIP charge. The three
# must be ignored.
#
# The high-gain baseline is not an acquisition of its own, which would cost a
# whole count of clk: the deck reads aout in track mode, with sel on high gain
# since reset, just before the 1 MIP calibration charge. That level lacks the
# hold pedestal, which the readings then carry in their 1 MIP gain, a scale
# error of the pedestal over about 90 mV.
RECOVERY_SCHEDULE = [
    ("cal_1", 1.0, 1, 0, 0, 0, "count"),
    ("p1000", 1000.0, 0, 0, 1, 3, "count"),
    ("early", 1000.0, 0, 0, 1, 6, "overload"),
    ("between", 1.0, 0, 0, 0, 4, "restarted"),
    ("late", 1000.0, 0, 0, 1, 7, "overload"),
    ("p1", 1.0, 0, 0, 0, 1, "count"),
]
SWEEP_BASE = 10e-6
EARLY_AFTER = 3e-6
EARLY_LENGTH = 5e-6
CLOCK_EDGE = CLK_PERIOD / 2 - EDGE

# clk edges of the chain bench: 14.6 ns edges cost the solver fewer time
# points than 1 ns ones (141 s against 180 s at tt), and the sequencer sees
# the same periods; the range ratio and supply benches keep 1 ns edges
CLOCK_SLOPES = {"chain": CLOCK_EDGE}


class Pwl:
    """Piecewise-linear source built edge by edge.

    Points at or after `shift_from` are moved later by the run's delay_us
    parameter, which a sweep sets.
    """

    shift_from = None

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def step(self, time, level, edge=EDGE):
        if level == self.level:
            return
        if time <= self.points[-1][0]:
            raise ValueError(f"edge at {time:.4e} s is not after {self.points[-1][0]:.4e} s")
        self.points.append((time, self.level))
        self.points.append((time + edge, level))

    def spice(self, name, plus, minus, kind="v"):
        pairs = [f"{time_text(t, self.shift_from)} {v:.6g}" for t, v in self.points]
        rows = ["+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        return f"{kind}{name} {plus} {minus} pwl(\n" + "\n".join(rows) + ")\n"


def time_text(time, shift_from):
    if shift_from is not None and time >= shift_from:
        return f"{{{time:.10e}+(delay_us-{SWEEP_BASE * 1e6:g})*1e-6}}"
    return f"{time:.10e}"


def rising_edges(clk, start, stop):
    return sum(1 for (t0, v0), (t1, v1) in zip(clk.points, clk.points[1:])
               if v1 > v0 and start < t0 <= stop)


def charge_pulse(charge, t_charge, mip):
    """A charge of mip as a trapezoid of current into the pad."""
    if mip > 0:
        peak = mip * MIP_PC * 1e-12 / (CHARGE_FLAT + CHARGE_RISE)
        charge.step(t_charge, peak, CHARGE_RISE)
        charge.step(t_charge + CHARGE_RISE + CHARGE_FLAT, 0.0, CHARGE_RISE)


def clock_burst(clk, start, stop, slope=EDGE):
    """Whole clk periods on the global grid from start to stop, low outside."""
    first = int(start / CLK_PERIOD) + 1
    last = int(stop / CLK_PERIOD) + 1
    for n in range(first, last):
        edge = n * CLK_PERIOD
        clk.step(edge, 1, slope)
        clk.step(edge + CLK_PERIOD / 2, 0, slope)


def build(schedule, slope=EDGE):
    clk, rst, trig = Pwl(0), Pwl(0), Pwl(0)
    manual, man_range = Pwl(0), Pwl(0)
    charge = Pwl(0.0)
    rst.step(RESET_RELEASE, 1)

    rows = []
    t = FIRST
    shift_from = None
    for index, (name, mip, man, mrange, expect, spacing, *eighths) in enumerate(schedule):
        # each charge at a new clk phase, in steps of 3/8 of a period, unless
        # the schedule fixes it; the range ratio takes both its charges at one
        # phase so that the hold instant is the same for both
        phase = (eighths[0] if eighths else (3 * index) % 8) / 8.0
        t_charge = (int(t / CLK_PERIOD) + phase) * CLK_PERIOD
        t_trig = t_charge + TRIG_DELAY
        t_valid = t_trig + (VALID_COUNT + 2) * CLK_PERIOD
        t_release = t_valid + 1.2e-6

        manual.step(t_charge - 0.5e-6, man)
        man_range.step(t_charge - 0.5e-6, mrange)
        clock_burst(clk, t_trig - 4 * CLK_PERIOD, t_valid + 3 * CLK_PERIOD, slope)

        # clk must run through the bench build's count since the last trig
        # edge, or since reset, where the synchroniser's two edges count too
        if index == 0:
            run = rising_edges(clk, RESET_RELEASE, t_trig) + 2
        else:
            run = rising_edges(clk, last_edge, t_trig)
        if run < BENCH_RECOVERY + 1:
            raise ValueError(f"{name}: {run} clk periods since the last trig edge")
        trig.step(t_trig, 1)
        charge_pulse(charge, t_charge, mip)
        trig.step(t_release, 0)
        last_edge = t_release
        clock_burst(clk, t_release - CLK_PERIOD, t_release + 5 * CLK_PERIOD, slope)

        rows.append({"name": name, "mip": mip, "manual": man, "man_range": mrange,
                     "expected_range": expect, "t_charge": t_charge})
        if spacing == "delay_us":
            # the next charge comes delay_us after this one: it is placed
            # SWEEP_BASE after it, and every later point moves by the difference
            t = t_charge + SWEEP_BASE
            shift_from = t_release + 0.5e-6
        else:
            t = t_charge + max(spacing * 1e-6, t_release + 0.5e-6 - t_charge)

    stop = rows[-1]["t_charge"] + max((VALID_COUNT + 2) * CLK_PERIOD + 1.6e-6, schedule[-1][5] * 1e-6)
    sources = {"clk": clk, "rst": rst, "trig": trig, "manual": manual,
               "man_range": man_range, "charge": charge}
    for source in sources.values():
        source.shift_from = shift_from
    return sources, rows, stop


class Clock:
    """Free-running clk from the first edge on, as one pulse source."""

    shift_from = None

    def __init__(self, first):
        self.first = first

    def spice(self, name, plus, minus, kind="v"):
        flat = CLK_PERIOD / 2 - CLOCK_EDGE
        return (f"{kind}{name} {plus} {minus} pulse(0 1 {self.first:.10e} {CLOCK_EDGE:.6e} "
                f"{CLOCK_EDGE:.6e} {flat:.6e} {CLK_PERIOD:.6e})\n")


def build_recovery():
    """The product's count, with clk running from reset to the end.

    clk edges are 14.6 ns rather than 1 ns, because ngspice restarts at a
    tenth of its step at every corner of a source and the run holds about
    8,650 periods; 1 ns edges cost about 33 time points a period and these
    about 23 (doc/recovery.rst). The sequencer sees the same periods.
    """
    rst, trig = Pwl(0), Pwl(0)
    manual, man_range = Pwl(0), Pwl(0)
    charge = Pwl(0.0)
    rst.step(RESET_RELEASE, 1)
    first = (int(RESET_RELEASE / CLK_PERIOD) + 1) * CLK_PERIOD
    clk = Clock(first)

    count = (RECOVERY + RECOVERY_MARGIN) * CLK_PERIOD
    rows = []
    last_edge = last_accepted = RESET_RELEASE
    for name, mip, man, mrange, expect, eighths, placement in RECOVERY_SCHEDULE:
        if placement == "overload":
            earliest = last_edge + EARLY_AFTER
        elif placement == "restarted":
            earliest = last_accepted + count
        else:
            earliest = last_edge + count
        t_charge = (int((earliest - TRIG_DELAY) / CLK_PERIOD) + 1 + eighths / 8.0) * CLK_PERIOD
        t_trig = t_charge + TRIG_DELAY
        t_valid = t_trig + (VALID_COUNT + 2) * CLK_PERIOD
        ignored = placement != "count"
        t_release = t_trig + EARLY_LENGTH if ignored else t_valid + 1.2e-6

        # an ignored trig must be long enough to reach valid if taken, and the
        # restarted one must rise inside the count from the early trig's fall
        if ignored and t_release < t_valid + RECOVERY_MARGIN * CLK_PERIOD:
            raise ValueError(f"{name}: trig falls before valid would rise")
        if placement == "restarted" and t_trig > last_edge + (RECOVERY - RECOVERY_MARGIN) * CLK_PERIOD:
            raise ValueError(f"{name}: trig is not inside the count from the last trig edge")

        manual.step(t_charge - 0.5e-6, man)
        man_range.step(t_charge - 0.5e-6, mrange)
        trig.step(t_trig, 1)
        charge_pulse(charge, t_charge, mip)
        trig.step(t_release, 0)
        rows.append({"name": name, "mip": mip, "manual": man, "man_range": mrange,
                     "expected_range": expect, "t_charge": t_charge,
                     "ignored": ignored})
        last_edge = t_release
        if not ignored:
            last_accepted = t_release

    stop = rows[-1]["t_charge"] + (VALID_COUNT + 2) * CLK_PERIOD + 1.6e-6
    return {"clk": clk, "rst": rst, "trig": trig, "manual": manual,
            "man_range": man_range, "charge": charge}, rows, stop


def write(name, folder):
    if name == "recovery":
        sources, rows, stop = build_recovery()
    else:
        sources, rows, stop = build(SCHEDULES[name], CLOCK_SLOPES.get(name, EDGE))
    lines = [f"* generated by benches/stimulus.py ({name}); edit that file, then run make stimulus\n"]
    lines.append(f".csparam acq_count={len(rows)}\n")
    shift_from = sources["clk"].shift_from
    lines.append(f".csparam t_stop={time_text(stop, shift_from)}\n")
    for pin in ("clk", "rst", "trig", "manual", "man_range"):
        lines.append(sources[pin].spice(f"src_{pin}", f"src_{pin}", "0"))
    lines.append(sources["charge"].spice("charge", "pad", "0", kind="i"))
    for index, row in enumerate(rows, 1):
        lines.append(f".csparam t_charge_{index}={time_text(row['t_charge'], shift_from)}\n")
    (folder / f"{name}_stim.inc").write_text("".join(lines))
    schedule = {"generated_by": "benches/stimulus.py through make stimulus", "acquisitions": rows}
    (folder / f"{name}_schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).parent
    for name in [*SCHEDULES, "recovery"]:
        write(name, folder)


if __name__ == "__main__":
    main(sys.argv)
