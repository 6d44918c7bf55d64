"""The functional copy of the kit's cell models that the gate-level power-up test compiles."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

import functional_cells  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "cell_models.v").read_text()


def test_specify_dropped_and_delayed_nets_driven():
    text = functional_cells.functional(CASE)
    assert "specify" not in text and "$setuphold" not in text and "ifnone" not in text
    for pin in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{pin} = {pin};" in text
    # the function itself is kept
    assert "ihp_dff_r (IQ, notifier, delayed_CLK, delayed_D, r, 1'b0);" in text


def test_models_without_specify_fail():
    start, end = CASE.index("\tspecify"), CASE.index("endspecify") + len("endspecify\n")
    with pytest.raises(SystemExit):
        functional_cells.functional(CASE[:start] + CASE[end:])


def test_models_without_delayed_nets_fail():
    with pytest.raises(SystemExit):
        functional_cells.functional(CASE.replace("delayed_", "late_"))
