# Sequencer timing and routing checks
set check $::env(SKOMON_CHECK)
set results $::env(SKOMON_RESULTS)

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

# Load the routed block
read_db $results/6_final.odb

# Check routing without Liberty
if {$check eq "route"} {
  # Count antenna violations
  set antenna [check_antennas -report_file $::env(SKOMON_WORK)/antennas.rpt]
  if {![string is integer -strict $antenna]} { fail "check_antennas returned '$antenna'" }

  # Count signal nets with two or more pins and no wire
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
      puts "unrouted net [$net getName]"
      incr unrouted
    }
  }
  puts "antenna_violations = $antenna"
  puts "unrouted_nets = $unrouted"
  exit 0
}

# Load one Liberty corner
switch $check {
  slow { set lib sg13g2_stdcell_slow_1p08V_125C.lib; set rc_factor 1.1 }
  fast { set lib sg13g2_stdcell_fast_1p32V_m40C.lib; set rc_factor 0.9 }
  default { fail "unknown check '$check'" }
}
read_liberty $::env(PLATFORM_DIR)/lib/$lib

# Extract wiring from the routed block
# The platform's rules hold one nominal corner, so they are scaled by 10% towards the timing corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
set spef $::env(SKOMON_WORK)/$check.spef
write_spef $spef
read_spef $spef

# Read the constraints on the built tree
# The SPEF is read again, because loads set after it are timed wrongly.
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(SKOMON_SDC)
read_spef $spef

# Report worst paths and slack
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators -max_slew -max_capacitance -max_fanout

# Count electrical violators
foreach kind {slew capacitance fanout} {
  set count [sta::max_${kind}_violation_count]
  if {![string is integer -strict $count]} { fail "no max $kind violation count at $check: '$count'" }
  puts [format "max_%s_violations_%s = %d" $kind $check $count]
}
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { fail "no slack at $check: '$value'" }
}
puts [format "setup_slack_%s_ns = %.4f" $check $setup]
puts [format "hold_slack_%s_ns = %.4f" $check $hold]
