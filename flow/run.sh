#!/bin/sh
# ==============================================================================
# run.sh  stock OpenROAD flow on the search logic
# ==============================================================================

set -eu

if [ ! -f flow/config.mk ]; then
  echo "run.sh: run from the project root" >&2
  exit 1
fi

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

orfs() {
  (cd "$work" && make --no-print-directory -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
    WORK_HOME="$work" "$@")
}

rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if ! orfs finish > "$work/flow.log" 2>&1; then
  echo "run.sh: flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

SLOW_LIB_FILES=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: *//p')
FAST_LIB_FILES=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: *//p')
FINAL_ODB=$results/6_final.odb
FINAL_SPEF=$results/6_final.spef
FINAL_SDC=$root/flow/trim_sar.sdc
SLACK_REPORT=$work/slack.rpt
export SLOW_LIB_FILES FAST_LIB_FILES FINAL_ODB FINAL_SPEF FINAL_SDC SLACK_REPORT

if [ -z "$SLOW_LIB_FILES" ] || [ -z "$FAST_LIB_FILES" ] ||
   ! openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1; then
  echo "run.sh: slack failed, see build/flow/slack.log" >&2
  rm -f "$SLACK_REPORT"
fi

# ------------------------------------------------------------------------------
# KLayout DRC
# ------------------------------------------------------------------------------

# The kit's full rule set with its antenna rules runs flat, which took a
# third of deep mode's CPU on this block and found the same. Density rules
# are left out, because they hold for a whole chip's fill, which the block
# does not have. --density_thr sets the threads of every deck, not only of
# density. The kit's script exits with 1 on markers as on its own failures,
# so the report is judged by the verdict in its log.
python3 "$kit/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=trim_sar --run_dir="$work/drc" \
  --run_mode=flat --no_density --antenna --density_thr=2 \
  > "$work/drc.log" 2>&1 || true

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/figures.py" \
  --slack "$SLACK_REPORT" \
  --route "$logs/5_2_route.json" \
  --drc "$work/drc/6_final_trim_sar_full.lyrdb" \
  --drc-log "$work/drc.log"
