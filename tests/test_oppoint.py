import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
DECK = HERE / "cases" / "oppoint.sp"
CHECK = HERE.parent / "benches" / "oppoint.inc"


def run(tmp_path, vcm, ib):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = DECK.read_text()
    deck = deck.replace(".param vcm_level=1.40 ib_level=10u", f".param vcm_level={vcm} ib_level={ib}")
    deck = deck.replace(".include ../../benches/oppoint.inc", f".include {CHECK}")
    path = tmp_path / "oppoint.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=60)
    return done.returncode, done.stdout


@pytest.mark.parametrize("vcm", [1.40, 1.27, 1.49])  # typical, ff at -40 C, ss at 85 C
def test_right_operating_point_passes(tmp_path, vcm):
    code, out = run(tmp_path, vcm, "10u")
    assert code == 0
    assert "figure_after_check = 1" in out


@pytest.mark.parametrize("vcm, ib", [
    (0.38, "10u"),   # vcm filter left far off by a transient operating point
    (1.24, "10u"),
    (1.60, "10u"),
    (1.40, "0.5u"),  # reference that never started
    (1.40, "20u"),
])
def test_wrong_operating_point_stops_the_run(tmp_path, vcm, ib):
    code, out = run(tmp_path, vcm, ib)
    assert code == 1
    assert "figure_after_check" not in out
    assert "no figures" in out
