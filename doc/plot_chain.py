#!/usr/bin/env python3
"""Plot the chain bench's waveforms at one corner.

Reruns the deck of a finished chain run (signoff sim ... chain --out DIR) with
more nodes saved, then draws the pad, the virtual ground, both channels, the
held outputs and the ADC reading over the whole run, and the pulse shape at
the hold capacitors (inside pha_th, ahead of the buffers) around the 5 MIP
(high-gain) and 50 MIP (low-gain) acquisitions. Run through `make chain-plot`,
which writes doc/chain_tt.png and doc/pulse_tt.png.
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

SCHEDULE = Path(__file__).resolve().parent.parent / "benches" / "chain_schedule.json"

NODES = [
    ("pad", "v(pad)"), ("vgh", "v(xdut.xana.vgh)"), ("outh", "v(xdut.xana.outh)"),
    ("outg", "v(xdut.xana.outg)"), ("outl", "v(xdut.xana.outl)"),
    ("heldh", "v(xdut.xana.heldh)"), ("heldl", "v(xdut.xana.heldl)"),
    ("aout", "v(aout)"), ("adc", "v(adc)"), ("valid", "v(valid)"), ("range", "v(range)"),
    ("hold", "v(xdut.xana.hold)"),
    ("caph", "v(xdut.xana.xthh.held)"), ("capl", "v(xdut.xana.xthl.held)"),
]


def rerun(run):
    # the kit's compact models, which signoff loads for its own runs
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = "".join(f"osdi {osdi / name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    (run / ".spiceinit").write_text(init)
    deck = (run / "run.sp").read_text()
    saved = " ".join(node for _, node in NODES)
    # the deck's own save list stays, because its checks read those vectors
    start = deck.index("\nsave ") + 1
    deck = deck[:start] + f"save {saved}\n" + deck[start:]
    anchor = deck.index("\nrusage ")
    deck = deck[:anchor] + f"\nwrdata waves.txt {saved}" + deck[anchor:]
    (run / "waves.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "waves.sp"], cwd=run, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return load(run)


def load(run):
    data = np.loadtxt(run / "waves.txt")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, (name, _) in enumerate(NODES)}


def plot(time, waves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    us = time * 1e6
    fig, axes = plt.subplots(4, 1, figsize=(9, 9), sharex=True)
    axes[0].plot(us, waves["pad"], label="pad")
    axes[0].plot(us, waves["vgh"], label="vgh")
    axes[0].set_ylabel("V")
    axes[1].plot(us, waves["outh"], label="outh (HG CSA)")
    axes[1].plot(us, waves["outg"], label="gain stage")
    axes[1].plot(us, waves["outl"], label="outl (LG CSA)")
    axes[1].set_ylabel("V")
    axes[2].plot(us, waves["heldh"], label="held HG")
    axes[2].plot(us, waves["heldl"], label="held LG")
    axes[2].plot(us, waves["adc"], label="ADC capacitor")
    axes[2].set_ylabel("V")
    axes[3].plot(us, waves["hold"] / 3.3, label="hold (3.3 V)")
    axes[3].plot(us, waves["valid"] / 1.2 + 1.2, label="valid (1.2 V)")
    axes[3].plot(us, waves["range"] / 1.2 + 2.4, label="range (1.2 V)")
    axes[3].set_yticks([])
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper left", fontsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_title("chain bench at tt: baselines, 0.1, 1 (calibration), 1, 5, 50 and 900 MIP")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_pulses(time, waves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    charges = {row["name"]: row["t_charge"] for row in json.loads(SCHEDULE.read_text())["acquisitions"]}
    fig, axes = plt.subplots(2, 2, figsize=(9, 5), sharex=True)
    for column, (name, label, out_node, held) in enumerate((
            ("p5", "5 MIP, high gain", "outg", "caph"),
            ("p50", "50 MIP, low gain", "outl", "capl"))):
        start = charges[name]
        chosen = (time >= start - 0.5e-6) & (time <= start + 5.5e-6)
        us = (time[chosen] - start) * 1e6
        top, bottom = axes[0][column], axes[1][column]
        top.plot(us, waves[out_node][chosen], label=f"{out_node} (shaper output)")
        top.plot(us, waves[held][chosen], label="hold capacitor")
        top.set_title(label, fontsize=9)
        top.set_ylabel("V")
        bottom.plot(us, waves["hold"][chosen] / 3.3, label="hold (3.3 V)")
        bottom.plot(us, waves["valid"][chosen] / 1.2 + 1.2, label="valid (1.2 V)")
        bottom.set_yticks([])
        bottom.set_xlabel("time after the charge (us)")
        for axis in (top, bottom):
            axis.legend(loc="upper right", fontsize=7)
            axis.grid(alpha=0.3)
    fig.suptitle("pulse at the hold capacitors, chain bench at tt, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a finished chain run")
    parser.add_argument("out", type=Path)
    parser.add_argument("pulse", type=Path, help="the pulse-shape plot")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the waves.txt of an earlier rerun in the same folder")
    args = parser.parse_args(argv)
    if not (args.run / "run.sp").is_file():
        print(f"plot_chain: no run.sp in {args.run}", file=sys.stderr)
        return 1
    if args.reuse:
        time, waves = load(args.run)
    else:
        time, waves = rerun(args.run)
    plot(time, waves, args.out)
    plot_pulses(time, waves, args.pulse)
    return 0


if __name__ == "__main__":
    sys.exit(main())
