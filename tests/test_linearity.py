import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402

CHARGES = [0, 0.1, 0.2, 0.5, 1, 2, 3, 5, 7, 10, 12, 20, 30, 50, 100, 200, 500, 700, 1000]
HG_GAIN = 0.09  # V per MIP
LG_GAIN = 0.0009


def write_points(folder, hg=None, lg=None, drop=None, extra=None, header=None, hg_gain=HG_GAIN):
    hg = hg or {}
    lg = lg or {}
    lines = [header or "mip v_hg v_lg"]
    for mip in CHARGES:
        if mip == drop:
            continue
        v_hg = 1.40 + min(hg_gain * mip, 1.1) + hg.get(mip, 0.0)
        v_lg = 1.38 + LG_GAIN * mip + lg.get(mip, 0.0)
        lines.append(f"{mip} {v_hg:.8f} {v_lg:.8f}")
    if extra:
        lines.append(extra)
    (folder / "points.txt").write_text("\n".join(lines) + "\n")


def run(folder, capsys, ratio=HG_GAIN / LG_GAIN):
    ratio_file = folder / "ratio.json"
    if ratio is not None:
        ratio_file.write_text(json.dumps({"range_ratio": ratio}))
    code = linearity.main(["--dir", str(folder), "--ratio", str(ratio_file)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {k: float(v) for k, v in values.items()}


def test_straight_lines_have_no_inl(tmp_path, capsys):
    write_points(tmp_path)
    code, got = run(tmp_path, capsys)
    assert code == 0
    assert got["inl_hg_pct_fs"] == pytest.approx(0.0, abs=1e-5)
    assert got["inl_lg_pct_fs"] == pytest.approx(0.0, abs=1e-5)
    assert got["lg_gain_12_mv_per_mip"] == pytest.approx(0.9)
    assert got["hg_gain_1_mv_per_mip"] == pytest.approx(90.0)
    assert got["lg_gain_step_pct"] == pytest.approx(0.0, abs=1e-6)


def fitted_inl(charges, bump_at, bump, top, gain):
    # the same least-squares line, computed here for a single bump
    import statistics
    xs = [m for m in charges]
    ys = [gain * m + (bump if m == bump_at else 0.0) for m in xs]
    mx, my = statistics.mean(xs), statistics.mean(ys)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    offset = my - slope * mx
    return 100 * max(abs(y - offset - slope * x) for x, y in zip(xs, ys)) / (slope * top)


def test_known_bump_gives_known_inl(tmp_path, capsys):
    write_points(tmp_path, hg={5: 0.009})
    code, got = run(tmp_path, capsys)
    hg_charges = [m for m in CHARGES if 0.1 <= m <= 10]
    expected = fitted_inl(hg_charges, 5, 0.009, 10, HG_GAIN)
    assert got["inl_hg_pct_fs"] == pytest.approx(expected, rel=1e-4)
    assert 0.8 < got["inl_hg_pct_fs"] < 1.0


def test_double_bump_doubles_inl(tmp_path, capsys):
    write_points(tmp_path, lg={200: 0.005})
    single = run(tmp_path, capsys)[1]["inl_lg_pct_fs"]
    write_points(tmp_path, lg={200: 0.010})
    double = run(tmp_path, capsys)[1]["inl_lg_pct_fs"]
    assert double == pytest.approx(2 * single, rel=0.02)


@pytest.mark.parametrize("small, large", [(2, 7), (7, 2)])
def test_worst_residual_in_either_order(tmp_path, capsys, small, large):
    write_points(tmp_path, hg={small: 0.002, large: -0.006})
    code, got = run(tmp_path, capsys)
    write_points(tmp_path, hg={large: -0.006})
    alone = run(tmp_path, capsys)[1]["inl_hg_pct_fs"]
    assert got["inl_hg_pct_fs"] == pytest.approx(alone, rel=0.15)
    assert got["inl_hg_pct_fs"] > 0.4


def test_inverted_channel_fails(tmp_path, capsys):
    write_points(tmp_path, hg_gain=-HG_GAIN)
    code, got = run(tmp_path, capsys)
    assert code == 1 and got == {}


def test_clamp_step_shows_in_lg_gain(tmp_path, capsys):
    write_points(tmp_path, lg={30: -30 * LG_GAIN * 0.015})
    code, got = run(tmp_path, capsys)
    assert got["lg_gain_step_pct"] == pytest.approx(-1.5, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "baseline", "few", "garbled", "unmeasured", "header"])
def test_broken_input_fails(tmp_path, capsys, damage):
    if damage == "baseline":
        write_points(tmp_path, drop=0)
    elif damage == "few":
        write_points(tmp_path, drop=0.2)
        path = tmp_path / "points.txt"
        lines = [l for l in path.read_text().splitlines() if not l.startswith(("0.5 ", "1 "))]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "garbled":
        write_points(tmp_path, extra="3.5 1.7 x")
    elif damage == "unmeasured":
        write_points(tmp_path, extra="4 -99 1.38")
    elif damage == "header":
        write_points(tmp_path, header="charge hg lg")
    code, got = run(tmp_path, capsys)
    assert code == 1 and got == {}


def test_lg_inl_known_answer(tmp_path, capsys):
    # 9 mV (1 % of the 0.9 V full scale) on the 1000 MIP point alone; the
    # least-squares line over the ten low-gain charges leaves 0.4054 % FS
    write_points(tmp_path, lg={1000: 0.009})
    code, got = run(tmp_path, capsys)
    assert code == 0
    assert got["inl_lg_pct_fs"] == pytest.approx(0.40537, abs=0.0005)


def test_lg_inl_known_answer_mid_range(tmp_path, capsys):
    write_points(tmp_path, lg={500: 0.0045})
    code, got = run(tmp_path, capsys)
    assert got["inl_lg_pct_fs"] == pytest.approx(0.42399, abs=0.0005)


def test_straight_lines_read_without_error(tmp_path, capsys):
    write_points(tmp_path)
    code, got = run(tmp_path, capsys)
    assert code == 0
    assert got["lg_ratio_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert got["lg_error_12_pct"] == pytest.approx(0.0, abs=1e-6)
    assert "lg_error_10_pct" not in got


def test_lg_reading_error_is_signed_and_scaled(tmp_path, capsys):
    write_points(tmp_path, lg={500: 500 * LG_GAIN * 0.01})
    code, got = run(tmp_path, capsys)
    assert got["lg_error_500_pct"] == pytest.approx(1.0, rel=1e-6)
    assert got["lg_error_700_pct"] == pytest.approx(0.0, abs=1e-6)
    assert got["lg_ratio_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_wrong_ratio_shows_in_every_reading(tmp_path, capsys):
    write_points(tmp_path)
    code, got = run(tmp_path, capsys, ratio=1.02 * HG_GAIN / LG_GAIN)
    assert got["lg_error_30_pct"] == pytest.approx(2.0, rel=1e-6)
    assert got["lg_ratio_error_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("larger, smaller", [(20, 700), (700, 20)])
def test_worst_lg_reading_in_either_order(tmp_path, capsys, larger, smaller):
    write_points(tmp_path, lg={larger: -larger * LG_GAIN * 0.02, smaller: smaller * LG_GAIN * 0.01})
    code, got = run(tmp_path, capsys)
    assert got["lg_ratio_error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_missing_ratio_fails(tmp_path, capsys):
    write_points(tmp_path)
    code, got = run(tmp_path, capsys, ratio=None)
    assert code == 1 and got == {}
