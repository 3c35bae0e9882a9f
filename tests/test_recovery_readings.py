import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readings  # noqa: E402

BASE_HG = 1.40
BASE_LG = 1.38
GAIN = 0.080


def accepted(bench):
    schedule = json.loads((Path(readings.HERE) / f"{bench}_schedule.json").read_text())["acquisitions"]
    return [row for row in schedule if not row.get("ignored")]


def ignored_indices(bench):
    schedule = json.loads((Path(readings.HERE) / f"{bench}_schedule.json").read_text())["acquisitions"]
    return [index for index, row in enumerate(schedule, 1) if row.get("ignored")]


def write_ignored(folder, rises):
    lines = ["index valid_rises"] + [f"{index} {count}" for index, count in rises.items()]
    (folder / "ignored.txt").write_text("\n".join(lines) + "\n")


def write_readings(folder, bench, late_mip=1.0, late_range=0, drop=None, track=BASE_HG):
    lines = [" ".join(readings.COLUMNS)]
    for index, row in enumerate(accepted(bench), 1):
        if index == drop:
            continue
        if row["name"] == "p1":
            volts, ranged = BASE_HG + late_mip * GAIN, late_range
        elif row["expected_range"]:
            volts, ranged = BASE_LG + row["mip"] * GAIN / 100, 1
        else:
            volts, ranged = BASE_HG + row["mip"] * GAIN, 0
        lines.append(f"{index} {1e-6 * index:.4e} {volts:.7f} {1.2 * ranged:.3f} 0.1 1.2")
    (folder / "readings.txt").write_text("\n".join(lines) + "\n")
    if track is not None:
        (folder / "track.txt").write_text(f"aout_track_v = {track}\n")
    if bench == "recovery":
        write_ignored(folder, {index: 0 for index in ignored_indices(bench)})


def figures(folder, capsys, bench):
    code = readings.main([bench, "--dir", str(folder)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {k: float(v) for k, v in values.items()}


@pytest.mark.parametrize("bench", ["recovery", "recovery_sweep"])
def test_exact_reading_has_no_error(tmp_path, capsys, bench):
    write_readings(tmp_path, bench)
    code, values = figures(tmp_path, capsys, bench)
    assert code == 0
    assert values["recovery_error_mip"] == pytest.approx(0, abs=1e-6)
    assert values["gain_hg_mv_per_mip"] == pytest.approx(80, rel=1e-6)


@pytest.mark.parametrize("late", [1.25, 0.75])
def test_error_is_the_size_of_either_sign(tmp_path, capsys, late):
    write_readings(tmp_path, "recovery", late_mip=late)
    code, values = figures(tmp_path, capsys, "recovery")
    assert code == 0
    assert values["read_p1_mip"] == pytest.approx(late, rel=1e-6)
    assert values["recovery_error_mip"] == pytest.approx(0.25, rel=1e-6)


def test_the_ignored_trigs_have_no_row(tmp_path):
    assert [row["name"] for row in accepted("recovery")] == ["cal_1", "p1000", "p1"]
    assert ignored_indices("recovery") == [3, 4, 5]


def test_no_valid_after_the_ignored_trigs(tmp_path, capsys):
    write_readings(tmp_path, "recovery")
    code, values = figures(tmp_path, capsys, "recovery")
    assert code == 0
    assert values["early_valid_rises"] == 0
    assert values["valid_rises_early"] == 0
    assert values["valid_rises_between"] == 0
    assert values["valid_rises_late"] == 0


@pytest.mark.parametrize("rises, total", [({3: 1, 4: 1, 5: 0}, 2), ({3: 0, 4: 1, 5: 0}, 1), ({3: 2, 4: 0, 5: 1}, 3)])
def test_valid_rises_of_every_ignored_trig_are_summed(tmp_path, capsys, rises, total):
    write_readings(tmp_path, "recovery")
    write_ignored(tmp_path, rises)
    code, values = figures(tmp_path, capsys, "recovery")
    assert code == 0
    assert values["early_valid_rises"] == total


@pytest.mark.parametrize("rises", [{3: 0, 4: 0}, {4: 0, 5: 0}, {3: 0, 4: 0, 5: -1}, {3: 0, 4: 0, 5: 0, 6: 0}])
def test_unread_or_missing_ignored_trig_fails(tmp_path, capsys, rises):
    write_readings(tmp_path, "recovery")
    write_ignored(tmp_path, rises)
    assert figures(tmp_path, capsys, "recovery")[0] == 1


def test_missing_ignored_file_fails(tmp_path, capsys):
    write_readings(tmp_path, "recovery")
    (tmp_path / "ignored.txt").unlink()
    assert figures(tmp_path, capsys, "recovery")[0] == 1


def test_garbled_ignored_line_fails(tmp_path, capsys):
    write_readings(tmp_path, "recovery")
    (tmp_path / "ignored.txt").write_text("index valid_rises\n3 0\n4 none\n5 0\n")
    assert figures(tmp_path, capsys, "recovery")[0] == 1


def test_missing_track_baseline_fails(tmp_path, capsys):
    write_readings(tmp_path, "recovery", track=None)
    assert figures(tmp_path, capsys, "recovery")[0] == 1


def test_track_baseline_without_pedestal_only_scales_the_error(tmp_path, capsys):
    # readings carry a 4 mV hold pedestal that the track level lacks: the
    # 1 MIP gain reads 84 mV instead of 80, and a 0.25 MIP error 0.25 * 80 / 84
    write_readings(tmp_path, "recovery", late_mip=1.25, track=BASE_HG - 0.004)
    code, values = figures(tmp_path, capsys, "recovery")
    assert code == 0
    assert values["gain_hg_mv_per_mip"] == pytest.approx(84, rel=1e-6)
    assert values["recovery_error_mip"] == pytest.approx(0.25 * 80 / 84, rel=1e-6)


def test_late_reading_in_low_gain_fails(tmp_path, capsys):
    write_readings(tmp_path, "recovery", late_range=1)
    assert figures(tmp_path, capsys, "recovery")[0] == 1


def test_missing_acquisition_fails(tmp_path, capsys):
    write_readings(tmp_path, "recovery", drop=3)
    assert figures(tmp_path, capsys, "recovery")[0] == 1
