#!/usr/bin/env python3
"""Model bench: block simulations give the model's parameters, and the model and the whole IP each give their gain."""
import json
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import cupchop_model as model  # noqa: E402

from cupchop import measure, rawfile  # noqa: E402

DECKS = ROOT / "model" / "decks"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TAIL = 2


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None


def miller_size():
    """w= and l= of G2's Miller capacitor, as circuits/stage2.spice gives them."""
    for line in (ROOT / "circuits" / "stage2.spice").read_text().splitlines():
        if line.startswith("xcc_a "):
            return " ".join(word for word in line.split() if word.startswith(("w=", "l=")))
    raise BenchError("circuits/stage2.spice has no xcc_a")


def run_deck(name, folder, header, netlist, substitutions=None):
    """Write DECKS/name with the corner's header and cells after its title, run it, return its figures."""
    title, *body = (DECKS / name).read_text().splitlines()
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"
    text = re.sub(r"^\.include (circuits|benches)/", rf".include {ROOT}/\1/", text, flags=re.M)
    for key, value in (substitutions or {}).items():
        text = text.replace(f"@{key}@", value)
    deck = folder / name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    if result.returncode != 0 or any(line.lower().startswith("error") for line in lines):
        raise BenchError(f"{name} failed, see {log}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def parameters(folder, header, netlist, vdd, temp):
    caps = run_deck("caps.sp", folder, header, netlist, {"MILLER": miller_size()})
    c_plp, c_pln, c_fbp, c_fbn, c_total, miller = need(
        caps, "c_plp_vgp", "c_pln_vgp", "c_fbp_vgp", "c_fbn_vgp", "c_vgp_total", "miller")
    g1 = run_deck("g1.sp", folder, header, netlist)
    trim_step, balance, gain1_db, gm1, input_cap, noise_g1, c_o1 = need(
        g1, "trim_step", "o1_balance", "gain1_db", "gm1", "g1_input_cap", "noise_g1", "c_o1")
    if balance > 0.01:
        raise BenchError(f"G1's DC loop leaves {balance * 1e3:.1f} mV across o1")
    g2 = run_deck("g2.sp", folder, header, netlist)
    g2_balance, gm2, gate_total, gain2_db, gain2_swing = need(
        g2, "g2_balance", "gm2", "g2_gate_total", "gain2_db", "gain2_swing")
    if g2_balance > 0.01:
        raise BenchError(f"G2's DC loop leaves {g2_balance * 1e3:.1f} mV across its outputs")

    # The model's Cin and Cfb are unit counts of the unit read off the drawn input plates.
    unit_cap = c_plp / model.CIN_UNITS
    array_to_ground = c_total - (c_plp + c_pln + c_fbp + c_fbn)
    return model.Parameters(
        unit_cap=unit_cap, cross_in=c_pln, cross_fb=c_fbn, vg_cap=array_to_ground + input_cap,
        gm1=gm1, gain1_db=gain1_db, c_o1=c_o1, gm2=gm2, c_g2=gate_total - miller,
        gain2_db=gain2_db, gain2_swing=gain2_swing, miller=miller,
        trim_step=trim_step, noise_g1=noise_g1, temp=temp, vdd=vdd)


def transistor_gain(folder, header, netlist, vdd):
    """Mean differential output over the last whole periods of the record, over the source's difference."""
    run_deck("fullscale.sp", folder, header, netlist, {"ROOT": str(ROOT)})
    record = rawfile.read(folder / "fullscale.raw")
    time = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    source = record["v(srcp)"] - record["v(srcn)"]
    spans = measure.periods(time, record["v(xdut.chop)"], vdd, 0.0, time[-1])
    if len(spans) < TAIL:
        raise BenchError(f"{len(spans)} whole chopper periods in the record")
    start, stop = spans[-TAIL][0], spans[-1][1]
    vin = measure.window_mean(time, source, start, stop)
    if abs(vin / model.FULL_SCALE - 1) > 1e-3:
        raise BenchError(f"the source reads {vin * 1e3:.3f} mV, not full scale")
    return measure.window_mean(time, differential, start, stop) / vin


def main():
    try:
        folder, header, netlist, vdd, temp = environment()
        p = parameters(folder, header, netlist, vdd, temp)
        figures = model.summary(p)
        measured = transistor_gain(folder, header, netlist, vdd)
    except (BenchError, measure.MeasureError, rawfile.RawError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    (folder / "parameters.json").write_text(json.dumps(asdict(p), indent=1) + "\n")
    for name, value in asdict(p).items():
        if name not in ("temp", "vdd"):
            print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    print(f"transistor_gain_vv = {measured:.6g}")
    print(f"gain_error_pct = {abs(figures['gain_vv'] / measured - 1) * 100:.6g}")


if __name__ == "__main__":
    main()
