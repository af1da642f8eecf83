#!/usr/bin/env bash
# ============================================================================
# sar_bench.sh    builds and runs the logic's Verilator testbench
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/sar_bench}"
mkdir -p "$work"
verilator --binary --timing -Wno-WIDTH -Irtl -Ibenches --top-module sar_bench -Mdir "$work/obj" -j 2 \
  -o sar_bench benches/sar_bench.sv rtl/sar.sv > "$work/verilator.log" 2>&1 \
  || { tail -20 "$work/verilator.log"; exit 1; }
"$work/obj/sar_bench"
