#!/bin/sh
# Power-up of the synthesised controller from harmful flip-flop states (Icarus, kit cell models)
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
run=${SIGNOFF_DIR:-build/powerup_gates}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/rtl/cupchop_ctrl_gates.v

. "$root/rtl/tb/figures.sh"

: >"$run/tools.log"
for tool in iverilog vvp python3; do
  command -v "$tool" >>"$run/tools.log" || fail "$tool is not on PATH"
done
iverilog -V 2>&1 | head -n 1 >>"$run/tools.log"
[ -f "$netlist" ] || fail "no gate-level netlist $netlist: make gates writes it"
[ -f "$cells/sg13g2_stdcell.v" ] && [ -f "$cells/sg13g2_udp.v" ] || fail "no kit cell models in $cells"

# The netlist under its own module name, beside the RTL of the same name
sed 's/^module cupchop_ctrl(/module cupchop_ctrl_gates(/' "$netlist" >"$run/gates.v"
grep -q '^module cupchop_ctrl_gates(' "$run/gates.v" || fail "no module cupchop_ctrl in $netlist"
python3 "$root/rtl/tb/functional_cells.py" "$cells/sg13g2_stdcell.v" "$run/cells.v"

iverilog -g2012 -I "$root/rtl/tb" -o "$run/powerup.vvp" -s cupchop_ctrl_powerup_tb \
  "$root/rtl/cupchop_ctrl.sv" "$root/rtl/tb/cupchop_ctrl_powerup_tb.sv" "$run/gates.v" \
  "$run/cells.v" "$cells/sg13g2_udp.v" >"$run/build.log" 2>&1 ||
  fail "Icarus build failed, see $run/build.log"
vvp -n "$run/powerup.vvp" >"$run/powerup.log" 2>&1 ||
  fail "the power-up test stopped with an error, see $run/powerup.log"
grep '^FAIL' "$run/powerup.log" | head -n 20 >&2 || true
figure failures "$run/powerup.log" "powerup test done"
figure ready_after_cal_us "$run/powerup.log" "powerup test done"
