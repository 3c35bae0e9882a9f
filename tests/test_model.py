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
    readings, _ = run(tmp_path, events, stop_ns=90000.0, recovery=2400)
    assert 0 not in readings
    assert 1 in readings


def test_peak_time_of_a_parabola():
    t = np.linspace(0, 4e-6, 401)
    v = 1 - ((t - 2.013e-6) / 1e-6) ** 2
    assert bench.peak_time(t, v) == pytest.approx(2.013e-6, rel=1e-6)


def test_hold_pole_recovers_time_constant():
    t = np.arange(0, 6e-6, 2e-9)
    vin = np.where(t > 1e-6, 1.0, 0.0)
    tau = 0.7e-6
    vout = np.where(t > 1e-6, 1 - np.exp(-(t - 1e-6) / tau), 0.0)
    found = bench.hold_pole(t, vin, vout, np.linspace(0.4e-6, 1.0e-6, 61))
    assert found == pytest.approx(tau, abs=0.011e-6)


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
    deck = bench.write_deck(tmp_path, "case", 1.0, 3671.875, 4963.125, 5063.125, False).read_text()
    assert "set num_threads=1" in deck
    assert deck.index("oppoint_tran.inc") < deck.index("meas tran v_hg")
    assert "quit 1" in deck
    assert deck.count(".include") == 4
