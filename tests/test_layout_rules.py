"""layout/check_rules.py on small layouts, one passing and one failing for each rule."""
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/check_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

WRITER = """
import json, sys
import klayout.db as db
shapes, path = json.loads(sys.argv[1]), sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in shapes:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(path)
"""


def klayout_python():
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    candidate = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True) \
        if Path(candidate).exists() else None
    if probe is None or probe.returncode != 0:
        pytest.fail("no Python with the klayout module: set PYTHON_EXE")
    return candidate


def run(tmp_path, name, shapes):
    python = klayout_python()
    gds = tmp_path / f"{name}.gds"
    shapes = [(*layer, *box) for layer, box in shapes]
    subprocess.run([python, "-c", WRITER, json.dumps(shapes), str(gds)], check=True)
    return subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True)


def tie_and_n_active(reach):
    # substrate tie at the origin, N+ Activ reaching `reach` um to its right
    return [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.03, -0.03, 1.03, 1.03)), (ACTIV, (5, 0, 1 + reach, 1)),
            (NWELL, (30, 0, 40, 10)), (ACTIV, (32, 2, 34, 4))]


def beside(layer, width, length, space, neighbour_width):
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour_width, length))]


def run_beside(layer, width, run, space, neighbour_width, length=20):
    # wide line, with a neighbour of length `run` beside its middle
    start = (length - run) / 2
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, start, width + space + neighbour_width, start + run))]


METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
NARROW = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2}
WIDE_LINE = {1: (0.3, 0.22), 2: (0.39, 0.24), 3: (0.39, 0.24), 4: (0.39, 0.24), 5: (0.39, 0.24)}


def threshold_cases(level):
    """Cases on either side of each threshold of Mn.e and Mn.f, so a slip by a factor of 2 fails."""
    layer, narrow = METALS[level], NARROW[level]
    width, space = WIDE_LINE[level]
    below = space - 0.02
    e_rule, f_rule = f"M{level}.e", f"M{level}.f"
    return {
        f"metal{level}_e_width": (beside(layer, width - 0.02, 5, below, narrow),
                                  beside(layer, width + 0.02, 5, below, narrow), e_rule),
        f"metal{level}_e_run": (run_beside(layer, 0.5, 0.9, below, narrow),
                                run_beside(layer, 0.5, 1.1, below, narrow), e_rule),
        f"metal{level}_e_space": (beside(layer, 0.5, 5, space + 0.01, narrow),
                                  beside(layer, 0.5, 5, space - 0.01, narrow), e_rule),
        f"metal{level}_f_width": (beside(layer, 9.5, 20, 0.5, 0.5), beside(layer, 10.5, 20, 0.5, 0.5), f_rule),
        f"metal{level}_f_run": (run_beside(layer, 12, 9, 0.5, 0.5), run_beside(layer, 12, 11, 0.5, 0.5), f_rule),
        f"metal{level}_f_space": (beside(layer, 12, 20, 0.65, 0.5), beside(layer, 12, 20, 0.55, 0.5), f_rule),
    }


THRESHOLDS = {
    **{name: case for level in METALS for name, case in threshold_cases(level).items()},
    "topmetal2_width": (beside(TOPMETAL2, 4.5, 60, 4.0, 2.0), beside(TOPMETAL2, 5.5, 60, 4.0, 2.0), "TM2.bR"),
    "topmetal2_run": (run_beside(TOPMETAL2, 6, 45, 4.0, 2.0, length=60),
                      run_beside(TOPMETAL2, 6, 55, 4.0, 2.0, length=60), "TM2.bR"),
}

CASES = {
    "lu_b": (tie_and_n_active(19.0), tie_and_n_active(21.0), "LU.b"),
    "metal1": (beside(METAL1, 0.5, 5, 0.22, 0.16) + [(METAL1, (-0.36, 0, -0.2, 1.0))],
               beside(METAL1, 0.5, 5, 0.20, 0.16), "M1.e"),
    "metal2": (beside(METAL2, 0.4, 5, 0.24, 0.2), beside(METAL2, 0.4, 5, 0.22, 0.2), "M2.e"),
    "metal3_10um": (beside(METAL3, 12, 20, 0.6, 0.5), beside(METAL3, 12, 20, 0.5, 0.5), "M3.f"),
    "topmetal2": (beside(TOPMETAL2, 6, 60, 5.0, 2.0), beside(TOPMETAL2, 6, 60, 4.0, 2.0), "TM2.bR"),
    **THRESHOLDS,
}


@pytest.mark.parametrize("case", CASES)
def test_passes(tmp_path, case):
    result = run(tmp_path, case, CASES[case][0])
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("case", CASES)
def test_fails(tmp_path, case):
    result = run(tmp_path, case, CASES[case][1])
    assert result.returncode == 1, result.stdout + result.stderr
    rules = {line.split(":")[0] for line in result.stdout.splitlines() if "violation(s)" not in line}
    assert rules == {CASES[case][2]}, result.stdout
