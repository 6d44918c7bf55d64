#!/usr/bin/env python3
"""Writes a functional copy of the kit's standard-cell Verilog models for Icarus.

Icarus stops on the models' specify blocks ('ifnone with an edge-sensitive path'), and the
flip-flops and latches take their inputs through the delayed_* nets that the $setuphold and
$recrem checks of those blocks drive. The copy drops each specify block and drives every
delayed_* net straight from its pin, so the cells keep their function with no delay.
"""
import re
import sys
from pathlib import Path

SPECIFY = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.S | re.M)
DELAYED_WIRE = re.compile(r"^(\s*)wire\s+([^;]*\bdelayed_[^;]*);", re.M)


def functional(text):
    blocks = len(SPECIFY.findall(text))
    text = SPECIFY.sub("", text)

    def drive(match):
        names = [name.strip() for name in match.group(2).split(",")]
        assigns = [f"{match.group(1)}assign {name} = {name[len('delayed_'):]};"
                   for name in names if name.startswith("delayed_")]
        return match.group(0) + "\n" + "\n".join(assigns)

    text, wires = DELAYED_WIRE.subn(drive, text)
    if blocks == 0 or "specify" in text:
        raise SystemExit("functional_cells: the models' specify blocks are not where expected")
    if wires == 0 or re.search(r"\$setuphold|\$recrem", text):
        raise SystemExit("functional_cells: delayed nets or timing checks left in the models")
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: functional_cells.py KIT_MODELS.v OUT.v")
    source, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.write_text(f"// Functional copy of {source}, written by rtl/tb/functional_cells.py\n"
                   + functional(source.read_text()))


if __name__ == "__main__":
    main()
