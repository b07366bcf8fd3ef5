# bench flow's timing of the routed drill_ctrl at one Liberty corner (as sign-off times it: one corner loaded),
# run by benches/flow.py: openroad -no_init -exit flow/report.tcl with FLOW_RESULTS (ORFS's results folder),
# FLOW_LIB (the corner's Liberty) and FLOW_CORNER (its name) set. It reads the final database, its SDC and the
# flow's own extracted parasitics, and prints one line:
#   flow_report corner=NAME setup_ns=S hold_ns=H late_derate_pct=L early_derate_pct=E antenna_nets=A
# S, H: the worst setup and hold slack. L, E: the derate that the timing applied, read back from the run: the
# data arrival of the worst late (early) path with the SDC's derate, against the same endpoint's with it unset.
# A: the nets that check_antennas finds in violation.
set r $::env(FLOW_RESULTS)
read_db $r/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $r/6_final.sdc
read_spef $r/6_final.spef

proc arrival_at {delay ep} {
    set ends [find_timing_paths -path_delay $delay -to $ep -group_path_count 1]
    if {[llength $ends] != 1} { error "no $delay path to [get_full_name $ep]" }
    return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
# a path end lives only until the next search: take each endpoint before searching again
set late_ep  [get_property [lindex [find_timing_paths -path_delay max -group_path_count 1] 0] endpoint]
set early_ep [get_property [lindex [find_timing_paths -path_delay min -group_path_count 1] 0] endpoint]
set late_a  [arrival_at max $late_ep]
set early_a [arrival_at min $early_ep]
unset_timing_derate
set late_0  [arrival_at max $late_ep]
set early_0 [arrival_at min $early_ep]
if {$late_0 <= 0 || $early_0 <= 0} { error "a path with no delay: the derate can't be read back" }
set late_pct  [expr {100.0 * ($late_a / $late_0 - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early_a / $early_0)}]
set ant [check_antennas]
puts [format "flow_report corner=%s setup_ns=%.4f hold_ns=%.4f late_derate_pct=%.3f early_derate_pct=%.3f antenna_nets=%d" \
      $::env(FLOW_CORNER) [expr {$setup * 1e9}] [expr {$hold * 1e9}] $late_pct $early_pct $ant]
