"""The bench copy of the core with its loops opened must hold the same blocks as the core."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OPENED = {"xchfb": {"outp": "fbsp", "outn": "fbsn"}, "xcmfb": {"vcmc": "vcmc_drv"}}


def instances(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt {name}\b.*?$(.*?)^\.ends", text, re.M | re.S)[1]
    return {line.split()[0]: line.split()[1:] for line in body.split("\n") if line.strip() and not line.startswith("*")}


def test_open_core_matches_core():
    core = instances(ROOT / "circuits/core.spice", "core")
    opened = instances(ROOT / "benches/open_core.spice", "core_open")
    assert core.keys() == opened.keys()
    for name, words in core.items():
        renamed = [OPENED.get(name, {}).get(word, word) for word in words]
        assert opened[name] == renamed, name
