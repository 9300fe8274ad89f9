# One corner of the routed block, as signoff times it: one Liberty corner in
# the session, the extracted parasitics, propagated clocks.
set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(PHASELOOP_SDC)
read_spef $results/6_final.spef

# setup and hold, worst paths of each group
foreach {check delay} {setup max hold min} {
    puts "==== $check"
    report_worst_slack -$delay -digits 3
    report_checks -path_delay $delay -group_path_count 5 -endpoint_path_count 1 -digits 3
}

# output stage and size
puts "==== design"
foreach port {ref_out fb} {
    foreach pin [get_pins -of_objects [get_nets $port] -filter "direction == output"] {
        set cell [get_cells -of_objects $pin]
        puts "driver $port [get_property $cell ref_name] [get_full_name $cell]"
    }
}
set count 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![regexp {__(fill|decap|tap|filltie)} $master]} {
        incr count
    }
}
puts "cells $count"
puts "==== end"
