# output stage held from the start
source [file join [file dirname [info script]] output_stage.tcl]
output_stage 1
