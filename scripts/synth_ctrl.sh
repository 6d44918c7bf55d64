#!/bin/sh
# Synthesise rtl/cupchop_ctrl.sv onto the kit's standard cells and write a SPICE netlist of them.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=$root/build/rtl
mkdir -p "$out"

# yosys-abc writes its scratch files to TMPDIR
export TMPDIR=/tmp

# The en & clk gate in the RTL becomes an and2 cell, which is the clock gate.
yosys -q -l "$out/cupchop_ctrl_synth.log" -p "
read_slang $root/rtl/cupchop_ctrl.sv
synth -top cupchop_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
tee -o $out/cupchop_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr $out/cupchop_ctrl_gates.v
write_json $out/cupchop_ctrl_gates.json
"

python3 - "$out/cupchop_ctrl_gates.json" "$kit/spice/sg13g2_stdcell.spice" "$out/cupchop_ctrl_gates.spice" <<'EOF'
import json
import re
import sys

netlist_path, cells_path, spice_path = sys.argv[1:]

# subcircuit pin order of every kit cell
pin_order = {}
for line in open(cells_path):
    if line.lower().startswith(".subckt"):
        words = line.split()
        pin_order[words[1]] = words[2:]

module = json.load(open(netlist_path))["modules"]["cupchop_ctrl"]
names = {}
for name, net in module["netnames"].items():
    for index, bit in enumerate(net["bits"]):
        if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", name) + (f"_{index}" if len(net["bits"]) > 1 else "")

# ports: vdd vss first, then the RTL order with buses LSB first (trim0 .. trim5)
ports = ["vdd", "vss"]
copies = []
for name, port in module["ports"].items():
    for index, bit in enumerate(port["bits"]):
        pin = re.sub(r"\[(\d+)\]$", r"\1", name) if len(port["bits"]) == 1 else f"{name}{index}"
        ports.append(pin)
        if not isinstance(bit, int):
            raise SystemExit(f"port {pin} is constant")
        if names.get(bit) in ports[:-1]:
            copies.append((names[bit], pin))
        else:
            names[bit] = pin


def net_name(bit):
    if not isinstance(bit, int):
        raise SystemExit(f"constant {bit} left in the netlist")
    return names[bit]


lines = ["* cupchop_ctrl on sg13g2 standard cells, written by scripts/synth_ctrl.sh"]
lines.append(".subckt cupchop_ctrl " + " ".join(ports))
for index, (name, cell) in enumerate(sorted(module["cells"].items())):
    nets = []
    for pin in pin_order[cell["type"]]:
        if pin == "VDD":
            nets.append("vdd")
        elif pin == "VSS":
            nets.append("vss")
        else:
            nets.append(net_name(cell["connections"][pin][0]))
    lines.append(f"x{index} " + " ".join(nets) + " " + cell["type"])
# Yosys merges outputs with the same logic (cal and out_rst); each keeps its own buffer.
for index, (source, pin) in enumerate(copies):
    lines.append(f"xcopy{index} {pin} {source} vdd vss sg13g2_buf_1")
lines.append(".ends cupchop_ctrl")
open(spice_path, "w").write("\n".join(lines) + "\n")
EOF

echo "wrote $out/cupchop_ctrl_gates.spice"
