# The whole-loop benches simulate ref_out straight from the clock gate and fb
# straight from the divider's last flop. Both cells and both nets are held
# with dont_touch, except that the tree builder must be free to connect the
# cells' clock pins, so the cells are released around clock tree synthesis.
proc output_stage {keep} {
    foreach port {ref_out fb} {
        set net [get_nets $port]
        set cell [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
        set_dont_touch $net
        if {$keep} {
            set_dont_touch $cell
        } else {
            unset_dont_touch $cell
        }
        puts "output stage: $port from [get_full_name $cell] ([get_property $cell ref_name]), dont_touch $keep"
    }
}
