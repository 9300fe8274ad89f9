# Drawn core for Magic with sky130A (make layout)

snap internal
file mkdir build/layout
cd build/layout

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc max {a b} { expr {$a > $b ? $a : $b} }

# Device list

# fet NAME p|n W L DRAIN GATE SOURCE, bulk at the row's rail. A slot holds
# one device, or a pfet and an nfet whose pins in each column are on one net
# or go to the own rail (pair).
proc fet {name type w l d g s} {
    lappend ::slots [list [list $name $type $w $l $d $g $s]]
}

proc pair {p n} {
    lappend ::slots [list $p $n]
}

proc inv {p a y {wp 3} {wn 1.5} {l 0.15}} {
    pair [list $p/mp p $wp $l $y $a vdda] [list $p/mn n $wn $l $y $a vssa]
}

proc drive {p a y} { inv $p $a $y 6 3 }
proc keep {p a y} { inv $p $a $y 1.26 1.26 0.5 }
proc slow {p a y} { inv $p $a $y 0.84 0.42 0.25 }

# nfets with vssa on the drain side are drawn the other way round
proc nor2 {p a b y} {
    pair [list $p/mpa p 6 0.15 $p/mid $a vdda] [list $p/mna n 1.5 0.15 vssa $a $y]
    pair [list $p/mpb p 6 0.15 $y $b $p/mid] [list $p/mnb n 1.5 0.15 $y $b vssa]
}

proc nand2 {p a b y} {
    pair [list $p/mpa p 3 0.15 $y $a vdda] [list $p/mna n 3 0.15 $y $a $p/mid]
    pair [list $p/mpb p 3 0.15 $y $b vdda] [list $p/mnb n 3 0.15 vssa $b $p/mid]
}

proc aoi21 {p a b c y} {
    fet $p/mpa p 6 0.15 $p/mid $a vdda
    fet $p/mna n 3 0.15 $y $a $p/nab
    pair [list $p/mpb p 6 0.15 $p/mid $b vdda] [list $p/mnb n 3 0.15 vssa $b $p/nab]
    pair [list $p/mpc p 6 0.15 $y $c $p/mid] [list $p/mnc n 1.5 0.15 $y $c vssa]
}

proc flop {p clk rst q} {
    inv $p/x1 $clk $p/clkb
    nor2 $p/x2 $p/clkb $p/master $p/masterb
    nor2 $p/x3 $rst $p/masterb $p/master
    aoi21 $p/x4 $clk $p/master $q $p/qb
    nor2 $p/x5 $rst $p/qb $q
}

# Outputs first, so that they sit at the outer edge of the cell.
proc split {p q out outb} {
    drive $p/x3 $p/a2 $outb
    drive $p/x5 $p/b2 $out
    keep $p/x6 $p/a2 $p/b2
    keep $p/x7 $p/b2 $p/a2
    inv $p/x2 $p/a1 $p/a2
    inv $p/x4 $p/b1 $p/b2
    inv $p/x1 $q $p/a1
    fet $p/mtn n 1.5 0.15 $q vdda $p/b1
    fet $p/mtp p 3 0.15 $q vssa $p/b1
}

# Placement

# The DN half is the UP half mirrored about the reset logic, so the two paths
# get the same wires. Mirrored devices carry their drain on the left.
proc pfd_slots {} {
    set ::slots {}
    split xoutu qup up upb
    flop xup ref rst qup
    set left $::slots

    set ::slots {}
    nand2 xand qup qdn both_b
    slow xd1 both_b d1
    slow xd2 d1 d2
    nand2 xrst d2 en rst
    set center $::slots
    # keep the AND gate's two halves at the two ends of the reset logic
    set center [list [lindex $center 0] {*}[lrange $center 2 end] [lindex $center 1]]

    set ::slots {}
    split xoutd qdn dn dnb
    flop xdn fb rst qdn
    set right {}
    foreach slot [lreverse $::slots] {
        set mirrored {}
        foreach device $slot {
            lassign $device name type w l d g s
            lappend mirrored [list $name $type $w $l $s $g $d]
        }
        lappend right $mirrored
    }
    return [concat $left $center $right]
}

# A DN net shares its track with its UP twin, whose wire lies in the other half.
proc track_key {net} {
    set twins {fb ref qdn qup dn up dnb upb}
    if {[dict exists $twins $net]} { return [dict get $twins $net] }
    return [string map {xoutd/ xoutu/ xdn/ xup/} $net]
}

# Drawing

# Slots are 1.4 um wide, pfets in the nwell row at the top and nfets at the
# bottom, each with one finger and its own diffusion as in the schematic.
# Source, gate and drain drop on metal1 to horizontal metal2 tracks between
# the rows, or run to the vdda and vssa rails, which carry the well ties.

set pitch 1.4
set column 0.4
set track_pitch 0.46

