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
TRIG_LENGTH_NS = 4500.0
# a short recovery count lets each run start soon after reset; the hold and
# read instants do not depend on it
BENCH_RECOVERY = 16
HG_FULL_SCALE_MIP = 10.0
LG_FULL_SCALE_MIP = 1000.0

# charges of the comparison, which no block run uses
Q_HG_CHECK = 1.0
Q_LG_CHECK = 100.0

DEFAULTS = {
    "C_PAD": 680e-12, "R_H": 4.17e3, "R_L": 417e3, "C_MH": 67.6e-12, "C_ML": 0.665e-12,
    "RIN_H": 51.9, "RIN_H_CLAMP": 0.81, "RIN_L": 3.31e3, "CF_H": 6.30e-12, "RF_H": 220e3,
    "CF_L": 1.57e-12, "RF_L": 881e3, "X_CLAMP": 0.373, "TAU_L": 33e-9,
    "GAIN": 3.894, "TAU_GAIN": 41e-9, "XG_MAX": 1.88, "TAU_HOLD": 0.557e-6,
    "PED_H": 0.095e-3, "PED_L": 0.088e-3, "VH0": 1.4066, "VL0": 1.3965,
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
            "t_release": t0 + T_TRIG_NS + TRIG_LENGTH_NS, "manual": manual, "man_range": man_range}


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


