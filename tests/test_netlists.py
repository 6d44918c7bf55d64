"""Netlists that must agree: the core and its bench copy with the loops opened, and the wire estimates
and the drawn pins."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# instance: {port position: net in the opened copy}
OPENED = {"xchfb": {2: "fbsp", 3: "fbsn"}, "xcmfb": {5: "vcmc_drv"}, "xg2": {11: "vcms_drv"}}


def instances(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt {name}\b.*?$(.*?)^\.ends", text, re.M | re.S)[1]
    return {line.split()[0]: line.split()[1:] for line in body.split("\n") if line.strip() and not line.startswith("*")}


def test_open_core_matches_core():
    core = instances(ROOT / "circuits/core.spice", "core")
    opened = instances(ROOT / "benches/open_core.spice", "core_open")
    assert core.keys() == opened.keys()
    for name, words in core.items():
        renamed = [OPENED.get(name, {}).get(index, word) for index, word in enumerate(words)]
        assert opened[name] == renamed, name


def test_core_wires_current():
    """circuits/core_wires.spice is what its generator writes from the drawn pins now."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, str(ROOT / "circuits/gen_core_wires.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
