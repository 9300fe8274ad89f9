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

proc gate_load {p a} {
    pair [list $p/mp p 6 0.15 vdda $a vdda] [list $p/mn n 3 0.15 vssa $a vssa]
}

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
proc output_stage {p q out outb} {
    drive $p/x3 $p/a2 $outb
    drive $p/x5 $p/b2 $out
    keep $p/x6 $p/a2 $p/b2
    keep $p/x7 $p/b2 $p/a2
    inv $p/x2 $p/a1 $p/a2
    inv $p/x4 $p/b1 $p/b2
    gate_load $p/xl $p/a1
    inv $p/x1 $q $p/a1
    inv $p/x9 $p/c1 $p/b1
    inv $p/x8 $q $p/c1
}

# Placement

# The DN half is the UP half mirrored about the reset logic, so the two paths
# get the same wires. Mirrored devices carry their drain on the left.
proc pfd_slots {} {
    set ::slots {}
    output_stage xoutu qup up upb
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
    output_stage xoutd qdn dn dnb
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

# A DN net of the pfd shares its track with its UP twin, whose wire lies in
# the other half. The pump has no twins.
set twins {}
set twin_map {}
proc track_key {net} {
    if {[dict exists $::twins $net]} { return [dict get $::twins $net] }
    return [string map $::twin_map $net]
}

# Drawing

# Slots are 0.6 um plus two columns wide, a column being 0.4 um or enough
# for the gate length, pfets in the nwell row at the top and nfets at the
# bottom, each with one finger and its own diffusion. Source, gate and drain
# drop on metal1 to horizontal metal2 tracks between the rows, or run to the
# vdda and vssa rails, which carry the well ties.

set track_pitch 0.46

# vertical metal1 from a pin to its track, with via1 there
proc drop {x y_from y_track} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y_from, $y_track)}] [expr {$x + 0.115}] [expr {max($y_from, $y_track)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.16}] [expr {$x + 0.13}] [expr {$y_track + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
}

proc slot_places {slots} {
    set x0 0
    set places {}
    foreach slot $slots {
        set l 0
        foreach device $slot { set l [max $l [lindex $device 3]] }
        set column [max 0.4 [expr {$l / 2.0 + 0.15}]]
        lappend places [list $x0 $column]
        set x0 [expr {$x0 + 2 * $column + 0.6}]
    }
    return [list $places $x0]
}

# Options: n_height and p_height (row heights) and extend (net and x offset
# from the right edge, where its track must reach).
proc draw_rows {slots ports {options {}}} {
    global track_pitch
    set n_height 3.0
    set p_height 6.3
    set extend {}
    dict with options {}
    lassign [slot_places $slots] places x_end

    # pins on tracks, and the columns that a pair shares
    foreach slot $slots place $places {
        lassign $place x0 column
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
    }
    set x_right $x_end
    foreach {net offset} $extend { lappend pins($net) [expr {$x_right + $offset}] }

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
    set n_top [expr {0.9 + $n_height}]
    set y_track0 [expr {$n_top + 0.8}]
    set p_bottom [expr {$y_track0 + ([llength $tracks] - 1) * $track_pitch + 0.8}]
    set rail_top [expr {$p_bottom + $p_height}]
    set x_left -0.6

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

    set count 0
    foreach slot $slots place $places {
      lassign $place x0 column
      set xg [expr {$x0 + $column}]
      set x2 [expr {$x0 + 2 * $column}]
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
        set half [expr {$l / 2.0}]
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
    return [dict create devices $count slots [llength $slots] tracks [llength $tracks] \
        segments [array get segment] x_right $x_right rail_top $rail_top]
}

# Charge pump

# Sizes in um, W then L. A mirror unit stands for every device of its group.
set pump_size {
    menp {1.0 0.15}    menn {0.5 0.15}
    moffb {1.0 0.15}   moffn {1.0 0.15}   moffp {1.0 0.15}
    nunit {2 4}        punit {10 4}
    mnrefc {10 1}      mncpyc {10 1}      mndnc {10 1}
    mbuf {4 2}         mpbn {4 2}         mpb {8 2}
    mbnp {4 2}         mbn {0.42 2}
    mbpn {2 2}         mbpx {1.8 4}       mbpc {2.5 0.5}
    mprefc {10 0.5}    mpupc {10 0.5}
    msup {4 0.15}      msupd {4 0.15}     msdn {1 2}        msdnd {1 2}
    mlup {1 2}         mlupb {1 2}     mldn {4 0.15}     mldnb {4 0.15}
    mst0 {0.5 0.15}    mst1 {0.5 0.15}    mst2 {0.5 0.15}   mst3 {1 0.15}
    mtn {4 2}          mtp {8 2}          mload {8 2}
    mn1 {20 0.5}       mn2 {20 0.5}       mp3 {8 0.5}       mp4 {8 0.5}
    mp1 {40 0.18}      mp2 {40 0.18}
    mn3 {2 1}          mn4 {2 1}          mn5 {4 1}
    rz 20              cc {22 22}         cl {10 10}
}

# Wider devices are split into equal fingers, each its own device in parallel.
set max_finger 10

proc dev {name type d g s} {
    lassign [dict get $::pump_size $name] w l
    set fingers [expr {int(ceil(double($w) / $::max_finger - 1e-9))}]
    for {set i 0} {$i < $fingers} {incr i} {
        fet $name/$i $type [expr {double($w) / $fingers}] $l $d $g $s
    }
}

proc unit {name type d g s} {
    lassign [dict get $::pump_size ${type}unit] w l
    fet $name $type $w $l $d $g $s
}

# Half of each group goes left of the middle and its mirror image right of
# it, interleaved in proportion, so every group has its centroid at the
# middle. Odd units left over sit in the middle, in the order given.
proc centroid_order {groups middle} {
    set total 0
    foreach {key count} $groups { incr total [expr {$count / 2}] }
    set half {}
    foreach {key count} $groups { set placed($key) 0 }
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set lag -1e9
        foreach {key count} $groups {
            set behind [expr {($count / 2) * double($k) / $total - $placed($key)}]
            if {$placed($key) < $count / 2 && $behind > $lag} { set best $key; set lag $behind }
        }
        incr placed($best)
        lappend half $best
    }
    return [concat [lreverse $half] $middle $half]
}

# units of a group in array order: drain and source of each
set nfet_units {
    ref {{xref vssa}}  copy {{xcopy vssa}}  dn {{xdn vssa}}
    t3 {{xt3 vssa}}    t2 {{xt2 vssa}}
    t1 {{xt1 xt1m} {xt1m vssa}}
    t0 {{xt0 xt0m1} {xt0m1 xt0m2} {xt0m2 xt0m3} {xt0m3 vssa}}
}
set pfet_units {
    ref {{xpref vdda}}  up {{xup vdda}}
}

proc array_row {type groups middle units gate} {
    set rail [expr {$type eq "p" ? "vdda" : "vssa"}]
    unit ${type}dummy/l $type $rail $rail $rail
    foreach key [centroid_order $groups $middle] {
        set pins [dict get $units $key]
        incr used($key)
        set pick [expr {($used($key) - 1) % [llength $pins]}]
        lassign [lindex $pins $pick] d s
        unit ${type}$key/$used($key) $type $d $gate $s
    }
    unit ${type}dummy/r $type $rail $rail $rail
}

# Placement

# Bias on the left, then the nfet mirror, its cascodes and the trim
# switches, the steering switches, the pfet mirror between its cascodes and
# the dummy-branch buffer on the right, next to its resistor and capacitors.
proc pump_slots {} {
    set ::slots {}
    dev menp p enb en vdda
    dev menn n enb en vssa
    dev moffp p pgate en vdda
    dev moffn n iref enb vssa
    dev moffb n ibuf enb vssa
    dev mbuf n ibuf ibuf vssa
    dev mpbn n pbias ibuf vssa
    dev mpb p pbias pbias vdda
    dev mbnp p vbn pbias vdda
    dev mbn n vbn vbn vssa
    dev mbpn n vbp ibuf vssa
    dev mbpx p xbp vbp vdda
    dev mbpc p vbp vbp xbp

    array_row n {ref 25 copy 25 dn 23 t3 2 t2 1 t1 2 t0 4} {ref dn t2 copy} $::nfet_units iref
    dev mnrefc n iref vbn xref
    dev mncpyc n pgate vbn xcopy
    dev mst3 n xdn trim3 xt3
    dev mst2 n xdn trim2 xt2
    dev mst1 n xdn trim1 xt1
    dev mst0 n xdn trim0 xt0
    dev mndnc n ydn vbn xdn

    # UP and DN switches and their twins side by side, each gate net over
    # two neighbouring slots with its load
    dev mldn p vdda dn vdda
    dev msdn n cpout dn ydn
    dev msdnd n dummy dnb ydn
    dev mldnb p vdda dnb vdda
    dev mlupb n vssa upb vssa
    dev msup p cpout upb yup
    dev msupd p dummy up yup
    dev mlup n vssa up vssa

    dev mpupc p yup vbp xup
    array_row p {ref 8 up 8} {} $::pfet_units pgate
    dev mprefc p pgate vbp xpref

    dev mtn n tailn ibuf vssa
    dev mtp p tailp pbias vdda
    dev mload p dummy pbias vdda
    dev mn1 n an dummy tailn
    dev mn2 n first cpout tailn
    dev mp3 p an an vdda
    dev mp4 p first an vdda
    dev mp1 p bp dummy tailp
    dev mp2 p first cpout tailp
    dev mn3 n bp bp vssa
    dev mn4 n first bp vssa
    dev mn5 n dummy first vssa
    return $::slots
}

# pad of every metal from bottom to top at x y, with the vias between; the
# metal2 pad is no taller than a track allows
proc stack {x y bottom top} {
    set layers {metal1 metal2 metal3 metal4}
    set pad_height {0.25 0.15 0.25 0.25}
    set vias {via1 via2 via3}
    set via_half {0.13 0.14 0.16}
    for {set i $bottom} {$i <= $top} {incr i} {
        set h [lindex $pad_height [expr {$i - 1}]]
        rect [lindex $layers [expr {$i - 1}]] [expr {$x - 0.25}] [expr {$y - $h}] [expr {$x + 0.25}] [expr {$y + $h}]
        if {$i < $top} {
            set v [lindex $via_half [expr {$i - 1}]]
            rect [lindex $vias [expr {$i - 1}]] [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        }
    }
}

# kit device centred at x y
proc place_device {name device x y params} {
    if {$device eq "res"} {
        lassign {0.74 12.645} dx dy
        set cell sky130::sky130_fd_pr__res_high_po_0p35
    } else {
        lassign $params - w - l
        set dx [expr {$w / 2.0 + 0.93}]
        set dy [expr {$l / 2.0 + 0.2}]
        set cell sky130::sky130_fd_pr__cap_mim_m3_1
    }
    box [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]] [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
    magic::gencell $cell $name {*}$params
}

# Resistor and capacitors of the buffer, right of the rows. The resistor
# stands vertically, first at its top end and zero at its bottom. The Miller
# capacitor's bottom plate is the dummy net, which reaches it on metal3, and
# its top plate joins zero on metal4. The load capacitor's top plate joins
# the Miller capacitor's bottom plate through the strip on its edge.
proc pump_passives {rows} {
    set segments [dict get $rows segments]
    set x_right [dict get $rows x_right]
    lassign [dict get $segments first] y_first
    lassign [dict get $segments dummy] y_dummy

    set xr [expr {$x_right + 2.0}]
    set yr [max [expr {$y_first - 11.0}] 13.5]
    place_device xrz res $xr $yr [list l [dict get $::pump_size rz] guard 1 full_metal 1]
    stack $xr $y_first 2 3
    stack $xr [expr {$yr + 11.0}] 1 3
    rect metal3 [expr {$xr - 0.25}] $y_first [expr {$xr + 0.25}] [expr {$yr + 11.0}]

    lassign [dict get $::pump_size cc] w l
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$l / 2.0 + 0.2}]
    set xc [expr {$xr + 2.0 + $half_x}]
    set yc [expr {2.0 + $half_y}]
    place_device xcc cap $xc $yc [list w $w l $l]
    set y_zero [expr {$yr - 11.0}]
    stack $xr $y_zero 1 4
    set y_join [expr {min(max($y_zero, $yc - $l / 2.0 + 1.0), $yc + $l / 2.0 - 1.0)}]
    rect metal4 [expr {$xr - 0.25}] [expr {min($y_zero, $y_join) - 0.25}] [expr {$xr + 0.25}] [expr {max($y_zero, $y_join) + 0.25}]
    rect metal4 [expr {$xr - 0.25}] [expr {$y_join - 0.25}] [expr {$xc - $w / 2.0}] [expr {$y_join + 0.25}]

    # dummy lands on the bottom plate's margin, since no via2 may sit under capm
    set x_dummy [expr {$xc + $w / 2.0 + 0.1}]
    stack $x_dummy $y_dummy 2 3
    set y_plate [expr {min(max($y_dummy, $yc - $half_y + 0.25), $yc + $half_y - 0.25)}]
    rect metal3 [expr {$x_dummy - 0.25}] [expr {min($y_dummy, $y_plate)}] [expr {$x_dummy + 0.25}] [expr {max($y_dummy, $y_plate)}]
    box [format %.3fum [expr {$x_dummy - 0.25}]] [format %.3fum [expr {$y_dummy - 0.13}]] [format %.3fum [expr {$x_dummy + 0.25}]] [format %.3fum [expr {$y_dummy + 0.13}]]
    label dummy c metal2

    lassign [dict get $::pump_size cl] wl ll
    set half_xl [expr {$wl / 2.0 + 0.93}]
    set half_yl [expr {$ll / 2.0 + 0.2}]
    set xl [expr {$xc + $half_x + 1.5 + $half_xl}]
    set yl [expr {2.0 + $half_yl}]
    place_device xcl cap $xl $yl [list w $wl l $ll]
    rect metal4 [expr {$xc + $w / 2.0 + 0.43}] [expr {$yl - 1.0}] [expr {$xl - $wl / 2.0}] [expr {$yl + 1.0}]

    # load capacitor's bottom plate to vssa, by a rail extension
    rect metal1 $x_right 0 [expr {$xl + 0.5}] 0.6
    stack $xl 0.3 1 3
    rect metal3 [expr {$xl - 0.25}] 0.3 [expr {$xl + 0.25}] [expr {$yl - $half_yl + 0.2}]
}

# pfd, drawn afresh since load would read an old pfd.mag
set twins {fb ref qdn qup dn up dnb upb}
set twin_map {xoutd/ xoutu/ xdn/ xup/}
file delete -force pfd.mag pfd.gds
load pfd
set rows [draw_rows [pfd_slots] {vdda vssa ref fb en up upb dn dnb}]
puts "pfd: [dict get $rows devices] devices in [dict get $rows slots] slots, [dict get $rows tracks] tracks"
save pfd
gds write pfd.gds

# charge_pump
set twins {}
set twin_map {}
file delete -force charge_pump.mag charge_pump.gds
load charge_pump
lassign [dict get $pump_size cc] w
set options [dict create n_height 10 p_height 10.3 extend [list first 2.0 dummy [expr {4.0 + $w + 1.03}]]]
set rows [draw_rows [pump_slots] {vdda vssa up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en cpout} $options]
pump_passives $rows
puts "charge_pump: [dict get $rows devices] devices in [dict get $rows slots] slots, [dict get $rows tracks] tracks"
save charge_pump
gds write charge_pump.gds

quit -noprompt
