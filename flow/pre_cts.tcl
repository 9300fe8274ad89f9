# output stage cells released for the tree builder
source [file join [file dirname [info script]] output_stage.tcl]
output_stage 0
