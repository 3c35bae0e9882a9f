import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import records  # noqa: E402


def run(tmp_path, events, **options):
    readings, trace = bench.run_model(tmp_path, "case", bench.DEFAULTS, events, **options)
    return readings, trace


def test_typical_gains(tmp_path):
    readings, _ = run(tmp_path, [bench.acquisition(1.0, man_range=0)])
    assert 0.080 < readings[0]["aout"] - bench.DEFAULTS["VH0"] < 0.100
    assert readings[0]["range"] == 0
    readings, _ = run(tmp_path, [bench.acquisition(100.0, man_range=1)])
    assert 0.080 < readings[0]["aout"] - bench.DEFAULTS["VL0"] < 0.100
    assert readings[0]["range"] == 1


def test_auto_range_follows_threshold(tmp_path):
    readings, _ = run(tmp_path, [bench.acquisition(2.0, manual=False)])
    assert readings[0]["range"] == 0
    readings, _ = run(tmp_path, [bench.acquisition(20.0, manual=False)])
    assert readings[0]["range"] == 1


def test_clamp_stops_high_gain_output(tmp_path):
    events = [bench.acquisition(50.0)]
    _, trace = run(tmp_path, events, trace_ns=10.0, stop_ns=6000.0)
    assert np.max(trace[:, 1]) == pytest.approx(bench.DEFAULTS["X_CLAMP"], abs=1e-9)
    assert np.max(trace[:, 2]) <= bench.DEFAULTS["XG_MAX"] + 1e-9


def test_hold_instant_is_the_sequencer_count(tmp_path):
    readings, _ = run(tmp_path, [bench.acquisition(1.0)])
    counts = (readings[0]["hold"] - bench.T_TRIG_NS) / bench.CLK_PERIOD_NS
    assert 84 <= counts <= 87


def test_product_count_ignores_early_trig(tmp_path):
    events = [bench.acquisition(1.0), bench.acquisition(1.0, t0=80000.0)]
    readings, _ = run(tmp_path, events, stop_ns=90000.0, recovery=records.RECOVERY)
    assert 0 not in readings
    assert 1 in readings


def test_records_use_the_sequencer_count():
    text = (bench.ROOT / "rtl" / "pha_seq.sv").read_text()
    assert re.search(rf"parameter int RECOVERY\s*=\s*{records.RECOVERY}\b", text)
    gate = records.GATE_US
    assert any(x < gate for x in records.RATE_INTERVALS_US)
    assert any(x > gate for x in records.RATE_INTERVALS_US)


# synthetic block runs with a known answer

KNOWN = {"R_H": 4200.0, "RF_H": 220e3, "CF_H": 6.3e-12, "RIN_H": 45.0,
         "R_L": 415e3, "RF_L": 877e3, "CF_L": 1.6e-12, "RIN_L": 3800.0}


def write_wrdata(path, scale, *columns):
    rows = []
    for index, x in enumerate(scale):
        row = []
        for column in columns:
            value = column[index]
            if np.iscomplexobj(column):
                row += [x, value.real, value.imag]
            else:
                row += [x, value]
        rows.append(row)
    np.savetxt(path, np.array(rows))


def amplifier_response(omega, leg, rf, cf, rin, pad_share):
    """1 A out of a virtual ground, with pad_share of its voltage on the pad."""
    i_amp = np.full(omega.shape, 1.0 / (1.0 - (pad_share - 1.0) * rin / leg))
    v_in = -rin * i_amp
    v_out = i_amp * rf / (1 + 1j * omega * rf * cf) + v_in
    return pad_share * v_in, v_in, v_out - v_in


