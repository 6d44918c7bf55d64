"""The kit's rhigh must make thermal noise, or every noise figure of the benches reads low."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def test_rhigh_makes_thermal_noise(tmp_path):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    if shutil.which("ngspice") is None or not root.is_dir():
        pytest.fail("ngspice or the IHP SG13G2 kit is missing")
    osdi = sorted((root / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi)
        + f"setcs sourcepath = ( $sourcepath {root / 'models'} )\n")
    shutil.copy(CASES / "rhigh_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rhigh_noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    figures = dict(re.findall(r"^(resistance|density) = (\S+)", done.stdout, re.M))
    assert set(figures) == {"resistance", "density"}, done.stdout[-2000:] + done.stderr[-2000:]
    resistance = float(figures["resistance"])
    expected = (4 * BOLTZMANN * 300.15 * resistance) ** 0.5
    assert 0.8e6 < resistance < 1.3e6
    assert float(figures["density"]) == pytest.approx(expected, rel=0.1)
