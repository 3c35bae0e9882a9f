import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def differences(recovery, system, limits):
    """What signoff/pha_recovery.toml holds apart from pha.toml and its limits."""
    found = []
    for key in ("kind", "kit", "corner", "models"):
        if recovery.get(key) != limits.get(key):
            found.append(key)
    for key in ("library", "cell", "spice"):
        if recovery.get(key) != system.get(key):
            found.append(key)
    return found


def test_recovery_configuration_matches_the_system_one():
    recovery = load(SIGNOFF / "pha_recovery.toml")
    assert differences(recovery, load(SIGNOFF / "pha.toml"), load(SIGNOFF / "pha.limits.toml")) == []


@pytest.mark.parametrize("case, wrong", [
    ("recovery_config_corner.toml", ["corner"]),
    ("recovery_config_cells.toml", ["cell"]),
])
def test_a_drifted_copy_is_named(case, wrong):
    recovery = load(ROOT / "tests" / "cases" / case)
    assert differences(recovery, load(SIGNOFF / "pha.toml"), load(SIGNOFF / "pha.limits.toml")) == wrong