def synthetic_runs(path, cf_h=KNOWN["CF_H"]):
    k = KNOWN
    vcm = 1.40
    freq = np.array([1e4, 1e5, 1e6])
    omega = 2 * np.pi * freq
    write_wrdata(path / "csa_op.txt", [0.0], *[[x] for x in (vcm, 1.401, 1.4006, 1.397, 1.3995, 1.3970)])

    # split: both legs end on the same pad voltage
    current = 0.5e-6
    i_h = current * (k["R_L"] + k["RIN_L"]) / (k["R_H"] + k["RIN_H"] + k["R_L"] + k["RIN_L"])
    i_l = current - i_h
    vgh = np.array([1.4006, 1.4006 - i_h * k["RIN_H"]])
    vgl = np.array([1.3995, 1.3995 - i_l * k["RIN_L"]])
    pad = np.array([1.4006, 1.4006 - i_h * (k["RIN_H"] + k["R_H"])])
    outh = vgh + np.array([0.0006, 0.0006 + i_h * k["RF_H"]])
    corel = vgl + np.array([-0.0025, -0.0025 + i_l * k["RF_L"]])
    write_wrdata(path / "csa_split.txt", [0.0, current], pad, vgh, outh, vgl, corel)

    # clamp at 20 ua, 0.25 ohm
    write_wrdata(path / "csa_clamp.txt", [20e-6, 20.5e-6], np.array([1.4005, 1.4005 - 0.25 * 0.5e-6]),
                 np.array([1.700, 1.7003]))

    # charge amplifiers; the outputs are read against ground, so add the virtual ground back
    pad_h, v_h, out_h = amplifier_response(omega, k["R_H"], k["RF_H"], cf_h, k["RIN_H"], 0.97 + 0.05j)
    cref = -1j * omega * 8.45e-12
    write_wrdata(path / "csa_ac_h.txt", freq, pad_h, v_h, out_h + v_h, cref, cref * 0.0787)
    pad_l, v_l, out_l = amplifier_response(omega, k["R_L"], k["RF_L"], k["CF_L"], k["RIN_L"], 0.99 - 0.01j)
    buffer = (out_l + v_l) / (1 + 1j * omega * 32e-9)
    write_wrdata(path / "csa_ac_l.txt", freq, pad_l, v_l, out_l + v_l, buffer)

    # gain stage 3.9 with 40 ns, saturating 1.88 v above its quiescent output
    offset = np.arange(-0.05, 0.6, 0.005)
    outg = np.minimum(vcm + 3.9 * offset, vcm + 0.0039 + 1.88)
    write_wrdata(path / "gain_dc.txt", offset, vcm + offset, outg, np.full_like(offset, vcm))
    write_wrdata(path / "gain_ac.txt", freq, np.ones(3, complex), 3.9 / (1 + 1j * omega * 40e-9))

    # hold pole 0.55 us, offset -0.1 mv, pedestal 0.1 and 0.2 mv at the two levels
    write_wrdata(path / "hold_ac.txt", freq, np.ones(3, complex), 1 / (1 + 1j * omega * 0.55e-6))
    (path / "block_hold.log").write_text(
        "operating point: ok\nhold_levels = 1.4 1.3999 1.4000 1.5 1.4999 1.5001\n")


def test_block_params_recover_known_blocks(tmp_path):
    synthetic_runs(tmp_path)
    params, figures = bench.block_params(tmp_path)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6), name
    assert figures["split_closure"] == pytest.approx(1.0, rel=1e-9)
    assert params["C_MH"] == pytest.approx(8 * 8.45e-12, rel=1e-9)
    assert params["RIN_H_CLAMP"] == pytest.approx(0.25, rel=1e-6)
    assert params["X_CLAMP"] == pytest.approx(0.299, rel=1e-6)
    assert params["TAU_L"] == pytest.approx(32e-9, rel=1e-6)
    assert params["GAIN"] == pytest.approx(3.9, rel=1e-3)
    assert params["TAU_GAIN"] == pytest.approx(40e-9, rel=1e-6)
    assert params["XG_MAX"] == pytest.approx(1.88, abs=1e-6)
    assert params["TAU_HOLD"] == pytest.approx(0.55e-6, rel=1e-6)
    # outg sits 3.9 x 1 mV above vcm, outl 3 mV below it
    assert params["VH0"] == pytest.approx(1.4039 - 0.0001, abs=1e-9)
    assert params["PED_H"] == pytest.approx(0.0001 + 0.0039 / 0.1 * 0.0001, abs=1e-9)
    assert params["VL0"] == pytest.approx(1.3970 - 0.0001, abs=1e-9)
    assert params["PED_L"] == pytest.approx(0.0001 - 0.03 * 0.0001, abs=1e-9)


