"""Glue between signoff's bench runs and the measurements."""
import os
import sys
from pathlib import Path

from . import rawfile
from .measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set") from None


def vector(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise MeasureError(f"the record has no vector {name}") from None


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure, raw_name):
    """Read RAW_NAME from the run folder, print measure(record, vdd) as figures, exit 1 on any failure."""
    try:
        record = rawfile.read(run_folder() / raw_name)
        report(measure(record, supply()))
    except (MeasureError, rawfile.RawError, OSError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
