"""Every planted fault still applies to the tree it is planted in."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies(patch):
    with open(patch) as text:
        result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-d", str(ROOT)], stdin=text,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_four_faults_are_planted():
    assert len(PATCHES) == 4
