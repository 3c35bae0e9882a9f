"""Real-number model of pha_top against the transistors at one corner."""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "pha_top_model.sv", ROOT / "rtl" / "pha_seq.sv"]

Q_MIP = 0.64e-12
CLK_PERIOD_NS = 31.25
T_TRIG_NS = 970.0
T_CHARGE_NS = 1000.0
# a short recovery count lets each run start soon after reset; the hold and
# read instants do not depend on it
BENCH_RECOVERY = 16
HG_FULL_SCALE_MIP = 10.0
LG_FULL_SCALE_MIP = 1000.0

# charges of the fit and of the comparison
Q_HG_FIT = 5.0
Q_LG_FIT = 300.0
Q_CLAMP = 30.0
Q_HG_CHECK = 1.0
Q_LG_CHECK = 100.0

DEFAULTS = {
    "C_PAD": 680e-12, "R_H": 4.3e3, "R_L": 430e3, "RIN_H": 73.0,
    "RIN_H_CLAMP": 5.0, "RIN_L": 100.0, "CF_H": 6.2e-12, "RF_H": 216e3,
    "CF_L": 1.55e-12, "RF_L": 880e3, "X_CLAMP": 0.30, "TAU_L": 28e-9,
    "GAIN": 3.9, "TAU_GAIN": 28e-9, "XG_MAX": 1.20, "R_HOLD": 68e3,
    "C_HOLD": 10.1e-12, "VH0": 1.40, "VL0": 1.40,
}


class BenchError(Exception):
    pass


def charge_pwl(q_mip, t0_ns):
    """Pad current as the SPICE benches give it: 5 ns edges, 15 ns wide."""
    i_peak = q_mip * Q_MIP / 15e-9
    return [(t0_ns, 0.0), (t0_ns + 5, i_peak), (t0_ns + 15, i_peak), (t0_ns + 20, 0.0)]


# model in Icarus

def model_testbench(params, events, trace_ns=0.0, stop_ns=None, recovery=BENCH_RECOVERY):
    """events: list of dicts with t_trig, t_charge, q, t_release (ns), manual, man_range."""
    overrides = ",\n    ".join(f".{name}({float(value)!r})" for name, value in params.items())
    if recovery is not None:
        overrides = f".RECOVERY({int(recovery)}),\n    " + overrides
    pulses = []
    for event in events:
        pulses += charge_pwl(event["q"], event["t_charge"])
    if stop_ns is None:
        stop_ns = max(e["t_release"] for e in events) + 1000.0
    lines = [
        "`timescale 1ns / 1ps",
        "module tb;",
        "  real i_pad = 0.0, vth = 2.12;",
        "  logic clk = 0, rst_n = 0, trig = 0, manual = 0, man_range = 0;",
        "  real aout;",
        "  logic range, valid;",
        "  real heldh_at_valid, heldl_at_valid;",
        "  integer k = 0;",
        f"  pha_top_model #(\n    {overrides}\n  ) dut (.*);",
        f"  always #({CLK_PERIOD_NS / 2}) clk = ~clk;",
        "  initial #40 rst_n = 1;",
        "  always @(posedge dut.hold) $display(\"hold %0d = %.3f\", k, $realtime);",
        "  always @(posedge valid) begin",
        "    #10;",
        "    $display(\"aout %0d = %.7f\", k, aout);",
        "    $display(\"heldh %0d = %.7f\", k, dut.heldh);",
        "    $display(\"heldl %0d = %.7f\", k, dut.heldl);",
        "    $display(\"range %0d = %0d\", k, range);",
        "    $display(\"valid_at %0d = %.3f\", k, $realtime - 10);",
        "  end",
    ]
    # piecewise-linear pad current, refreshed every ns
    lines.append("  initial begin")
    for index, event in enumerate(events):
        lines.append(f"    #({event['t_trig']} - $realtime);")
        lines.append(f"    k = {index}; manual = {int(event['manual'])}; man_range = {int(event['man_range'])}; trig = 1;")
        lines.append(f"    #({event['t_release']} - $realtime);")
        lines.append("    trig = 0;")
    lines.append("  end")
    lines.append("  real t;")
    lines.append("  always #1 begin")
    lines.append("    t = $realtime;")
    expr = "0.0"
    for (t_a, i_a), (t_b, i_b) in zip(pulses[0::1], pulses[1::1]):
        if t_b <= t_a:
            continue
        slope = (i_b - i_a) / (t_b - t_a)
        expr = f"(t >= {t_a} && t < {t_b}) ? ({i_a!r} + {slope!r} * (t - {t_a})) : " + expr
    lines.append(f"    i_pad = {expr};")
    lines.append("  end")
    if trace_ns > 0:
        lines.append(f"  always #({trace_ns}) $display(\"trace %.1f %.7f %.7f %.7f\", $realtime, dut.xh, dut.xg, dut.heldh);")
    lines.append(f"  initial #({stop_ns}) $finish;")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_model(workdir, name, params, events, **options):
    name = f"model_{name}"
    tb = workdir / f"{name}_tb.sv"
    vvp = workdir / f"{name}.vvp"
    tb.write_text(model_testbench(params, events, **options))
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), str(tb)] + [str(s) for s in MODEL_SOURCES],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed for {name}:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed for {name}")
    return parse_model_log(run.stdout)


