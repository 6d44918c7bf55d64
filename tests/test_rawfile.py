import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cupchop import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_step_known_answer(rc_run, name):
    record = rawfile.read(rc_run / name)
    time, out = record["time"], record["v(out)"]
    expected = 1 - np.exp(-time / 1e-6)
    late = time > 50e-9
    assert np.max(np.abs(out[late] - expected[late])) < 5e-3
    assert abs(np.interp(1e-6, time, out) - 0.632) < 0.01


def test_truncated_binary_fails(rc_run, tmp_path):
    data = (rc_run / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii_fails(rc_run, tmp_path):
    text = (rc_run / "rc_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut)


def test_garbled_header_fails(rc_run, tmp_path):
    text = (rc_run / "rc_ascii.raw").read_text().replace("No. Points:", "No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_text(text)
    with pytest.raises(rawfile.RawError, match="no. points"):
        rawfile.read(bad)


def test_garbled_value_fails(rc_run, tmp_path):
    lines = (rc_run / "rc_ascii.raw").read_text().split("\n")
    index = lines.index("Values:") + 3
    lines[index] = "\tgarbage"
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(rawfile.RawError, match="garbled"):
        rawfile.read(bad)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(empty)
