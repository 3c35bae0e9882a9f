import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_table  # noqa: E402

NAMES = [name for name, _ in mismatch_table.FIGURES]


def write_samples(folder, ratios, drop=None, garble=None, corner="tt"):
    for index, ratio in enumerate(ratios, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir()
        lines = ["operating point: vcm 1.40 V, master bias 10 uA"]
        for name in NAMES:
            if (index, name) == drop:
                continue
            value = ratio if name == "ratio" else 1.0 + 0.001 * index
            text = "x1" if (index, name) == garble else f"{value:.9g}"
            lines.append(f"{name} = {text}")
        (run / "run.log").write_text("\n".join(lines) + "\n")


def table(folder, capsys, corner="tt"):
    code = mismatch_table.main([str(folder), "--corner", corner])
    out = capsys.readouterr().out
    rows = {}
    for line in out.splitlines()[2:]:
        fields = line.split()
        rows[fields[-3]] = (float(fields[-2]), float(fields[-1]))
    return code, rows


def test_known_spread(tmp_path, capsys):
    ratios = [99.0, 100.0, 101.0, 100.0]
    write_samples(tmp_path, ratios)
    code, rows = table(tmp_path, capsys)
    assert code == 0
    mean, sigma = rows["ratio"]
    assert mean == pytest.approx(100.0)
    assert sigma == pytest.approx(100 * statistics.stdev(ratios) / 100.0, abs=1e-3)
    assert sigma == pytest.approx(0.8165, abs=1e-3)


def test_spread_doubles_with_doubled_deviations(tmp_path, capsys):
    for name, ratios in (("a", [99.5, 100.5, 100.0]), ("b", [99.0, 101.0, 100.0])):
        (tmp_path / name).mkdir()
        write_samples(tmp_path / name, ratios)
    single = table(tmp_path / "a", capsys)[1]["ratio"][1]
    double = table(tmp_path / "b", capsys)[1]["ratio"][1]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_only_the_named_corner(tmp_path, capsys):
    write_samples(tmp_path, [99.0, 100.0, 101.0])
    code, rows = table(tmp_path, capsys, corner="fast_hot")
    assert code == 1 and rows == {}


@pytest.mark.parametrize("damage", ["dropped", "garbled", "few"])
def test_broken_samples_fail(tmp_path, capsys, damage):
    if damage == "dropped":
        write_samples(tmp_path, [99.0, 100.0, 101.0], drop=(2, "ratio"))
    elif damage == "garbled":
        write_samples(tmp_path, [99.0, 100.0, 101.0], garble=(3, "hg_gain_ratio"))
    else:
        write_samples(tmp_path, [99.0, 100.0])
    code, rows = table(tmp_path, capsys)
    assert code == 1 and rows == {}
