#!/usr/bin/env python3
"""Types out the datasheet's table of rows, one column a corner, from a run's spec/values.csv."""
import argparse
import csv
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "max" in spec:
        return f"<= {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f">= {spec['min']:g} {unit}".strip()
    return "reported"


def span(values):
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    parser.add_argument("--config", nargs="+", type=Path,
                        default=[Path("signoff/cupchop.limits.toml"), Path("signoff/cupchop.toml")])
    arguments = parser.parse_args()

    specs = []
    for path in arguments.config:
        specs += tomllib.loads(path.read_text()).get("spec", [])
    found = {}
    with open(arguments.values) as handle:
        for row in csv.DictReader(handle):
            corner = next(c for c in sorted(CORNERS, key=len, reverse=True) if row["where"].startswith(c))
            found.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))

    header = ("Row", "Limit", *CORNERS, "Bench")
    lines = []
    for spec in specs:
        results = found.get(spec["name"], {})
        cells = [span(results[c]) if c in results else "" for c in CORNERS]
        lines.append((spec["name"], limit_text(spec), *cells, spec["figure"].split(".")[0]))
    widths = [max(len(str(line[i])) for line in [header, *lines]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for line in lines:
        print("  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main()
