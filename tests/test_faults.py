import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "sky130_dc_sc_lv.toml").read_text()).get("fault", [])


def test_faults_are_listed():
    assert FAULTS


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_applies_to_the_tree(fault, tmp_path):
    patch = ROOT / fault["patch"]
    lines = patch.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug"), f"{patch} must say first that it is a deliberate test bug"
    result = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
