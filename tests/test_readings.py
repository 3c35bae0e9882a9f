import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readings  # noqa: E402

SCHEDULE = json.loads((Path(readings.HERE) / "chain_schedule.json").read_text())["acquisitions"]
BASE_HG = 1.40
BASE_LG = 1.38
GAIN = 0.090  # V per MIP on the high-gain range
RATIO = 100.0


def ideal_volts(row):
    if row["expected_range"]:
        return BASE_LG + row["mip"] * GAIN / RATIO
    return BASE_HG + row["mip"] * GAIN


def write_readings(folder, volts=None, ranges=None, drop=None, extra=None, header=None):
    volts = volts or {}
    ranges = ranges or {}
    lines = [header or " ".join(readings.COLUMNS)]
    for index, row in enumerate(SCHEDULE, 1):
        if index == drop:
            continue
        v = volts.get(row["name"], ideal_volts(row))
        r = ranges.get(row["name"], row["expected_range"])
        lines.append(f"{index} {1e-6 * index:.4e} {v:.7f} {1.2 * r:.3f} {0.1 * index:.3f} 1.2")
    if extra:
        lines.append(extra)
    (folder / "readings.txt").write_text("\n".join(lines) + "\n")


def write_ratio(folder, ratio=RATIO):
    path = folder / "ratio.json"
    path.write_text(json.dumps({"range_ratio": ratio}))
    return path


def figures(folder, capsys, bench="chain", ratio=RATIO):
    code = readings.main([bench, "--dir", str(folder), "--ratio", str(write_ratio(folder, ratio))])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {k: float(v) for k, v in values.items()}


def test_ideal_readings_read_back_exactly(tmp_path, capsys):
    write_readings(tmp_path)
    code, got = figures(tmp_path, capsys)
    assert code == 0
    assert got["error_ratio"] == pytest.approx(0.0, abs=1e-4)
    assert got["range_errors"] == 0
    assert got["read_p5_mip"] == pytest.approx(5.0, rel=1e-5)
    assert got["read_p900_mip"] == pytest.approx(900.0, rel=1e-5)
    assert got["gain_hg_mv_per_mip"] == pytest.approx(90.0)


def test_known_error_gives_known_ratio(tmp_path, capsys):
    # 5.3 MIP read for 5 MIP: 0.3 over an allowed 0.15
    write_readings(tmp_path, volts={"p5": BASE_HG + 5.3 * GAIN})
    code, got = figures(tmp_path, capsys)
    assert code == 0
    assert got["error_ratio"] == pytest.approx(2.0, rel=1e-4)


def test_small_pulse_uses_the_floor_of_0_1_mip(tmp_path, capsys):
    # 0.15 MIP read for 0.1 MIP: 0.05 over the 0.1 MIP floor, not over 3 %
    write_readings(tmp_path, volts={"p0_1": BASE_HG + 0.15 * GAIN})
    code, got = figures(tmp_path, capsys)
    assert got["error_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_calibration_off_by_two_is_caught(tmp_path, capsys):
    write_readings(tmp_path, volts={"cal_1": BASE_HG + 2 * GAIN})
    code, got = figures(tmp_path, capsys)
    assert got["read_p5_mip"] == pytest.approx(2.5, rel=1e-4)
    assert got["error_ratio"] > 10


def test_swapped_sign_is_caught(tmp_path, capsys):
    write_readings(tmp_path, volts={"p1": BASE_HG - 1.0 * GAIN})
    code, got = figures(tmp_path, capsys)
    assert got["read_p1_mip"] == pytest.approx(-1.0, rel=1e-4)
    assert got["error_ratio"] == pytest.approx(20.0, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1.2, 0.6), (0.6, 1.2)])
def test_worst_is_taken_in_either_order(tmp_path, capsys, first, second):
    # errors as shares of the allowed error on p1 and p5
    write_readings(tmp_path, volts={"p1": BASE_HG + (1 + 0.1 * first) * GAIN,
                                    "p5": BASE_HG + (5 + 0.15 * second) * GAIN})
    code, got = figures(tmp_path, capsys)
    assert got["error_ratio"] == pytest.approx(max(first, second), rel=1e-3)


