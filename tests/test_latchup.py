"""layout/latchup.py on small layouts drawn here: a diffusion whose middle
lies beyond the 20 um reach of its ring fails even though its edge lies near
the ring, which the kit's deck passes."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "latchup.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def ring(cell, layout, x1, y1, x2, y2, width, layers):
    """a tie ring of the given width whose inner edge is x1 y1 x2 y2, in um"""
    for number, datatype in layers:
        index = layout.layer(number, datatype)
        for box in [(x1 - width, y1 - width, x2 + width, y1),
                    (x1 - width, y2, x2 + width, y2 + width),
                    (x1 - width, y1, x1, y2),
                    (x2, y1, x2 + width, y2)]:
            cell.shapes(index).insert(db.DBox(*box))


def draw(path, height, kind="nmos", tie=True):
    """a 200 um long diffusion of the given height in a tie ring 1 um away,
    with the other kind of device and tie kept far inside the rules"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    activ = layout.layer(*ACTIV)
    psd = layout.layer(*PSD)
    nwell = layout.layer(*NWELL)
    # the device under test at the origin
    if kind == "nmos":
        cell.shapes(activ).insert(db.DBox(0, 0, 200, height))
        if tie:
            ring(cell, layout, -1, -1, 201, height + 1, 0.5, [ACTIV, PSD])
        # a small pmos in its well with its tie, far to the right
        cell.shapes(nwell).insert(db.DBox(300, 0, 320, 20))
        cell.shapes(activ).insert(db.DBox(305, 5, 310, 10))
        cell.shapes(psd).insert(db.DBox(305, 5, 310, 10))
        cell.shapes(activ).insert(db.DBox(312, 5, 314, 10))
    else:
        cell.shapes(nwell).insert(db.DBox(-5, -5, 205, height + 5))
        cell.shapes(activ).insert(db.DBox(0, 0, 200, height))
        cell.shapes(psd).insert(db.DBox(0, 0, 200, height))
        if tie:
            ring(cell, layout, -1, -1, 201, height + 1, 0.5, [ACTIV])
        # a small nmos with its substrate tie, far to the right
        cell.shapes(activ).insert(db.DBox(300, 5, 305, 10))
        cell.shapes(activ).insert(db.DBox(307, 5, 309, 10))
        cell.shapes(psd).insert(db.DBox(307, 5, 309, 10))
    layout.write(str(path))


def run(path, cell="block"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), cell],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


def reach(output, rule):
    for line in output.splitlines():
        if line.startswith(f"block {rule}:"):
            return float(line.split(" lies ")[1].split(" um")[0])
    raise AssertionError(f"no {rule} line in {output!r}")


def test_wide_nmos_fails(tmp_path):
    # 50 um fingers: the middle lies 26 um from the ring, whose reach the
    # diffusion's edge touches
    draw(tmp_path / "wide.gds", 50.0)
    code, output = run(tmp_path / "wide.gds")
    assert code == 1, output
    assert "LU.b" in output and "MISSED" in output
    assert reach(output, "LU.b") == pytest.approx(26.0, abs=0.05)


def test_narrow_nmos_passes(tmp_path):
    draw(tmp_path / "narrow.gds", 25.0)
    code, output = run(tmp_path / "narrow.gds")
    assert code == 0, output
    assert reach(output, "LU.b") == pytest.approx(13.5, abs=0.05)


def test_wide_pmos_fails(tmp_path):
    draw(tmp_path / "pmos.gds", 50.0, kind="pmos")
    code, output = run(tmp_path / "pmos.gds")
    assert code == 1, output
    assert reach(output, "LU.a") == pytest.approx(26.0, abs=0.05)


def test_no_tie_fails(tmp_path):
    draw(tmp_path / "untied.gds", 10.0, tie=False)
    code, output = run(tmp_path / "untied.gds")
    assert code == 1, output
    assert "inf um" in output


def test_missing_cell_is_no_pass(tmp_path):
    draw(tmp_path / "narrow.gds", 25.0)
    code, output = run(tmp_path / "narrow.gds", cell="other")
    assert code == 2, output


def test_missing_file_is_no_pass(tmp_path):
    code, _ = run(tmp_path / "absent.gds")
    assert code != 0
