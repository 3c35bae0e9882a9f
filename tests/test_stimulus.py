import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MARK = "benches/stimulus.py"


def load_stimulus():
    spec = importlib.util.spec_from_file_location("stimulus", BENCHES / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def committed_stimulus():
    return sorted(path.name for path in BENCHES.glob("*_stim.inc")) + \
        sorted(path.name for path in BENCHES.glob("*_schedule.json"))


def test_committed_stimulus_is_what_the_generator_writes(tmp_path):
    # the generator reads the product's count from rtl/pha_seq.sv, so a
    # changed count or generator leaves the committed files stale
    load_stimulus().main(["stimulus.py", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written, "the generator wrote nothing"
    stale = [name for name in written
             if not (BENCHES / name).is_file() or (BENCHES / name).read_text() != (tmp_path / name).read_text()]
    assert not stale, f"stale against benches/stimulus.py and rtl/pha_seq.sv: {stale}; run make stimulus"


def test_every_committed_stimulus_file_is_generated(tmp_path):
    load_stimulus().main(["stimulus.py", str(tmp_path)])
    written = {path.name for path in tmp_path.iterdir()}
    orphans = [name for name in committed_stimulus() if name not in written]
    assert not orphans, f"committed but no longer generated: {orphans}"
    unmarked = [name for name in written if MARK not in (BENCHES / name).read_text()]
    assert not unmarked, f"generated files without the generator's mark: {unmarked}"