def write_deck(workdir, name, q, t_hold_ns, t_read_ns, stop_ns):
    pwl = " ".join(f"{t}n {i!r}" for t, i in [(0, 0.0)] + charge_pwl(q, T_CHARGE_NS))
    hold = f"pwl(0 0 {t_hold_ns:.3f}n 0 {t_hold_ns + 1:.3f}n {{vdd_dig}})"
    nodes = ["v(xdut.heldh)", "v(xdut.heldl)", "v(xdut.vcm)", "v(xdut.xbias.vr)", "i(vrref)"]
    measures = [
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


# block runs

BLOCK_DECKS = ["csa", "gain", "hold"]
F_LOW = 1e4       # charge amplifiers, input resistance, gain
F_HOLD = 1e5      # hold pole
F_LAG = 1e6       # lg buffer and gain-stage lags
MIDDLE_UNITS_H = 8
SIGNED = {"PED_H", "PED_L"}


def write_block_deck(workdir, name):
    text = (ROOT / "model" / "blocks" / f"{name}.sp").read_text()
    text = text.replace("HEADER", os.environ["SIGNOFF_HEADER"])
    text = text.replace("NETLIST", os.environ["SIGNOFF_NETLIST"]).replace("ROOT", str(ROOT))
    path = workdir / f"block_{name}.sp"
    path.write_text(text)
    return path


def read_columns(path, vectors, complex_values=False):
    """Rows of a wrdata file: one array per vector, and the scale."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} is missing")
    data = np.atleast_2d(np.loadtxt(path))
    width = 3 if complex_values else 2
    if data.size == 0 or data.shape[1] != width * vectors or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds no {vectors} {'complex ' if complex_values else ''}vectors")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, width * k + 1] for k in range(vectors)]
    return scale, columns


def at_frequency(scale, column, frequency):
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"no point at {frequency:g} Hz")
    return column[index]


def feedback(v_out, omega):
    """Rf and Cf of a charge amplifier from its transimpedance v_out per ampere."""
    admittance = 1.0 / v_out
    return 1.0 / admittance.real, admittance.imag / omega


def lag(response, omega):
    """Time constant of a first-order lag from the phase of its response."""
    return -response.imag / response.real / omega


def level_interp(levels, values, level):
    return float(np.interp(level, levels, values))


def line_through(levels, values, level):
    """Value at level on the line through two measured points."""
    (x0, x1), (y0, y1) = levels, values
    return float(y0 + (y1 - y0) * (level - x0) / (x1 - x0))


def charge_amplifier(v_pad, v_in, v_out, leg, omega, d_leg, d_feedback):
    """Feedback, input resistance and leg resistance of one charge amplifier.

    v_pad, v_in, v_out: response to 1 A drawn out of the virtual ground; the
    current that comes back from the pad through the leg is subtracted, which
    needs the leg, so the leg and the feedback are solved in turn. d_leg and
    d_feedback are the drops across the leg and the feedback for a small pad
    current.
    """
    for _ in range(6):
        i_amp = 1.0 - (v_pad - v_in) / leg
        rf, cf = feedback((v_out - v_in) / i_amp, omega)
        rin = float((-v_in / i_amp).real)
        leg = d_leg / (d_feedback / rf)
    return rf, cf, rin, leg


def block_params(workdir):
    """Model parameters from the block runs in workdir."""
    params = dict(DEFAULTS)
    figures = {}
    w_low, w_hold, w_lag = (2 * np.pi * f for f in (F_LOW, F_HOLD, F_LAG))

    # quiescent levels
    _, (vcm, outh_q, vgh_q, corel_q, vgl_q, outl_q) = read_columns(workdir / "csa_op.txt", 6)
    vcm, outh_q, outl_q = float(vcm[0]), float(outh_q[0]), float(outl_q[0])

    # drops across the legs and the feedback for the small pad current
    current, (pad, vgh, outh, vgl, corel) = read_columns(workdir / "csa_split.txt", 5)
    if len(pad) != 2:
        raise BenchError("csa_split.txt needs two points")
    split_current = float(np.diff(current)[0])
    d_leg_h = -np.diff(pad - vgh)[0]
    d_rf_h = np.diff(outh - vgh)[0]
    d_leg_l = -np.diff(pad - vgl)[0]
    d_rf_l = np.diff(corel - vgl)[0]

    # charge amplifiers
    scale, (pad, vgh, outh, cref_h, cref_l) = read_columns(workdir / "csa_ac_h.txt", 5, True)
    point = lambda column: at_frequency(scale, column, F_LOW)
    params["RF_H"], params["CF_H"], params["RIN_H"], params["R_H"] = charge_amplifier(
        point(pad), point(vgh), point(outh), DEFAULTS["R_H"], w_low, d_leg_h, d_rf_h)
    params["C_MH"] = MIDDLE_UNITS_H * abs(point(cref_h).imag) / w_low
    params["C_ML"] = abs(point(cref_l).imag) / w_low

    scale, (pad, vgl, corel, outl) = read_columns(workdir / "csa_ac_l.txt", 4, True)
    point = lambda column: at_frequency(scale, column, F_LOW)
    params["RF_L"], params["CF_L"], params["RIN_L"], params["R_L"] = charge_amplifier(
        point(pad), point(vgl), point(corel), DEFAULTS["R_L"], w_low, d_leg_l, d_rf_l)
    params["TAU_L"] = lag(at_frequency(scale, outl / corel, F_LAG), w_lag)
    figures["split_closure"] = (d_rf_h / params["RF_H"] + d_rf_l / params["RF_L"]) / split_current

    # clamp
    current, (vgh, outh) = read_columns(workdir / "csa_clamp.txt", 2)
    if len(vgh) != 2:
        raise BenchError("csa_clamp.txt needs two points")
    params["X_CLAMP"] = float(outh[0]) - outh_q
    params["RIN_H_CLAMP"] = float(vgh[0] - vgh[1]) / float(np.diff(current)[0])

    # gain stage, its input where the hg amplifier leaves outh
    offset, (vin, outg, vcm_gain) = read_columns(workdir / "gain_dc.txt", 3)
    outg_q = level_interp(offset, outg, outh_q - vcm)
    params["XG_MAX"] = float(np.max(outg)) - outg_q
    scale, (vin, outg) = read_columns(workdir / "gain_ac.txt", 2, True)
    response = outg / vin
    params["GAIN"] = float(at_frequency(scale, response, F_LOW).real)
    params["TAU_GAIN"] = lag(at_frequency(scale, response, F_LAG) / params["GAIN"], w_lag)

    # hold pole, buffer offset and pedestal at two levels above vcm
    scale, (vin, held) = read_columns(workdir / "hold_ac.txt", 2, True)
    params["TAU_HOLD"] = lag(at_frequency(scale, held / vin, F_HOLD), w_hold)
    levels = read_key(workdir / "block_hold.log", "hold_levels", 6)
    in_level = [levels[0] - vcm, levels[3] - vcm]
    offset = [levels[1] - levels[0], levels[4] - levels[3]]
    pedestal = [levels[2] - levels[1], levels[5] - levels[4]]
    params["VH0"] = outg_q + line_through(in_level, offset, outg_q - vcm)
    params["VL0"] = outl_q + line_through(in_level, offset, outl_q - vcm)
    params["PED_H"] = line_through(in_level, pedestal, outg_q - vcm)
    params["PED_L"] = line_through(in_level, pedestal, outl_q - vcm)

    # a swapped current or a broken block gives a value of the wrong sign
    for name, value in params.items():
        if not np.isfinite(value) or (name not in SIGNED and value <= 0):
            raise BenchError(f"{name} = {value:g} from the block runs")
    return params, figures


def read_key(log, key, count):
    if not Path(log).exists():
        raise BenchError(f"{Path(log).name} is missing")
    for line in Path(log).read_text().splitlines():
        if line.startswith(f"{key} = "):
            values = [float(x) for x in line.split(" = ", 1)[1].split()]
            if len(values) != count or not all(np.isfinite(values)):
                raise BenchError(f"{key} in {Path(log).name} is garbled")
            return values
    raise BenchError(f"no {key} in {Path(log).name}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "run"))
    workdir.mkdir(parents=True, exist_ok=True)

    # hold and read instants from the sequencer
    readings, _ = run_model(workdir, "timing", DEFAULTS, [acquisition(Q_HG_CHECK)])
    t_hold = readings[0]["hold"]
    t_read = readings[0]["valid_at"] + 10.0
    stop = t_read + 100.0

    # block runs and the transistor chain, the longest first
    chain = {"base": 0.0, "hg_check": Q_HG_CHECK, "lg_check": Q_LG_CHECK}
    decks = [write_block_deck(workdir, "csa")]
    decks += [write_deck(workdir, name, q, t_hold, t_read, stop) for name, q in chain.items()]
    decks += [write_block_deck(workdir, name) for name in BLOCK_DECKS[1:]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for future in [pool.submit(run_ngspice, workdir, deck) for deck in decks]:
            future.result()
    held = {name: [float(x) for x in (workdir / f"{name}_held.txt").read_text().split()]
            for name in chain}
    for name, values in held.items():
        if len(values) != 2:
            raise BenchError(f"{name}_held.txt is garbled")

    params, figures = block_params(workdir)

    # model at the points of the comparison
    model = {}
    for name, q, column in (("base_h", 0.0, 0), ("base_l", 0.0, 1),
                            ("hg_check", Q_HG_CHECK, 0), ("lg_check", Q_LG_CHECK, 1)):
        result, _ = run_model(workdir, name, params, [acquisition(q, man_range=column)])
        if 0 not in result or "aout" not in result[0]:
            raise BenchError(f"the model gave no valid for {name}")
        model[name] = result[0]["aout"]

    # full scales of the transistor channels at this corner
    hg_fs = (held["hg_check"][0] - held["base"][0]) / Q_HG_CHECK * HG_FULL_SCALE_MIP
    lg_fs = (held["lg_check"][1] - held["base"][1]) / Q_LG_CHECK * LG_FULL_SCALE_MIP
    if hg_fs <= 0 or lg_fs <= 0:
        raise BenchError("a transistor channel gave no signal")
    figures = {
        "err_1mip_pct_fs": 100 * (model["hg_check"] - held["hg_check"][0]) / hg_fs,
        "err_100mip_pct_fs": 100 * (model["lg_check"] - held["lg_check"][1]) / lg_fs,
        "err_base_hg_mv": 1e3 * (model["base_h"] - held["base"][0]),
        "err_base_lg_mv": 1e3 * (model["base_l"] - held["base"][1]),
        "model_1mip_v": model["hg_check"],
        "transistor_1mip_v": held["hg_check"][0],
        "model_100mip_v": model["lg_check"],
        "transistor_100mip_v": held["lg_check"][1],
        "hg_fs_v": hg_fs,
        "lg_fs_v": lg_fs,
        **figures,
        "r_h_kohm": params["R_H"] * 1e-3,
        "r_l_kohm": params["R_L"] * 1e-3,
        "c_mh_pf": params["C_MH"] * 1e12,
        "c_ml_pf": params["C_ML"] * 1e12,
        "rin_h_ohm": params["RIN_H"],
        "rin_h_clamp_ohm": params["RIN_H_CLAMP"],
        "rin_l_kohm": params["RIN_L"] * 1e-3,
        "cf_h_pf": params["CF_H"] * 1e12,
        "rf_h_kohm": params["RF_H"] * 1e-3,
        "cf_l_pf": params["CF_L"] * 1e12,
        "rf_l_kohm": params["RF_L"] * 1e-3,
        "tau_l_ns": params["TAU_L"] * 1e9,
        "x_clamp_v": params["X_CLAMP"],
        "gain": params["GAIN"],
        "tau_gain_ns": params["TAU_GAIN"] * 1e9,
        "xg_max_v": params["XG_MAX"],
        "tau_hold_us": params["TAU_HOLD"] * 1e6,
        "ped_h_mv": params["PED_H"] * 1e3,
        "ped_l_mv": params["PED_L"] * 1e3,
        "vh0_v": params["VH0"],
        "vl0_v": params["VL0"],
        "t_hold_us": t_hold * 1e-3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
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