def test_block_params_follow_a_doubled_capacitor(tmp_path):
    synthetic_runs(tmp_path, cf_h=2 * KNOWN["CF_H"])
    params, _ = bench.block_params(tmp_path)
    assert params["CF_H"] == pytest.approx(2 * KNOWN["CF_H"], rel=1e-6)
    assert params["RF_H"] == pytest.approx(KNOWN["RF_H"], rel=1e-6)


def test_block_params_fail_on_a_swapped_current(tmp_path):
    synthetic_runs(tmp_path)
    data = np.loadtxt(tmp_path / "csa_ac_h.txt")
    data[:, 7:9] *= -1
    np.savetxt(tmp_path / "csa_ac_h.txt", data)
    with pytest.raises(bench.BenchError):
        bench.block_params(tmp_path)


def test_block_params_fail_on_a_missing_run(tmp_path):
    synthetic_runs(tmp_path)
    (tmp_path / "gain_ac.txt").unlink()
    with pytest.raises(bench.BenchError):
        bench.block_params(tmp_path)


def test_block_params_fail_on_a_garbled_run(tmp_path):
    synthetic_runs(tmp_path)
    (tmp_path / "csa_ac_l.txt").write_text("1e4 0.5 nan\n")
    with pytest.raises(bench.BenchError):
        bench.block_params(tmp_path)
    synthetic_runs(tmp_path)
    (tmp_path / "block_hold.log").write_text("hold_levels = 1.4 1.3999\n")
    with pytest.raises(bench.BenchError):
        bench.block_params(tmp_path)


def test_lag_sign_and_size():
    omega = 2 * np.pi * 1e6
    assert bench.lag(1 / (1 + 1j * omega * 40e-9), omega) == pytest.approx(40e-9)
    assert bench.lag(1 / (1 + 1j * omega * 80e-9), omega) == pytest.approx(80e-9)
    assert bench.lag(1 / (1 - 1j * omega * 40e-9), omega) == pytest.approx(-40e-9)


def test_microcontroller_arithmetic():
    cal = {"base_h": 1.40, "base_l": 1.39, "gain_h": 0.090}
    assert records.reading_mip(cal, 98.0, 1.49, False) == pytest.approx(1.0)
    assert records.reading_mip(cal, 98.0, 1.39 + 0.090 * 100 / 98.0, True) == pytest.approx(100.0)
    assert records.allowed_error(1.0) == pytest.approx(0.1)
    assert records.allowed_error(100.0) == pytest.approx(3.0)


def test_failed_ngspice_run_raises(tmp_path):
    deck = tmp_path / "fails.sp"
    deck.write_text("failing deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit 1\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(tmp_path, deck)


def test_deck_checks_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.write_deck(tmp_path, "case", 1.0, 3671.875, 4963.125, 5063.125).read_text()
    assert "set num_threads=1" in deck
    assert deck.index("oppoint_tran.inc") < deck.index("meas tran v_hg")
    assert "quit 1" in deck
    assert deck.count(".include") == 4


@pytest.mark.parametrize("name", bench.BLOCK_DECKS)
def test_block_decks_check_operating_point(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = bench.write_block_deck(tmp_path, name).read_text()
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert "set num_threads=1" in deck
    # a failed operating point leaves the check's inputs at values that fail it
    assert deck.index("let vcm_op = -1") < deck.index("\nop\n") < deck.index("oppoint.inc")
    assert deck.index("oppoint.inc") < deck.index("wrdata")
