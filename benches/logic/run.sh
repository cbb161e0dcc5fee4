#!/usr/bin/env bash
# ============================================================================
# run.sh    Logic bench and reset test of pharb_trim
# ============================================================================

set -u
work=${SIGNOFF_DIR:-build/logic}
bench=benches/logic
status=0
mkdir -p "$work"

# Vectors from the model
python3 model/pharb_model.py vectors --out "$work/vectors.txt" >/dev/null || exit 1

# Verilator bench
if verilator --cc --exe --build --build-jobs 1 --top-module pharb_trim -Wall -Wno-fatal --Mdir "$work/obj" -o pharb_trim_tb \
    rtl/pharb_clock_gate.sv rtl/pharb_trim.sv "$bench/pharb_trim_tb.cpp" >"$work/verilator.log" 2>&1; then
  "$work/obj/pharb_trim_tb" "$work/vectors.txt" | tee "$work/bench.log"
  [ "${PIPESTATUS[0]}" -eq 0 ] && grep -q '^failures = ' "$work/bench.log" || status=1
else
  echo "logic: Verilator build failed, see $work/verilator.log" >&2
  status=1
fi

# Icarus reset test
if iverilog -g2012 -s pharb_trim_reset_tb -o "$work/reset.vvp" \
    rtl/pharb_clock_gate.sv rtl/pharb_trim.sv "$bench/pharb_trim_reset_tb.sv" >"$work/iverilog.log" 2>&1; then
  vvp -n "$work/reset.vvp" | tee "$work/reset.log"
  [ "${PIPESTATUS[0]}" -eq 0 ] && grep -q '^unknown_outputs = ' "$work/reset.log" || status=1
else
  echo "logic: Icarus compile failed, see $work/iverilog.log" >&2
  status=1
fi

exit $status
