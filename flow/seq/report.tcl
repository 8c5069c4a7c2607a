# Bench seq_flow: the routed sequencer from build/flow/seq/ (make seq-flow),
# timed by OpenSTA at the flow's slow and fast corners with the routed
# parasitics and the SDC's derate, and its violations counted.  Run by
# flow/seq/flow.sh report.  Prints, as "name = number":
#   setup_slack_ns, hold_slack_ns  worst over both corners, derated
#   derate_pct     the derate found on the worst setup and hold paths: their
#                  data arrival with the SDC's derate against without it
#   violations     the sum of drc_violations (detailed router's report),
#                  placement_violations (check_placement: 1 when it fails),
#                  antenna_violations (check_antennas), and the max slew,
#                  capacitance (and fanout, where a limit exists)
#                  violations over both corners
set res  $::env(YANTOR_RES)
set drc_rpt $::env(YANTOR_WORK)/reports/sky130hd/yantor_seq/base/5_route_drc.rpt
set root $::env(YANTOR_ROOT)
set lib  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc fail {msg} { puts "seq_flow: ERROR, $msg"; exit 1 }

foreach f [list $res/6_final.odb $res/6_final.spef $drc_rpt] {
    if {![file exists $f]} { fail "no [file tail $f] (make seq-flow)" }
}

read_db $res/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_100C_1v95.lib
read_sdc $root/flow/seq/constraint.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]

# ---- slack, derated
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {$setup > 1e20 || $hold > 1e20} { fail "no constrained path" }

# ---- derate: data arrival at the worst paths' endpoints, with and without
proc arrival {delay} {
    set pe [lindex [find_timing_paths -path_delay $delay -group_path_count 1] 0]
    if {$pe == ""} { fail "no $delay path" }
    set pts [get_property $pe points]
    return [list [get_property $pe endpoint] [get_property [lindex $pts end] arrival]]
}
lassign [arrival max] end_max arr_max
lassign [arrival min] end_min arr_min
unset_timing_derate
set late  [get_property [lindex [get_property [lindex [find_timing_paths -path_delay max -to $end_max -group_path_count 1] 0] points] end] arrival]
set early [get_property [lindex [get_property [lindex [find_timing_paths -path_delay min -to $end_min -group_path_count 1] 0] points] end] arrival]
set derate_late  [expr {100.0 * ($arr_max / $late - 1.0)}]
set derate_early [expr {100.0 * (1.0 - $arr_min / $early)}]
read_sdc $root/flow/seq/constraint.sdc

# ---- violations
set drc 0
set fp [open $drc_rpt]
foreach line [split [read $fp] "\n"] {
    if {[string match "*violation type:*" $line]} { incr drc }
}
close $fp
set ant  [check_antennas]
# check_placement stops with an error on any illegal or overlapping cell
set place [expr {[catch {check_placement -verbose} msg] ? 1 : 0}]
if {$place} { puts "placement: $msg" }
set slew [sta::max_slew_violation_count]
set cap  [sta::max_capacitance_violation_count]
# the kit's Liberty sets no fanout limit, nor does the SDC: counted only
# where one exists (OpenSTA's count crashes without one)
if {[sta::max_fanout_check_limit] < 1e30} {
    set fan [sta::max_fanout_violation_count]
} else {
    set fan 0
    puts "note: no max fanout limit in the Liberty or the SDC; fanout not counted"
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "derate_late_pct = %.3f" $derate_late]
puts [format "derate_early_pct = %.3f" $derate_early]
puts [format "derate_pct = %.3f" [expr {min($derate_late, $derate_early)}]]
puts "drc_violations = $drc"
puts "placement_violations = $place"
puts "antenna_violations = $ant"
puts "slew_violations = $slew"
puts "cap_violations = $cap"
if {[sta::max_fanout_check_limit] < 1e30} { puts "fanout_violations = $fan" }
puts "violations = [expr {$drc + $place + $ant + $slew + $cap + $fan}]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -corner slow -digits 3
report_checks -path_delay min_max -corner fast -digits 3
