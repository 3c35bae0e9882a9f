import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
DECK = HERE / "cases" / "loopgain_known.sp"
METHOD = HERE.parent / "benches" / "loopgain.inc"


def run(tmp_path, sign=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = DECK.read_text().replace(".include ../../benches/loopgain.inc", f".include {METHOD}")
    if sign < 0:
        deck = deck.replace("gm1 o_x 0 inn 0 1m", "gm1 0 o_x inn 0 1m")
    path = tmp_path / "loop.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(l for l in done.stdout.splitlines() if l.startswith("pm = "))
    fields = line.split()
    return float(fields[2]), int(float(fields[5])), float(fields[8])


def test_known_loop_margin_and_crossing(tmp_path):
    # direct return ratio of the same loop: 53.0 degrees at 30.28 MHz
    pm, ok, ugf = run(tmp_path)
    assert ok == 1
    assert pm == pytest.approx(53.0, abs=0.5)
    assert ugf == pytest.approx(30.28, rel=0.01)


def test_positive_feedback_gives_no_margin(tmp_path):
    pm, ok, ugf = run(tmp_path, sign=-1)
    assert ok == 0
