#!/bin/sh
# ==============================================================================
# run.sh  self-checking testbench and reset test of the search
# ==============================================================================
set -eu

work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -Wno-timescale -o "$work/bench.vvp" \
  bench/logic/search_plant.sv bench/logic/trim_sar_tb.sv logic/trim_sar.sv
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" \
  bench/logic/trim_sar_reset_tb.sv logic/trim_sar.sv

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

vvp -n "$work/bench.vvp"
vvp -n "$work/reset.vvp"