# vertical metal1 from a pin to its track, with via1 there
proc drop {x y_from y_track} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y_from, $y_track)}] [expr {$x + 0.115}] [expr {max($y_from, $y_track)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.16}] [expr {$x + 0.13}] [expr {$y_track + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
}

proc draw_rows {slots ports} {
    global pitch column track_pitch

    # pins on tracks, and the columns that a pair shares
    set index 0
    foreach slot $slots {
        set x0 [expr {$index * $pitch}]
        set columns [list $x0 [expr {$x0 + $column}] [expr {$x0 + 2 * $column}]]
        foreach device $slot {
            lassign $device name type w l d g s
            foreach x $columns net [list $s $g $d] {
                if {$net ni {vdda vssa}} { lappend pins($net) $x }
            }
        }
        if {[llength $slot] == 2} {
            lassign [lindex $slot 0] name - - - pd pg ps
            lassign [lindex $slot 1] - - - - nd ng ns
            foreach top [list $ps $pg $pd] bottom [list $ns $ng $nd] {
                if {$top ne $bottom && $top ne "vdda" && $bottom ne "vssa"} { error "$name: $top and $bottom share a column" }
            }
        }
        incr index
    }

    # Tracks are packed from the left, a DN net always with its UP twin, and
    # segments on one track keep 0.4 um apart.
    foreach net [array names pins] {
        set x1 [expr {[tcl::mathfunc::min {*}$pins($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$pins($net)] + 0.2}]
        set segment($net) [list $x1 $x2]
        dict lappend spans [track_key $net] [list $x1 $x2]
    }
    set keys [lsort -real -index 1 [lmap key [dict keys $spans] {
        list $key [tcl::mathfunc::min {*}[lmap span [dict get $spans $key] {lindex $span 0}]]
    }]]
    set tracks {}
    foreach entry $keys {
        set key [lindex $entry 0]
        set chosen -1
        for {set track 0} {$track < [llength $tracks] && $chosen < 0} {incr track} {
            set free 1
            foreach span [dict get $spans $key] {
                foreach used [lindex $tracks $track] {
                    if {[lindex $span 0] < [lindex $used 1] + 0.4 && [lindex $used 0] < [lindex $span 1] + 0.4} { set free 0 }
                }
            }
            if {$free} { set chosen $track }
        }
        if {$chosen < 0} {
            set chosen [llength $tracks]
            lappend tracks {}
        }
        lset tracks $chosen [concat [lindex $tracks $chosen] [dict get $spans $key]]
        dict set track_of $key $chosen
    }

    # heights
    set n_top 3.9
    set y_track0 [expr {$n_top + 0.8}]
    set p_bottom [expr {$y_track0 + ([llength $tracks] - 1) * $track_pitch + 0.8}]
    set rail_top [expr {$p_bottom + 6.3}]
    set x_left -0.6
    set x_right [expr {([llength $slots] - 1) * $pitch + 2 * $column + 0.6}]

    # rails with substrate and well ties
    rect metal1 $x_left 0 $x_right 0.6
    rect psd [expr {$x_left + 0.2}] 0.1 [expr {$x_right - 0.2}] 0.51
    rect locali [expr {$x_left + 0.32}] 0.14 [expr {$x_right - 0.32}] 0.47
    rect psc [expr {$x_left + 0.32}] 0.22 [expr {$x_right - 0.32}] 0.39
    rect mcon [expr {$x_left + 0.32}] 0.22 [expr {$x_right - 0.32}] 0.39
    rect nwell $x_left [expr {$p_bottom - 0.6}] $x_right [expr {$rail_top + 0.7}]
    rect metal1 $x_left $rail_top $x_right [expr {$rail_top + 0.6}]
    rect nsd [expr {$x_left + 0.2}] [expr {$rail_top + 0.1}] [expr {$x_right - 0.2}] [expr {$rail_top + 0.51}]
    rect locali [expr {$x_left + 0.32}] [expr {$rail_top + 0.14}] [expr {$x_right - 0.32}] [expr {$rail_top + 0.47}]
    rect nsc [expr {$x_left + 0.32}] [expr {$rail_top + 0.22}] [expr {$x_right - 0.32}] [expr {$rail_top + 0.39}]
    rect mcon [expr {$x_left + 0.32}] [expr {$rail_top + 0.22}] [expr {$x_right - 0.32}] [expr {$rail_top + 0.39}]

    set index 0
    set count 0
    foreach slot $slots {
      set x0 [expr {$index * $pitch}]
      set xg [expr {$x0 + $column}]
      set x2 [expr {$x0 + 2 * $column}]
      incr index
      foreach device $slot {
        lassign $device name type w l d g s
        incr count

        # row geometry: pfets grow up from p_bottom, nfets down from n_top,
        # gate contacts face the channel
        if {$type eq "p"} {
            set diff pdiff; set contact pdc; set own vdda; set sign -1
            set yb $p_bottom; set yt [expr {$p_bottom + $w}]; set edge $yb
            set own_rail $rail_top; set far_rail 0.6
        } else {
            set diff ndiff; set contact ndc; set own vssa; set sign 1
            set yb [expr {$n_top - $w}]; set yt $n_top; set edge $yt
            set own_rail 0.6; set far_rail $rail_top
        }

        # diffusion, gate and its contact
        rect $diff [expr {$x0 - 0.145}] $yb [expr {$x2 + 0.145}] $yt
        set half [expr {$l / 2}]
        set pad [max 0.135 $half]
        set pc_near [expr {$edge + $sign * 0.235}]
        set pc_far [expr {$edge + $sign * 0.405}]
        rect poly [expr {$xg - $half}] [expr {$yb - 0.13}] [expr {$xg + $half}] [expr {$yt + 0.13}]
        rect poly [expr {$xg - $half}] $edge [expr {$xg + $half}] $pc_near
        rect poly [expr {$xg - $pad}] [expr {$pc_near - $sign * 0.08}] [expr {$xg + $pad}] [expr {$pc_far + $sign * 0.08}]
        rect pc [expr {$xg - 0.085}] $pc_near [expr {$xg + 0.085}] $pc_far
        rect locali [expr {$xg - 0.085}] [expr {$pc_near - $sign * 0.1}] [expr {$xg + 0.085}] [expr {$pc_far + $sign * 0.1}]
        rect mcon [expr {$xg - 0.085}] $pc_near [expr {$xg + 0.085}] $pc_far
        set gate_pad_far [expr {$pc_far + $sign * 0.06}]
        rect metal1 [expr {$xg - 0.115}] [expr {$pc_near - $sign * 0.06}] [expr {$xg + 0.115}] $gate_pad_far

        # source and drain contacts
        foreach x [list $x0 $x2] {
            rect $contact [expr {$x - 0.085}] [expr {$yb + 0.06}] [expr {$x + 0.085}] [expr {$yt - 0.06}]
            rect locali [expr {$x - 0.085}] [expr {$yb - 0.02}] [expr {$x + 0.085}] [expr {$yt + 0.02}]
            rect mcon [expr {$x - 0.085}] [expr {$yb + 0.06}] [expr {$x + 0.085}] [expr {$yt - 0.06}]
            rect metal1 [expr {$x - 0.115}] $yb [expr {$x + 0.115}] $yt
        }

        # wiring: own rail, far rail (gates only) or a track
        foreach {x net kind} [list $x0 $s sd $xg $g gate $x2 $d sd] {
            set y_pin [expr {$kind eq "gate" ? $gate_pad_far : $edge}]
            if {$net eq $own} {
                if {$kind eq "gate"} { set y_pin $pc_near }
                rect metal1 [expr {$x - 0.115}] [expr {min($y_pin, $own_rail)}] [expr {$x + 0.115}] [expr {max($y_pin, $own_rail)}]
            } elseif {$net in {vdda vssa}} {
                if {$kind ne "gate"} { error "$name: $net on a diffusion of the wrong row" }
                rect metal1 [expr {$x - 0.115}] [expr {min($y_pin, $far_rail)}] [expr {$x + 0.115}] [expr {max($y_pin, $far_rail)}]
            } else {
                drop $x $y_pin [expr {$y_track0 + [dict get $track_of [track_key $net]] * $track_pitch}]
            }
        }
      }
    }

    # one metal2 segment per net
    foreach net [array names segment] {
        set y [expr {$y_track0 + [dict get $track_of [track_key $net]] * $track_pitch}]
        lassign $segment($net) x1 x2
        set segment($net) [list $y $x1 $x2]
        rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }

    # port labels, in the schematic's order
    foreach port $ports {
        if {$port eq "vdda"} {
            box [format %.3fum $x_left] [format %.3fum $rail_top] [format %.3fum $x_right] [format %.3fum [expr {$rail_top + 0.6}]]
            label vdda c metal1
        } elseif {$port eq "vssa"} {
            box [format %.3fum $x_left] 0um [format %.3fum $x_right] 0.6um
            label vssa c metal1
        } else {
            lassign $segment($port) y x1 x2
            box [format %.3fum $x1] [format %.3fum [expr {$y - 0.13}]] [format %.3fum [expr {$x1 + 0.26}]] [format %.3fum [expr {$y + 0.13}]]
            label $port c metal2
        }
        port make
    }
    return [list $count [llength $slots] [llength $tracks]]
}

# pfd, drawn afresh since load would read an old pfd.mag
file delete -force pfd.mag pfd.gds
load pfd
lassign [draw_rows [pfd_slots] {vdda vssa ref fb en up upb dn dnb}] devices slots tracks
puts "pfd: $devices devices in $slots slots, $tracks tracks"
save pfd
gds write pfd.gds

quit -noprompt
