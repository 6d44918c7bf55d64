#!/usr/bin/env python3
"""Block testbenches at the crossings of the specification's ranges that the locked corners leave out."""
import argparse
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cupchop.toml"
BLOCKS = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.passives}, cap {self.passives}, hbt {self.passives}"


CROSSINGS = [
    Crossing("ss_cold_hv", "ss", 1.32, -20, "wcs"),
    Crossing("ff_hot_lv", "ff", 1.08, 110, "bcs"),
    Crossing("ss_hot_bcs", "ss", 1.08, 110, "bcs"),
    Crossing("ff_cold_wcs", "ff", 1.32, -20, "wcs"),
]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
FIGURE = re.compile(r"(?m)^[ \t]*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)[ \t]*(\S*)")


@dataclasses.dataclass
class Result:
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""


def settings():
    config = tomllib.loads(CONFIG.read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())
    return config, locked.get("corner", [])


def check_crossings(corners):
    """Stop if a crossing is one of the locked corners, since signoff already runs it."""
    for crossing in CROSSINGS:
        for corner in corners:
            same = (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ")) == (
                crossing.process, crossing.vdd, crossing.temp, crossing.passives)
            if same:
                sys.exit(f"crossing {crossing.name} is the locked corner {corner['name']}")


def benches(config):
    """Every block testbench: those named in the configuration and any other deck in benches/blocks."""
    found = {}
    for entry in config.get("bench", []):
        deck = ROOT / entry.get("deck", "")
        if deck.parent == BLOCKS:
            found[deck.stem] = deck
    for deck in sorted(BLOCKS.glob("*.sp")):
        found.setdefault(deck.stem, deck)
    return found


def model_header(crossing, spice):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    sections = {"MOSlv": f"mos_{crossing.process}", "MOShv": f"mos_{crossing.process}", "RES": f"res_{crossing.passives}",
                "CAP": f"cap_{crossing.passives}", "HBT": f"hbt_{crossing.passives}", "DIO": f"dio_{crossing.process}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib"]
    lines += [f".option seed=1 {spice.get('options', '')}", f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    lines += [f'.include "{os.path.expandvars(path)}"' for path in spice.get("include", [])]
    return "\n".join(lines)


def write_init(spice):
    """The same start-up file as signoff's: one thread, the kit's compiled models, the project on the source path."""
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"osdi '{ROOT / path}'" for path in spice.get("osdi", [])]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )", *map(str, spice.get("init", []))]
    folder = BUILD / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def instantiated(text):
    """Subcircuit names of the instance lines outside .control blocks."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text.replace("\n+", " "))
    names = []
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0].lower() == "x":
            names.append(words[-1].lower())
    return names


def deck_body(deck, cell_files):
    """The deck less its title and .end, with $ROOT filled in and the library cells' own files left out."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck.read_text(errors="replace"))
    lines, included = [], []
    for line in text.split("\n")[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = deck.parent / match[1] if (deck.parent / match[1]).exists() else ROOT / match[1]
            if target.resolve() in cell_files.values():
                continue
            line = f'.include "{target.resolve()}"'
            included.append(target.resolve())
        lines.append(line)
    return "\n".join(lines), included


def cells_netlist(deck_text, included, cell_files):
    """The library cells that the deck reaches, each from its schematic."""
    todo = instantiated(deck_text) + [name for path in included if path.exists() for name in instantiated(path.read_text())]
    reached = []
    while todo:
        name = todo.pop(0)
        if name in cell_files and name not in reached:
            reached.append(name)
            todo += instantiated(cell_files[name].read_text())
    return "\n".join(["* library cells"] + [cell_files[name].read_text() for name in reached])


def judge(log, code):
    result = Result()
    for name, value, rest in FIGURE.findall(log):
        if rest != "bytes.":
            result.figures.setdefault(name.lower(), []).append(float(value))
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    failed = [match[1] or match[2] for match in FAILED_MEASURE.finditer(log)]
    if errors:
        result.failure = errors[0][:120]
    elif code:
        result.failure = f"ngspice exit code {code}"
    elif failed:
        result.failure = "failed measure " + ", ".join(dict.fromkeys(failed))
    elif not result.figures:
        result.failure = "no figure printed"
    return result


def run(name, deck, crossing, header, cell_files, init):
    folder = BUILD / crossing.name / name
    folder.mkdir(parents=True, exist_ok=True)
    body, included = deck_body(deck, cell_files)
    (folder / "cells.spice").write_text(cells_netlist(body, included, cell_files) + "\n")

    # The last .param vdd wins, as in signoff's decks, over any default that a deck holds.
    text = f"* {name} at {crossing}\n{header}\n.include cells.spice\n{body}\n.param vdd={crossing.vdd:g}\n.end\n"
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + "\n" + done.stderr
    (folder / "run.log").write_text(log)
    return judge(log, done.returncode)


def shown(values):
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g} .. {high:.5g}"


