"""Finger merging of a Magic extraction, on small netlists written here."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

EXTRACTED = """* amp, extracted by Magic
.subckt amp vdd vss in out
Cw0 out vss 1.5e-15
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X4 out out vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=1u pre_layout=0
.ends amp
"""

SCHEMATIC = """* amp
.subckt amp vdd vss in out
xsink out in vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xload out out vdd vdd sg13_lv_pmos w=2u l=1u
.ends amp
"""


def merged(tmp_path):
    (tmp_path / "amp.spice").write_text(EXTRACTED)
    (tmp_path / "amp_schematic.spice").write_text(SCHEMATIC)
    subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "amp.spice"),
                    str(tmp_path / "amp_schematic.spice"), str(tmp_path / "merged.spice")], check=True)
    return (tmp_path / "merged.spice").read_text().splitlines()


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


def test_fingers_become_one_device_named_as_in_the_schematic(tmp_path):
    lines = merged(tmp_path)
    sink = [line for line in lines if line.startswith("xsink")]
    assert len(sink) == 1
    nets, values = fields(sink[0])
    assert nets[1:5] == ["out", "in", "vss", "vss"]
    assert values["ng"] == "3"
    assert abs(float(values["w"]) - 3e-6) < 1e-12
    # the swapped finger adds its source area to the drain side
    assert abs(float(values["ad"]) - 0.6e-12) < 1e-18
    assert abs(float(values["as"]) - 0.3e-12) < 1e-18


def test_shorted_dummy_dropped_and_capacitors_kept(tmp_path):
    lines = merged(tmp_path)
    devices = [line for line in lines if line[:1] in "xX"]
    assert len(devices) == 2
    assert "Cw0 out vss 1.5e-15" in lines
    assert lines[-1] == ".ends amp"
