# ==============================================================================
# slack.tcl  worst setup and hold slack of the routed search
# ==============================================================================

# ---- design and corners ----
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# The SDC carries the 5 % derate as well as the clock and port delays.
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# ---- parasitics ----
# The SPEF is read once for each corner, because a single read for both gave
# the fast corner's hold slack 4 ps below that of a session with the fast
# corner alone.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(FINAL_SPEF)
}

# ---- slack by corner ----
set report [open $::env(SLACK_REPORT) w]
foreach corner {slow fast} {
  puts $report "setup $corner [sta::worst_slack -scene $corner -max]"
  puts $report "hold $corner [sta::worst_slack -scene $corner -min]"
}
close $report