def simple_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def write_table(results, skipped):
    text = ["Block testbenches at the crossings", "==================================", "",
            "These are schematic runs of the block testbenches in ``benches/blocks``, made with ``make crossings``, "
            "which gives each deck the model header that ``signoff sim`` would write for the crossing and runs "
            "ngspice on it once.", ""]
    rows = [["Crossing", "Process", "VDD (V)", "Temperature (C)", "res, cap, hbt"]]
    rows += [[crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}", crossing.passives]
             for crossing in CROSSINGS]
    text += ["Crossings", "---------", "", simple_table(rows), ""]

    for name, by_crossing in results.items():
        text += [name, "-" * len(name), ""]
        rows = [["Figure", *(crossing.name for crossing in CROSSINGS)]]
        rows.append(["status", *("pass" if by_crossing[crossing.name].failure == "" else "FAILED" for crossing in CROSSINGS)])
        figures = dict.fromkeys(figure for result in by_crossing.values() for figure in result.figures)
        for figure in figures:
            rows.append([figure, *(shown(by_crossing[crossing.name].figures[figure])
                                   if figure in by_crossing[crossing.name].figures else "none" for crossing in CROSSINGS)])
        text += [simple_table(rows), ""]
        text += [f"Failed at {crossing}: {result.failure}." for crossing, result in by_crossing.items() if result.failure]
        if any(result.failure for result in by_crossing.values()):
            text.append("")

    if skipped:
        rows = [["Testbench", "Reason"], *([name, reason] for name, reason in skipped.items())]
        text += ["Not run", "-------", "", simple_table(rows), ""]
    TABLE.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help="block testbenches to run, by deck name (all when none)")
    parser.add_argument("--skip", action="append", default=[], metavar="NAME=REASON",
                        help="leave a testbench out, with the reason for the table")
    arguments = parser.parse_args()

    config, corners = settings()
    check_crossings(corners)
    spice = config.get("spice", {})
    pattern = config["library"]["schematic"]
    cell_files = {cell.lower(): (ROOT / pattern.format(cell=cell)).resolve() for cell in config["library"]["cells"]}
    init = write_init(spice)

    decks = benches(config)
    skipped = dict(entry.split("=", 1) for entry in arguments.skip)
    for name, deck in decks.items():
        if not deck.exists() and name not in skipped:
            skipped[name] = "no deck yet"
    chosen = [name for name in decks if name not in skipped and (not arguments.benches or name in arguments.benches)]

    results = {}
    for name in chosen:
        results[name] = {}
        for crossing in CROSSINGS:
            header = model_header(crossing, spice)
            result = run(name, decks[name], crossing, header, cell_files, init)
            results[name][crossing.name] = result
            figures = ", ".join(f"{figure}={shown(values)}" for figure, values in result.figures.items())
            print(f"{name} {crossing.name}: {'FAILED (' + result.failure + ') ' if result.failure else ''}{figures}", flush=True)

    write_table(results, skipped)
    failures = [f"{name} at {crossing}" for name, by_crossing in results.items()
                for crossing, result in by_crossing.items() if result.failure]
    if failures:
        print(f"FAILED: {', '.join(failures)}; see {TABLE.relative_to(ROOT)}")
        return 1
    print(f"all {len(results)} testbenches ran at {len(CROSSINGS)} crossings; see {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
