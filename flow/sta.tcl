# pll_ctrl's slack at one corner, on the routed design (6_final.odb), for flow/run.py:
#   openroad -no_init -exit flow/sta.tcl   (from the project's root)
# with URTIDE_ODB, URTIDE_LIB (the corner's one Liberty), URTIDE_CORNER (slow or fast),
# URTIDE_RC_SCALE (the wiring's factor at that corner), URTIDE_RCX_RULES, URTIDE_SPEF (the
# parasitics written here) and URTIDE_SDC set. One corner is loaded in the session, so no
# latency or derate mixes two corners. Parasitics are extracted afresh (OpenRCX, the
# platform's rules: one nominal set), scaled by URTIDE_RC_SCALE on resistance and on ground
# and coupling capacitance. The SDC is read with the tree built (its port budgets then
# count from the registers' mean clock arrival), the 5 % derate set again, early 0.95 and
# late 1.05, and the worst slack printed as
#   urtide_worst_slack CORNER setup|hold VALUE_NS
# A check_setup finding, or any error, ends the run with a non-zero exit.

foreach var {URTIDE_ODB URTIDE_LIB URTIDE_CORNER URTIDE_RC_SCALE URTIDE_RCX_RULES
             URTIDE_SPEF URTIDE_SDC} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "flow/sta.tcl: $var is not set"
  }
}
set corner $::env(URTIDE_CORNER)
set scale $::env(URTIDE_RC_SCALE)

read_db $::env(URTIDE_ODB)
read_liberty $::env(URTIDE_LIB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(URTIDE_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(URTIDE_SPEF)
read_spef $::env(URTIDE_SPEF)

set ::clock_tree_built 1
source $::env(URTIDE_SDC)
set_propagated_clock [all_clocks]
# A load set after the parasitics is timed wrongly until they are read again.
read_spef $::env(URTIDE_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

set findings "$::env(URTIDE_SPEF).check_setup"
check_setup -verbose > $findings
set f [open $findings r]
set text [string trim [read $f]]
close $f
if {$text ne ""} {
  puts $text
  error "flow/sta.tcl: check_setup at $corner is not clean"
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold [sta::format_time [sta::worst_slack_cmd min] 4]
puts "urtide_worst_slack $corner setup $setup"
puts "urtide_worst_slack $corner hold $hold"