def parse_model_log(text):
    readings, trace = {}, []
    for line in text.splitlines():
        if line.startswith("trace "):
            trace.append([float(x) for x in line.split()[1:]])
        elif " = " in line:
            key, value = line.split(" = ")
            name, index = key.split()
            readings.setdefault(int(index), {})[name] = float(value)
    return readings, np.array(trace)


def acquisition(q, manual=True, man_range=0, t0=0.0):
    return {"t_trig": t0 + T_TRIG_NS, "t_charge": t0 + T_CHARGE_NS, "q": q,
            "t_release": t0 + T_TRIG_NS + 4500.0, "manual": manual, "man_range": man_range}


# transistors in ngspice

DECK = """model bench: {title}
.include {header}
.include {netlist}
.include {root}/spice/pha_th.spice
{analog}
{sources}
vstrobe strobe_drv 0 0
vsel sel_drv 0 0
ichg pad 0 pwl({pwl})
vhold hold_drv 0 {hold}
.control
set num_threads=1
save {saves}
tran 5n {stop}n 0 20n
set op_path = "xdut."
.include {root}/benches/oppoint_tran.inc
{measures}
.endc
.end
"""


def analog_text():
    """pha_analog without its include of pha_th, which the deck includes by path."""
    lines = (ROOT / "spice" / "pha_analog.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def bench_source_text():
    """benches/analog.inc without its include of pha_analog."""
    lines = (ROOT / "benches" / "analog.inc").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def write_deck(workdir, name, q, t_hold_ns, t_read_ns, stop_ns, trace):
    pwl = " ".join(f"{t}n {i!r}" for t, i in [(0, 0.0)] + charge_pwl(q, T_CHARGE_NS))
    if t_hold_ns is None:
        hold = "0"
    else:
        hold = f"pwl(0 0 {t_hold_ns:.3f}n 0 {t_hold_ns + 1:.3f}n {{vdd_dig}})"
    nodes = ["v(xdut.heldh)", "v(xdut.heldl)", "v(xdut.vcm)", "v(xdut.xbias.vr)", "i(vrref)"]
    measures = []
    if trace:
        nodes += ["v(xdut.outh)", "v(xdut.outg)"]
        measures.append(f"wrdata {name}_trace.txt v(xdut.outh) v(xdut.outg) v(xdut.heldh)")
    else:
        measures += [
            "let v_hg = -99",
            "let v_lg = -99",
            f"meas tran v_hg find v(xdut.heldh) at={t_read_ns}n",
            f"meas tran v_lg find v(xdut.heldl) at={t_read_ns}n",
            "if v_hg < -90",
            "  quit 1",
            "end",
            "if v_lg < -90",
            "  quit 1",
            "end",
            f"echo \"$&v_hg $&v_lg\" > {name}_held.txt",
        ]
    measures.append("quit 0")
    deck = DECK.format(
        title=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, analog=analog_text(), pwl=pwl, hold=hold, saves=" ".join(nodes),
        stop=stop_ns, measures="\n".join(measures), sources=bench_source_text())
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    return path


def run_ngspice(workdir, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (see {log.name})")
    return log


def read_trace(path):
    data = np.loadtxt(path)
    # wrdata writes time and value in pairs
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


# fitting

def peak_time(t, v):
    index = int(np.argmax(v))
    lo, hi = max(index - 3, 0), min(index + 4, len(v))
    coeffs = np.polyfit(t[lo:hi], v[lo:hi], 2)
    return -coeffs[1] / (2 * coeffs[0]) if coeffs[0] < 0 else t[index]


def hold_pole(t, vin, vout, candidates):
    """Time constant of the first-order filter that best maps vin onto vout."""
    grid = np.arange(t[0], t[-1], 2e-9)
    x = np.interp(grid, t, vin - vin[0])
    y = np.interp(grid, t, vout - vout[0])
    best, best_error = None, None
    for tau in candidates:
        a = 2e-9 / tau
        z = np.zeros_like(x)
        for n in range(1, len(x)):
            z[n] = z[n - 1] + a * (x[n - 1] - z[n - 1])
        error = float(np.sum((z - y) ** 2))
        if best_error is None or error < best_error:
            best, best_error = tau, error
    return best


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "run"))
    workdir.mkdir(parents=True, exist_ok=True)
    params = dict(DEFAULTS)

    # hold and read instants from the sequencer
    readings, _ = run_model(workdir, "timing", params, [acquisition(Q_HG_CHECK)])
    t_hold = readings[0]["hold"]
    t_read = readings[0]["valid_at"] + 10.0
    stop = t_read + 100.0

    # transistor runs
    runs = {
        "base": (0.0, t_hold, False),
        "hg_fit": (Q_HG_FIT, t_hold, False),
        "lg_fit": (Q_LG_FIT, t_hold, False),
        "hg_check": (Q_HG_CHECK, t_hold, False),
        "lg_check": (Q_LG_CHECK, t_hold, False),
        "shape": (Q_HG_FIT, None, True),
        "clamp": (Q_CLAMP, None, True),
    }
    decks = {name: write_deck(workdir, name, q, th, t_read, stop, trace)
             for name, (q, th, trace) in runs.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_ngspice, workdir, deck) for name, deck in decks.items()}
        for future in futures.values():
            future.result()

    held = {}
    for name, (q, th, trace) in runs.items():
        if not trace:
            held[name] = [float(x) for x in (workdir / f"{name}_held.txt").read_text().split()]

    # quiescent held levels
    params["VH0"], params["VL0"] = held["base"]

    # gain stage and hold pole from the HG channel in track mode
    t, outh, outg, heldh = read_trace(workdir / "shape_trace.txt")
    swing = outh - outh[0]
    index = int(np.argmax(swing))
    params["GAIN"] = float((outg[index] - outg[0]) / swing[index])
    params["R_HOLD"] = hold_pole(t, outg, heldh, np.linspace(0.4e-6, 1.0e-6, 61)) / params["C_HOLD"]

    # clamp onset and gain-stage saturation
    tc, outh_c, outg_c, _ = read_trace(workdir / "clamp_trace.txt")
    params["X_CLAMP"] = float(np.max(outh_c) - outh_c[0])
    params["XG_MAX"] = float(np.max(outg_c) - outg_c[0])

    # rhigh time constants from the HG peaking at the gain stage's output
    tp_transistor = peak_time(t, outg) - T_CHARGE_NS * 1e-9
    shape_events = [{"t_trig": 1e9, "t_charge": T_CHARGE_NS, "q": Q_HG_FIT, "t_release": 2e9,
                     "manual": 1, "man_range": 0}]
    _, trace = run_model(workdir, "shape", params, shape_events, trace_ns=10.0, stop_ns=6000.0)
    tp_model = peak_time(trace[:, 0] * 1e-9, trace[:, 2]) - T_CHARGE_NS * 1e-9
    scale = tp_transistor / tp_model
    for name in ("R_H", "R_L", "RF_H", "RF_L"):
        params[name] *= scale

    # charge gains from the fit charges, keeping each Rf x Cf
    for channel, q, name in (("H", Q_HG_FIT, "hg_fit"), ("L", Q_LG_FIT, "lg_fit")):
        column = 0 if channel == "H" else 1
        readings, _ = run_model(workdir, name, params, [acquisition(q, man_range=column)])
        level = params["VH0"] if channel == "H" else params["VL0"]
        ratio = (readings[0]["aout"] - level) / (held[name][column] - level)
        params[f"CF_{channel}"] *= ratio
        params[f"RF_{channel}"] /= ratio

    # comparison at 1 and 100 MIP
    readings = {}
    for index, q in enumerate((Q_HG_CHECK, Q_LG_CHECK)):
        result, _ = run_model(workdir, f"check_{index}", params, [acquisition(q, man_range=index)])
        readings[index] = result[0]
    hg_fs = (held["hg_fit"][0] - params["VH0"]) / Q_HG_FIT * HG_FULL_SCALE_MIP
    lg_fs = (held["lg_fit"][1] - params["VL0"]) / Q_LG_FIT * LG_FULL_SCALE_MIP
    error_1mip = 100 * (readings[0]["aout"] - held["hg_check"][0]) / hg_fs
    error_100mip = 100 * (readings[1]["aout"] - held["lg_check"][1]) / lg_fs

    figures = {
        "err_1mip_pct_fs": error_1mip,
        "err_100mip_pct_fs": error_100mip,
        "model_1mip_v": readings[0]["aout"],
        "transistor_1mip_v": held["hg_check"][0],
        "model_100mip_v": readings[1]["aout"],
        "transistor_100mip_v": held["lg_check"][1],
        "tp_us": tp_transistor * 1e6,
        "rhigh_scale": scale,
        "gain": params["GAIN"],
        "cf_h_pf": params["CF_H"] * 1e12,
        "rf_h_kohm": params["RF_H"] * 1e-3,
        "cf_l_pf": params["CF_L"] * 1e12,
        "rf_l_kohm": params["RF_L"] * 1e-3,
        "r_h_kohm": params["R_H"] * 1e-3,
        "r_l_kohm": params["R_L"] * 1e-3,
        "tau_hold_us": params["R_HOLD"] * params["C_HOLD"] * 1e6,
        "x_clamp_v": params["X_CLAMP"],
        "xg_max_v": params["XG_MAX"],
        "vh0_v": params["VH0"],
        "vl0_v": params["VL0"],
        "t_hold_us": t_hold * 1e-3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (workdir / "model_params.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "params": params}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
