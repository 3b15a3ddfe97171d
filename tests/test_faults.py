import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed():
    assert [path.name for path in PATCHES] == ["liberty_when_swap.patch", "netlist_mult.patch"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_fault_applies_exactly(tmp_path, patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "ogleak", tmp_path / "ogleak")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "offset" not in output and "fuzz" not in output, output
