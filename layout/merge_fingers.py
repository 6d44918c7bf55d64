#!/usr/bin/env python3
"""Merges the fingers of a Magic extraction into multi-finger devices, keeping every capacitor.

Magic writes each finger as its own device, which made the ota's 29 devices 160 and a whole-IP
wake about three times slower. Fingers with the same model, length and nets become one device
with the summed width, ng, and summed junction areas and perimeters. Devices with all four
terminals on one net are dropped, as LVS drops them. A merged device takes the name of the
schematic's device on the same nets, so that benches can probe it by the same name.

usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice
"""
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def device(fields):
    name, drain, gate, source, bulk, model = fields[:6]
    values = dict(item.split("=", 1) for item in fields[6:])
    return name, [drain, gate, source, bulk], model, values


def key_of(fields):
    name, (drain, gate, source, bulk), model, values = device(fields)
    swap = drain > source
    if swap:
        drain, source = source, drain
    return (model, drain, gate, source, bulk, number(values["l"])), swap, values


def schematic_names(lines):
    names = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 5 and fields[5].startswith("sg13_"):
            names.setdefault(key_of(fields)[0], fields[0])
    return names


def merge(lines, names):
    groups = {}
    order = []
    kept = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "sg13_" not in line:
            kept.append(line)
            continue
        if len(set(fields[1:5])) == 1:
            continue

        # a finger drawn the other way round is the same device with drain and source swapped
        key, swap, values = key_of(fields)
        if swap:
            values = {SWAPPED.get(item, item): value for item, value in values.items()}
        if values.get("m", "1") not in ("1", "1.0"):
            sys.exit(f"{fields[0]}: a multiplier m is not expected in Magic's output")
        if key not in groups:
            groups[key] = {"fingers": 0, "other": {}, **{item: 0.0 for item in SUMMED}}
            order.append(key)
        group = groups[key]
        group["fingers"] += int(values.get("ng", "1"))
        for item in SUMMED:
            group[item] += number(values[item])
        group["other"] = {k: v for k, v in values.items() if k not in SUMMED + ("l", "ng", "m")}

    merged = []
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, length = key
        group = groups[key]
        other = " ".join(f"{k}={v}" for k, v in group["other"].items())
        name = names.get(key, f"Xmerged{index}")
        merged.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length:.6g} "
            f"ng={group['fingers']} ad={group['ad']:.6g} as={group['as']:.6g} "
            f"pd={group['pd']:.6g} ps={group['ps']:.6g} {other}".rstrip())
    head = [line for line in kept if not line.lower().startswith(".ends")]
    tail = [line for line in kept if line.lower().startswith(".ends")]
    return head + merged + tail


def main():
    source, schematic, target = sys.argv[1:4]
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source}: continuation lines are not expected in Magic's output")
    out = merge(lines, schematic_names(Path(schematic).read_text().splitlines()))
    out.insert(0, f"* {Path(source).name} with its fingers merged by layout/merge_fingers.py")
    Path(target).write_text("\n".join(out) + "\n")
    devices = sum(1 for line in out if line[:1] in "Xx")
    print(f"{target}: {devices} devices")


if __name__ == "__main__":
    main()
