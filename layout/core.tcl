# Drawn core for Magic with the sky130A tech file, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
#
# Every transistor sits alone in a slot 1.4 um wide, pfets in the nwell row at
# the top and nfets in the row at the bottom, with one finger and its own
# diffusion as in the schematic. Source, gate and drain drop on metal1 to a
# channel of horizontal metal2 tracks between the rows, or run to the vdda and
# vssa rails, which carry the well and substrate ties. The slots never share
# an x range, so no two verticals can meet.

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

# fet NAME p|n W L DRAIN GATE SOURCE, bulk at the row's rail
proc fet {name type w l d g s} {
    lappend ::devices [list $name $type $w $l $d $g $s]
}

proc inv {p a y} {
    fet $p/mp p 3 0.15 $y $a vdda
    fet $p/mn n 1.5 0.15 $y $a vssa
}

proc drive {p a y} {
    fet $p/mp p 6 0.15 $y $a vdda
    fet $p/mn n 3 0.15 $y $a vssa
}

proc keep {p a y} {
    fet $p/mp p 1.26 0.5 $y $a vdda
    fet $p/mn n 1.26 0.5 $y $a vssa
}

proc slow {p a y} {
    fet $p/mp p 0.84 0.45 $y $a vdda
    fet $p/mn n 0.42 0.45 $y $a vssa
}

proc nor2 {p a b y} {
    fet $p/mpa p 6 0.15 $p/mid $a vdda
    fet $p/mpb p 6 0.15 $y $b $p/mid
    fet $p/mna n 1.5 0.15 $y $a vssa
    fet $p/mnb n 1.5 0.15 $y $b vssa
}

proc aoi21 {p a b c y} {
    fet $p/mpa p 6 0.15 $p/mid $a vdda
    fet $p/mpb p 6 0.15 $p/mid $b vdda
    fet $p/mpc p 6 0.15 $y $c $p/mid
    fet $p/mna n 3 0.15 $y $a $p/nab
    fet $p/mnb n 3 0.15 $p/nab $b vssa
    fet $p/mnc n 1.5 0.15 $y $c vssa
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
proc pfd_devices {} {
    set ::devices {}
    split xoutu qup up upb
    flop xup ref rst qup
    set left $::devices

    set ::devices {}
    fet xand/mpa p 3 0.15 both_b qup vdda
    fet xand/mna n 3 0.15 both_b qup xand/mid
    slow xd1 both_b d1
    slow xd2 d1 d2
    fet xrst/mpa p 3 0.15 rst d2 vdda
    fet xrst/mna n 3 0.15 rst d2 xrst/mid
    fet xrst/mpb p 3 0.15 rst en vdda
    fet xrst/mnb n 3 0.15 xrst/mid en vssa
    fet xand/mnb n 3 0.15 xand/mid qdn vssa
    fet xand/mpb p 3 0.15 both_b qdn vdda
    set center $::devices

    set ::devices {}
    split xoutd qdn dn dnb
    flop xdn fb rst qdn
    set right {}
    foreach device [lreverse $::devices] {
        lassign $device name type w l d g s
        lappend right [list $name $type $w $l $s $g $d]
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

set pitch 1.4
set column 0.4
set track_pitch 0.46

# vertical metal1 from a pin to its track, with via1 there
proc drop {x y_from y_track} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y_from, $y_track)}] [expr {$x + 0.115}] [expr {max($y_from, $y_track)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.16}] [expr {$x + 0.13}] [expr {$y_track + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
}

proc draw_rows {devices ports} {
    global pitch column track_pitch

    # tracks in order of first use
    set keys {}
    foreach device $devices {
        lassign $device name type w l d g s
        foreach net [list $s $g $d] {
            if {$net ni {vdda vssa} && [track_key $net] ni $keys} { lappend keys [track_key $net] }
        }
    }

    # heights
    set n_top 3.9
    set y_track0 [expr {$n_top + 0.8}]
    set p_bottom [expr {$y_track0 + ([llength $keys] - 1) * $track_pitch + 0.8}]
    set rail_top [expr {$p_bottom + 6.3}]
    set x_left -0.6
    set x_right [expr {([llength $devices] - 1) * $pitch + 2 * $column + 0.6}]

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

    set slot 0
    foreach device $devices {
        lassign $device name type w l d g s
        set x0 [expr {$slot * $pitch}]
        set xg [expr {$x0 + $column}]
        set x2 [expr {$x0 + 2 * $column}]
        incr slot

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
                set track [lsearch $keys [track_key $net]]
                set y [expr {$y_track0 + $track * $track_pitch}]
                drop $x $y_pin $y
                lappend pins($net) $x
                dict set track_of $net $y
            }
        }
    }

    # tracks, one metal2 segment per net; twins on one track must not meet
    foreach net [array names pins] {
        set y [dict get $track_of $net]
        set x1 [expr {[tcl::mathfunc::min {*}$pins($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$pins($net)] + 0.2}]
        foreach {other span} [array get segment] {
            lassign $span oy ox1 ox2
            if {$oy == $y && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} { error "tracks of $net and $other meet" }
        }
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
    return [list [llength $devices] [llength $keys]]
}

# pfd, drawn afresh since load would read an old pfd.mag
file delete -force pfd.mag pfd.gds
load pfd
set counts [draw_rows [pfd_devices] {vdda vssa ref fb en up upb dn dnb}]
select top cell
puts "pfd: [lindex $counts 0] devices, [lindex $counts 1] tracks"
save pfd
gds write pfd.gds

quit -noprompt