def test_wrong_range_is_counted_and_read_as_reported(tmp_path, capsys):
    # 50 MIP left on the high-gain range reads the saturated high-gain level
    write_readings(tmp_path, volts={"p50": 2.45}, ranges={"p50": 0})
    code, got = figures(tmp_path, capsys)
    assert got["range_errors"] == 1
    assert got["read_p50_mip"] == pytest.approx((2.45 - BASE_HG) / GAIN, rel=1e-4)


def test_low_gain_reading_scales_by_ratio(tmp_path, capsys):
    write_readings(tmp_path, volts={"p900": BASE_LG + 900 * 1.02 * GAIN / RATIO})
    code, got = figures(tmp_path, capsys)
    assert got["read_p900_mip"] == pytest.approx(918.0, rel=1e-4)
    assert got["error_ratio"] == pytest.approx(18.0 / 27.0, rel=1e-3)


def test_vgh_excursions_are_reported_for_50_and_900(tmp_path, capsys):
    write_readings(tmp_path)
    code, got = figures(tmp_path, capsys)
    index_50 = [r["name"] for r in SCHEDULE].index("p50") + 1
    assert got["vgh_mean_50_mv"] == pytest.approx(0.1 * index_50)


@pytest.mark.parametrize("damage", ["missing_file", "dropped_row", "garbled", "no_valid",
                                    "header", "duplicate"])
def test_broken_input_fails(tmp_path, capsys, damage):
    if damage == "missing_file":
        pass
    elif damage == "dropped_row":
        write_readings(tmp_path, drop=3)
    elif damage == "garbled":
        write_readings(tmp_path, extra="9 oops 1.4 0 0 1.2")
    elif damage == "no_valid":
        write_readings(tmp_path)
        path = tmp_path / "readings.txt"
        lines = path.read_text().splitlines()
        fields = lines[4].split()
        fields[1] = "-1"
        lines[4] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "header":
        write_readings(tmp_path, header="index v_adc")
    elif damage == "duplicate":
        write_readings(tmp_path, extra=f"1 1e-6 1.4 0 0 1.2")
    code, got = figures(tmp_path, capsys)
    assert code == 1
    assert got == {}


def write_ratio_readings(folder, lg_gain=0.0009):
    schedule = json.loads((Path(readings.HERE) / "range_ratio_schedule.json").read_text())
    volts = {"base_hg": 1.40, "base_lg": 1.38, "cal_1": 1.49, "lg_100": 1.38 + 100 * lg_gain}
    lines = [" ".join(readings.COLUMNS)]
    for index, row in enumerate(schedule["acquisitions"], 1):
        lines.append(f"{index} 1e-6 {volts[row['name']]} 0 0 1.2")
    (folder / "readings.txt").write_text("\n".join(lines) + "\n")


def test_range_ratio_known_answer(tmp_path, capsys):
    write_ratio_readings(tmp_path)
    code, got = figures(tmp_path, capsys, bench="range_ratio")
    assert code == 0
    assert got["range_ratio"] == pytest.approx(100.0, rel=1e-6)
    assert got["range_ratio_change_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("committed, change", [(99.0, 1.0101), (101.0, 0.9901)])
def test_range_ratio_change_against_committed(tmp_path, capsys, committed, change):
    write_ratio_readings(tmp_path)
    code, got = figures(tmp_path, capsys, bench="range_ratio", ratio=committed)
    assert got["range_ratio_change_pct"] == pytest.approx(change, rel=1e-3)


def test_range_ratio_change_follows_the_low_gain(tmp_path, capsys):
    write_ratio_readings(tmp_path, lg_gain=0.0009 * 1.005)
    code, got = figures(tmp_path, capsys, bench="range_ratio")
    assert got["range_ratio"] == pytest.approx(100.0 / 1.005, rel=1e-6)
    assert got["range_ratio_change_pct"] == pytest.approx(100 * (1 - 1 / 1.005), rel=1e-4)
