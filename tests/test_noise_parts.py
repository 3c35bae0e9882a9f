import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_parts  # noqa: E402


def write_raw(folder, entries, total=None, values=None):
    names = ["onoise_total"] + [f"onoise_total_{name}" for name, _ in entries]
    numbers = [total if total is not None else sum(v * v for _, v in entries) ** 0.5]
    numbers += [v for _, v in entries]
    if values is not None:
        numbers = values
    lines = ["Title: test", "Plotname: Integrated Noise", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\tv({name})\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{numbers[0]!r}")
    lines += [f"\t{n!r}" for n in numbers[1:]]
    (folder / "noise_parts.raw").write_text("\n".join(lines) + "\n")


def shares(folder, capsys):
    code = noise_parts.main(["--dir", str(folder)])
    out = capsys.readouterr().out.splitlines()
    return code, [(line.split()[2].rstrip(":"), float(line.split()[3])) for line in out]


MOS = "n.x1.xm1.nsg13_hv_nmos"
RES = "r.x1.rh"


@pytest.mark.parametrize("first, second", [(3e-6, 4e-6), (4e-6, 3e-6)])
def test_mechanisms_add_up_and_rank_in_either_order(tmp_path, capsys, first, second):
    # the device line of a compact model is ignored in favour of its mechanisms
    entries = [(MOS, 9e-3), (MOS + "_flicker", first), (MOS + "_idid thermal", first), (RES, second)]
    write_raw(tmp_path, entries, total=(2 * first ** 2 + second ** 2) ** 0.5)
    code, got = shares(tmp_path, capsys)
    assert code == 0
    mos_share = 100 * 2 * first ** 2 / (2 * first ** 2 + second ** 2)
    expected = sorted([(MOS, mos_share), (RES, 100 - mos_share)], key=lambda x: -x[1])
    assert [name for name, _ in got] == [name for name, _ in expected]
    for (_, share), (_, want) in zip(got, expected):
        assert share == pytest.approx(want, abs=0.06)


def test_shares_of_a_known_split(tmp_path, capsys):
    write_raw(tmp_path, [(RES, 3e-6), ("r.x1.rf", 1e-6)], total=(1e-11) ** 0.5)
    code, got = shares(tmp_path, capsys)
    assert got == [(RES, 90.0), ("r.x1.rf", 10.0)]


@pytest.mark.parametrize("damage", ["missing", "no_total", "short", "text"])
def test_broken_rawfile_fails(tmp_path, capsys, damage):
    if damage == "no_total":
        write_raw(tmp_path, [(RES, 1e-6)], total=0.0)
    elif damage == "short":
        write_raw(tmp_path, [(RES, 1e-6)], values=[1e-6])
    elif damage == "text":
        write_raw(tmp_path, [(RES, 1e-6)], values=[1e-6, "oops"])
    code, got = shares(tmp_path, capsys)
    assert code == 1 and got == []
