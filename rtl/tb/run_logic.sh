#!/bin/sh
# Logic bench of cupchop_ctrl (Verilator) and its reset test (Icarus)
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"
run=$(cd "$run" && pwd)

. "$root/rtl/tb/figures.sh"

# Tools
: >"$run/tools.log"
for tool in verilator iverilog vvp; do
  command -v "$tool" >>"$run/tools.log" || fail "$tool is not on PATH"
done
verilator --version >>"$run/tools.log"
iverilog -V 2>&1 | head -n 1 >>"$run/tools.log"

# Verilator bench
# The RTL has no timescale of its own, and every delay in the bench is non-zero. With
# --x-initial-edge, en's first drive to 0 resets the controller, as in an event-driven simulator.
rm -rf "$run/bench_obj"
verilator --binary --timing --timescale 1ns/1ps --no-sched-zero-delay --x-initial-edge -j 2 \
  -I"$root/rtl/tb" \
  --Mdir "$run/bench_obj" --top-module cupchop_ctrl_tb -o cupchop_ctrl_tb \
  "$root/rtl/cupchop_ctrl.sv" "$root/rtl/tb/cupchop_ctrl_tb.sv" >"$run/bench_build.log" 2>&1 \
  || fail "Verilator build failed, see $run/bench_build.log"
"$run/bench_obj/cupchop_ctrl_tb" >"$run/bench.log" 2>&1 \
  || fail "the logic bench stopped with an error, see $run/bench.log"

missed=$(grep -c '^FAIL' "$run/bench.log" || true)
if [ "$missed" -gt 0 ]; then
  grep '^FAIL' "$run/bench.log" | head -n 40 >&2
  [ "$missed" -le 40 ] || echo "run_logic: $missed failed checks in all, see $run/bench.log" >&2
fi
figure failures "$run/bench.log" "logic bench done"

# Icarus reset test
iverilog -g2012 -o "$run/reset_tb.vvp" -s cupchop_ctrl_reset_tb \
  "$root/rtl/cupchop_ctrl.sv" "$root/rtl/tb/cupchop_ctrl_reset_tb.sv" >"$run/reset_build.log" 2>&1 \
  || fail "Icarus build failed, see $run/reset_build.log"
vvp -n "$run/reset_tb.vvp" >"$run/reset.log" 2>&1 \
  || fail "the reset test stopped with an error, see $run/reset.log"
grep '^UNKNOWN' "$run/reset.log" | head -n 10 >&2 || true
figure reset_unknowns "$run/reset.log" "reset test done"
