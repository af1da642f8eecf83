#!/usr/bin/env bash
# ============================================================================
# sar_reset.sh    runs the logic's reset test in Icarus
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/sar_reset}"
mkdir -p "$work"
iverilog -g2012 -Irtl -Ibenches -o "$work/sar_reset.vvp" benches/sar_reset.sv rtl/sar.sv
vvp -n "$work/sar_reset.vvp"
