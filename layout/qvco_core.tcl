set here [file dirname [file normalize [info script]]]
set build [file join [file dirname $here] build layout]
file mkdir $build
cd $build
drc off

source $here/cap_bank.tcl

# FLOORPLAN
# x = 0 is the centre line between the I half (left) and the Q half (right). Inside a half,
# u is measured from its own axis, negative towards the outer edge, where the p strap runs.
set axis 36.0
set edge 74.0
set strap_u 27.0                ;# tank straps, 6 um wide, TopMetal1 and TopMetal2
set bank_y 12.0
set bank_half 27.0
set bank_pins {b0 -1.0 b1 -0.5 b2 0.0 b3 0.5 b4 1.0 vdd 1.65 vss -1.65}   ;# Metal4 trunks
set landing 5.0                 ;# coupling gate lines land this far from the pair axis
set cap_side 11.9               ;# fixed tank capacitor xcfi and xcfq, um a side
set trim 4.6                    ;# height of the balance plate under each p strap
set tab_gate 5.7                ;# neutralising tab lengths past the strap edge
set tab_resistor 0.6
set coupling_width 30.0         ;# varactor coupling capacitors xcv*, across the half
set coupling_height 38.5
set coupling_u 17.5             ;# their centres from the half axis
set varactor_w 2.0              ;# varactor fingers, each varactor drawn as two devices
set varactor_l 0.5
set varactor_fingers 32
set gate_bias_u 0.9             ;# gate resistors xrv*, rppd 0.5 um wide
set gate_bias_length 7.6
set divider_width 2.0
set divider_lengths {8.8 17.5 17.5}   ;# xrvt, xrvb1 and xrvb2, rppd
set filter_side 58.0            ;# xcvt, drawn as four in parallel
set decouple_w 10.0             ;# xcvb fingers, two a row
set decouple_l 30.0
set decouple_rows 5
set decouple_pitch 13.5
set riser_x 25.0                ;# vbv risers from the xcvb gates

# PRIMITIVES
proc num {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [num [expr {min($x1, $x2)}]] [num [expr {min($y1, $y2)}]] \
        [num [expr {max($x1, $x2)}]] [num [expr {max($y1, $y2)}]]
    paint $layer
}

# Local coordinates of the current half: x = side * (axis - u), so the Q half mirrors the I half.
proc gx {u} { global side axis; return [expr {$side * ($axis - $u)}] }
proc lrect {layer u1 y1 u2 y2} { rect $layer [gx $u1] $y1 [gx $u2] $y2 }

# Contact of one level with metal margins on both sides, centred on x y.
proc via {level x y {hw 0.25} {hh 0.25} {low ""} {high ""}} {
    set margins {1 {0.06 0.06} 2 {0.06 0.06} 3 {0.06 0.06} 4 {0.06 0.06} 5 {0.12 0.45} 6 {0.05 0.05}}
    set least {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31 6 0.95}
    set hw [expr {max($hw, [dict get $least $level])}]
    set hh [expr {max($hh, [dict get $least $level])}]
    lassign [dict get $margins $level] low_margin high_margin
    if {$low eq ""} { set low $low_margin }
    if {$high eq ""} { set high $high_margin }
    rect metal$level [expr {$x - $hw - $low}] [expr {$y - $hh - $low}] [expr {$x + $hw + $low}] [expr {$y + $hh + $low}]
    set upper metal[expr {$level + 1}]
    rect $upper [expr {$x - $hw - $high}] [expr {$y - $hh - $high}] [expr {$x + $hw + $high}] [expr {$y + $hh + $high}]
    rect via$level [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

# Place a generated device with its bounding box centred on x y, mirrored if asked.
proc device {name x y mirror args} {
    box 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [num [expr {$x - ($x2 - $x1) / 2.0}]] [num [expr {$y - ($y2 - $y1) / 2.0}]]
    if {$mirror} { sideways }
    select clear
}

# A device of the current half at local u, with its geometry taken in local terms.
proc ldevice {name u y flip args} {
    global side
    device $name [gx $u] $y [expr {($side > 0) != $flip}] {*}$args
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [num [expr {min($x1, $x2)}]] [num [expr {min($y1, $y2)}]] [num [expr {max($x1, $x2)}]] [num [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# LARGE DEVICES
# Drains (even stripes) join on Metal3 above the diffusion centre, sources (odd stripes) below
# it, and the top gate pads on a Metal3 line. Straps are extended to reach the links.
proc large {name y w l nf drain_reach source_reach} {
    set pitch [expr {$l + 0.38}]
    ldevice $name 0 $y 0 sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 guard 1
    for {set k 0} {$k <= $nf} {incr k} {
        set u [expr {($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            via 2 [gx $u] [expr {$y + 0.9}] 0.1 0.4 0
        } else {
            via 2 [gx $u] [expr {$y - 1.1}] 0.1 0.4 0
        }
    }
    set pad [expr {$y + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set u [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        via 2 [gx $u] $pad [expr {$l > 0.5 ? 0.3 : 0.1}] 0.145 0
    }
    set half [expr {$nf * $pitch / 2.0}]
    # Short-gate pads are too small and too close apart on their own, so they are merged.
    if {$l < 0.5} {
        foreach sign {1 -1} {
            set centre [expr {$y + $sign * ($w / 2.0 + 0.22)}]
            lrect metal1 [expr {-$half + 0.04}] [expr {$centre - 0.105}] [expr {$half - 0.04}] [expr {$centre + 0.105}]
            lrect metal2 [expr {-$half + 0.09}] [expr {$centre - 0.145}] [expr {$half - 0.09}] [expr {$centre + 0.145}]
        }
    }
    set reach [expr {max($half + 0.3, $drain_reach)}]
    lrect metal3 -$reach [expr {$y + 0.45}] $reach [expr {$y + 1.35}]
    set reach [expr {max($half + 0.3, $source_reach)}]
    lrect metal3 -$reach [expr {$y - 1.55}] $reach [expr {$y - 0.65}]
}

# Vertical Metal4 link between two Metal3 straps at local u
proc link {u y1 y2} {
    via 3 [gx $u] $y1
    via 3 [gx $u] $y2
    lrect metal4 [expr {$u - 0.25}] $y1 [expr {$u + 0.25}] $y2
}

# PAIRS
# Units of one finger alternate A B A B ... about the half axis, so the mirror of an A unit is a
# B unit. Two Metal3 buses run on each side of the row: below it the drains, above it the gates.
# Each bus pair swaps tracks at the axis, so p and n see the same bus and crossings.
proc unit_u {i n} {
    set k [expr {$i - ($n - 1) / 2.0}]
    return [expr {$k * 2.0 + ($k < 0 ? -0.6 : 0.6)}]
}

# Bus pair: the near track is next to the row. Net "cross" runs near on the left and far on the
# right with a plain jog on layer jog at u = 0; the other net steps round it on the other layer.
proc buses {near far jog cross_left cross_right other_left other_right} {
    set detour [expr {$jog == 2 ? 4 : 2}]
    set mid [expr {($near + $far) / 2.0}]
    lrect metal3 $cross_left [expr {$near - 0.31}] 0 [expr {$near + 0.31}]
    lrect metal3 0 [expr {$far - 0.31}] $cross_right [expr {$far + 0.31}]
    foreach y [list $near $far] { via [expr {min($jog, 3)}] [gx 0] $y }
    lrect metal$jog -0.15 $near 0.15 $far
    lrect metal3 $other_left [expr {$far - 0.31}] -1.0 [expr {$far + 0.31}]
    lrect metal3 1.0 [expr {$near - 0.31}] $other_right [expr {$near + 0.31}]
    via [expr {min($detour, 3)}] [gx -1.0] $far
    via [expr {min($detour, 3)}] [gx 1.0] $near
    lrect metal$detour -1.15 $far -0.85 $mid
    lrect metal$detour -1.15 [expr {$mid - 0.15}] 1.15 [expr {$mid + 0.15}]
    lrect metal$detour 0.85 $mid 1.15 $near
}

# One pair row: n units of each device, a shorted dummy and a substrate tie at each end.
# Drains of A sit near on the left, gates of B near on the left.
proc pair {prefix y n drain_jog gate_jog drain_ends gate_ends} {
    global strap_u
    set count [expr {2 * $n}]
    set centre [expr {$y - 0.095}]
    set drain_near [expr {$y - 3.0}]
    set drain_far [expr {$y - 4.4}]
    set gate_near [expr {$y + 3.2}]
    set gate_far [expr {$y + 4.6}]
    for {set i -1} {$i <= $count} {incr i} {
        if {$i < 0} {
            set u [expr {[unit_u 0 $count] - 2.0}]
        } elseif {$i == $count} {
            set u [expr {[unit_u [expr {$count - 1}] $count] + 2.0}]
        } else {
            set u [unit_u $i $count]
        }
        set flip [expr {$u > 0}]
        set outward [expr {$flip ? 1.0 : -1.0}]
        ldevice ${prefix}_$i $u $y $flip sg13g2::sg13_lv_nmos ${prefix}_$i w 4 l 0.13 nf 1 m 1 botc 0
        if {$i < 0 || $i == $count} {
            # dummy: gate, source and drain on a substrate tie
            lrect metal1 [expr {$u - 0.405}] [expr {$y - 2.1}] [expr {$u + 0.405}] [expr {$y + 2.3}]
            lrect metal2 [expr {$u - 0.405}] [expr {$y - 2.0}] [expr {$u + 0.405}] [expr {$y + 2.27}]
            lrect metal1 $u [expr {$y - 2.1}] [expr {$u + 1.6 * $outward}] [expr {$y - 1.5}]
            lrect psubstratepdiff [expr {$u + 1.1 * $outward}] [expr {$y - 2.2}] [expr {$u + 2.1 * $outward}] [expr {$y + 2.0}]
            lrect psubstratepcontact [expr {$u + 1.3 * $outward}] [expr {$y - 2.0}] [expr {$u + 1.9 * $outward}] [expr {$y + 1.8}]
            continue
        }
        set drain_u [expr {$u + 0.255 * $outward}]
        set source_u [expr {$u - 0.255 * $outward}]
        set is_a [expr {$i % 2 == 0}]
        set left [expr {$u < 0}]
        set drain_y [expr {$is_a == $left ? $drain_near : $drain_far}]
        set gate_y [expr {$is_a == $left ? $gate_far : $gate_near}]
        lrect metal2 [expr {$drain_u - 0.1}] [expr {$drain_y - 0.31}] [expr {$drain_u + 0.1}] [expr {$y - 1.9}]
        via 2 [gx $drain_u] $drain_y 0.1 0.25
        lrect metal2 [expr {$u - 0.1}] [expr {$y + 2.2}] [expr {$u + 0.1}] [expr {$gate_y + 0.31}]
        via 2 [gx $u] $gate_y 0.1 0.25
        via 2 [gx $source_u] $centre 0.1 0.4 0
    }
    set reach [expr {[unit_u [expr {$count - 1}] $count] + 0.5}]
    lrect metal3 -$reach [expr {$centre - 0.4}] $reach [expr {$centre + 0.4}]
    set a_last [expr {[unit_u [expr {$count - 2}] $count] + 0.355}]
    set b_first [expr {[unit_u 1 $count] - 0.355}]
    buses $drain_near $drain_far $drain_jog [lindex $drain_ends 0] $a_last $b_first [lindex $drain_ends 1]
    set b_last [expr {[unit_u [expr {$count - 1}] $count] + 0.1}]
    set a_first [expr {[unit_u 0 $count] - 0.1}]
    buses $gate_near $gate_far $gate_jog [lindex $gate_ends 0] [expr {max($b_last, [lindex $gate_ends 2])}] \
        [expr {min($a_first, [lindex $gate_ends 3])}] [lindex $gate_ends 1]
    return [list $drain_near $gate_near]
}

# HALF
proc half {which} {
    global side axis strap_u top base trim cap_side bank_y bank_half cap_y tail_y enable_y pair_y cpl_tail_y cpl_enable_y \
        cpl_pair_y res_y landing bank_pins strap_low
    set side [expr {$which eq "i" ? -1 : 1}]
    set s $strap_u

    # tank straps
    foreach u [list -$s $s] {
        lrect metal6 [expr {$u - 3}] $strap_low [expr {$u + 3}] $top
        lrect metal7 [expr {$u - 3}] $strap_low [expr {$u + 3}] $top
        lrect via6 [expr {$u - 2.5}] [expr {$strap_low + 0.5}] [expr {$u + 2.5}] [expr {$top - 0.5}]
    }

    # bank
    box 0 0 0 0
    getcell cap_bank
    identify bank_$which
    move to [num [expr {[gx 0] - $bank_half}]] $bank_y
    if {$side > 0} { sideways }
    select clear

    # fixed tank capacitor, top plate on p
    set cap_half [expr {$cap_side / 2.0}]
    ldevice cf_$which 0 $cap_y 0 sg13g2::cap_cmim cf_$which w $cap_side l $cap_side
    lrect metal6 [expr {-$s}] [expr {$cap_y - 3}] [expr {1.05 - $cap_half}] [expr {$cap_y + 3}]
    lrect metal5 [expr {$cap_half - 0.05}] [expr {$cap_y - 3}] [expr {$s + 2.5}] [expr {$cap_y + 3}]
    lrect via5 [expr {$s - 2.4}] [expr {$cap_y - 2.4}] [expr {$s + 2.4}] [expr {$cap_y + 2.4}]

    # The bottom plate puts more of n than of p over the substrate, so a Metal1 plate under
    # the p strap, tuned on the extracted netlist, makes up the difference.
    set low [expr {$base + 1.5}]
    lrect metal1 [expr {-$s - 2.5}] $low [expr {-$s + 2.5}] [expr {$low + $trim}]
    stack [gx -$s] [expr {$low + $trim / 2.0}] 1 6

    # core tail, enable and pair
    large mt_$which $tail_y 6 1 32 4.5 0
    large me_$which $enable_y 6 0.13 20 6.5 4.5
    link 4.0 [expr {$enable_y - 1.1}] [expr {$tail_y + 0.9}]
    link -4.0 [expr {$enable_y - 1.1}] [expr {$tail_y + 0.9}]
    # The 15 units of each core device run past the straps, so the buses reach the last unit.
    set units 15
    set row_end [expr {max($s, [unit_u [expr {2 * $units - 1}] [expr {2 * $units}]] + 0.355)}]
    lassign [pair m_$which $pair_y $units 4 2 [list -$row_end $row_end] [list -$row_end $row_end 0 0]] drain_y gate_y
    foreach u {-6.0 6.0} { link $u [expr {$pair_y - 0.095}] [expr {$enable_y + 0.9}] }
    foreach u [list -$s $s] {
        stack [gx $u] $drain_y 3 6
        stack [gx $u] $gate_y 3 6
    }

    # coupling tail, enable and pair
    large mtc_$which $cpl_tail_y 4 1 22 4.5 0
    large mec_$which $cpl_enable_y 6 0.13 9 6.5 4.5
    link 4.0 [expr {$cpl_enable_y - 1.1}] [expr {$cpl_tail_y + 0.9}]
    link -4.0 [expr {$cpl_enable_y - 1.1}] [expr {$cpl_tail_y + 0.9}]
    lassign [pair mc_$which $cpl_pair_y 5 4 2 [list -$s $s] [list [unit_u 1 10] [unit_u 8 10] $landing -$landing]] drain_y gate_y
    foreach u {-6.0 6.0} { link $u [expr {$cpl_pair_y - 0.095}] [expr {$cpl_enable_y + 0.9}] }
    foreach u [list -$s $s] { stack [gx $u] $drain_y 3 6 }

    # coupling resistors under the straps, tank end up
    foreach u [list -$s $s] end {p n} {
        ldevice rc_${which}$end $u $res_y 0 sg13g2::rppd rc_${which}$end w 1 l 4.4 bar 0
        via 2 [gx $u] [expr {$res_y + 2.44}] 0.3 0.145
        stack [gx $u] [expr {$res_y + 2.44}] 3 6
        via 2 [gx $u] [expr {$res_y - 2.44}] 0.3 0.145
    }

    # bank pins down to the control and supply rails
    global rails
    foreach {name u} $bank_pins {
        set y [dict get $rails $name]
        set width [expr {$name in {vdd vss} ? 0.2 : 0.1}]
        lrect metal4 [expr {$u - $width}] [expr {$y - 0.2}] [expr {$u + $width}] [expr {$bank_y + 0.5}]
        via 3 [gx $u] $y $width 0.2 0.06 0
    }
}

# TUNING
# Below the rails, each tank node has its coupling capacitor, two varactor devices under it and a
# gate resistor beside them, all mirrored about the half axis. The bottom plate is on the tank,
# so its substrate capacitance loads the tank and not the varactor gate.
proc tuning {which} {
    global side strap_u strap_low coupling_width coupling_height coupling_u coupling_y varactor_w varactor_l varactor_fingers \
        varactor_rows gate_y gate_bias_u gate_bias_length tune_y bias_y rails supply_low ground_low
    set side [expr {$which eq "i" ? -1 : 1}]
    set plate [expr {$coupling_height / 2.0 + 0.6}]
    set pitch [expr {$varactor_l + 0.38}]
    set nf $varactor_fingers
    set row_half [expr {$nf * $pitch / 2.0 + 0.2}]
    set gate_offset [expr {$varactor_w / 2.0 + 0.22}]
    set gate_line [expr {$gate_offset + 0.12}]

    foreach sign {-1 1} end {p n} {
        set u [expr {$sign * $coupling_u}]
        set flip [expr {$sign > 0}]

        # coupling capacitor, bottom plate up to the strap, top plate down to the gates
        # It is taller than the generator's 30 um limit, which is raised as for xcvt.
        ldevice cv_$which$end $u $coupling_y $flip sg13g2::cap_cmim cv_$which$end w $coupling_width l $coupling_height \
            lmax $coupling_height
        set s [expr {$sign * $strap_u}]
        lrect metal5 [expr {$s - 2.5}] [expr {$coupling_y + $plate - 0.5}] [expr {$s + 2.5}] 1.2
        lrect via5 [expr {$s - 2.0}] [expr {$strap_low + 0.5}] [expr {$s + 2.0}] 0.7
        lrect metal6 [expr {$u - 1.5}] [expr {$coupling_y - $plate + 1.0}] [expr {$u + 1.5}] [expr {$gate_y - 0.8}]
        stack [gx $u] $gate_y 3 6

        # varactor devices, sources and drains on a vtune strap across the axis
        foreach y $varactor_rows row {0 1} {
            set name v_$which${end}$row
            ldevice $name $u $y $flip sg13g2::sg13_lv_nmos $name w $varactor_w l $varactor_l nf $nf m 1 guard 1
            for {set k 0} {$k <= $nf} {incr k} {
                via 2 [gx [expr {$u + ($k - $nf / 2.0) * $pitch}]] $y 0.1 0.4 0
            }
            # The generator's gate pads are under the Metal2 minimum area, so each grows outwards.
            for {set k 0} {$k < $nf} {incr k} {
                set gate_u [expr {$u + ($k + 0.5 - $nf / 2.0) * $pitch}]
                foreach outward {1 -1} {
                    set pad [expr {$y + $outward * $gate_offset}]
                    lrect metal2 [expr {$gate_u - 0.14}] [expr {$pad - $outward * 0.145}] [expr {$gate_u + 0.14}] \
                        [expr {$pad + $outward * 0.38}]
                }
                via 2 [gx $gate_u] [expr {$y + $gate_line}] 0.1 0.1 0
            }
            set inner [expr {$row == 0 ? $gate_bias_u - 0.2 : $coupling_u - $row_half}]
            lrect metal3 [expr {$sign * $inner}] [expr {$y + $gate_line - 0.21}] [expr {$sign * ($coupling_u + $row_half)}] \
                [expr {$y + $gate_line + 0.21}]
        }
        set link_y [expr {[lindex $varactor_rows 1] + $gate_line}]
        via 3 [gx $u] $link_y
        lrect metal4 [expr {$u - 0.25}] $link_y [expr {$u + 0.25}] $gate_y

        # gate resistor from the upper gate line down to the vbv branch
        set r [expr {$sign * $gate_bias_u}]
        set reach [expr {$gate_bias_length / 2.0 + 0.28}]
        ldevice rv_$which$end $r [expr {$gate_y - $reach}] $flip sg13g2::rppd rv_$which$end w 0.5 l $gate_bias_length bar 0 guard 0
        via 2 [gx $r] $gate_y 0.25 0.1
        set bottom [expr {$gate_y - 2 * $reach}]
        lrect metal2 [expr {$r - 0.15}] $bias_y [expr {$r + 0.15}] $bottom
        via 2 [gx $r] $bias_y 0.15 0.15
    }

    # one vtune strap a row, and the link from the branch at the axis
    set reach [expr {$coupling_u + $row_half}]
    foreach y $varactor_rows {
        lrect metal3 -$reach [expr {$y - 0.5}] $reach [expr {$y + 0.5}]
    }
    foreach y [concat $tune_y $varactor_rows] { via 3 [gx 0] $y }
    lrect metal4 -0.25 $tune_y 0.25 [lindex $varactor_rows 0]

    # The supplies pass between the two capacitors: vdd on the axis, and vss on both sides of
    # it, so p and n see the same lines.
    set vdd_y [dict get $rails vdd]
    lrect metal2 -0.25 $supply_low 0.25 [expr {$vdd_y + 0.2}]
    via 2 [gx 0] $vdd_y 0.2 0.15
    lrect metal4 -1.85 $ground_low -1.45 [expr {[dict get $rails vss] - 0.2}]
    lrect metal4 1.45 $ground_low 1.85 [expr {$vdd_y - 1.0}]
    foreach u {-1.65 1.65} { via 4 [gx $u] [expr {$ground_low + 0.4}] }
}

# TOP CELL
load qvco_core -force
box 0 0 0 0

set rails {b0 1.5 b1 3.0 b2 4.5 b3 6.0 b4 7.5 vdd 9.0 vss 10.5}
foreach {name y} $rails {
    rect metal3 -$edge [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
}

set bank_height [draw_cap_bank]
load qvco_core
units microns
snap user

# rows above the bank
set base [expr {$bank_y + $bank_height}]
foreach {name offset} {cap_y 13 tail_y 30 enable_y 39 pair_y 52 cpl_tail_y 62 cpl_enable_y 70 \
        cpl_pair_y 81 res_y 101 top 108} {
    set $name [expr {$base + $offset}]
}
# rows below the rails
set coupling_y [expr {-2.0 - $coupling_height / 2.0 - 0.6}]
set strap_low -1.0
set gate_y [expr {$coupling_y - $coupling_height / 2.0 - 2.5}]
set varactor_rows [list [expr {$gate_y - $varactor_w / 2.0 - 0.34}] [expr {$gate_y - $varactor_w / 2.0 - 4.84}]]
set tune_y [expr {[lindex $varactor_rows 1] - 3.0}]
set bias_y [expr {$tune_y - 1.5}]
set divider_y [expr {$bias_y - 3.0}]
set lower_y [expr {$divider_y - 3.0}]
set supply_low [expr {$divider_y - 0.6}]   ;# vdd line down to the divider
set filter_plate [expr {$filter_side + 0.5 + 0.6}]   ;# half the square of four, bottom plate included
set filter_y [expr {$lower_y - 3.5 - $filter_plate}]
set ground_low [expr {$filter_y + $filter_plate - 1.6}]   ;# vss lines down onto the xcvt bottom plate
set trunk_low [expr {$filter_y + $filter_plate + 1.6}]
set bottom [expr {$filter_y - $filter_plate - 2.0}]

set channel {vss 96.0 gqp 94.6 gqn 93.2 vss 91.8 gin 90.4 gip 89.0 vss 87.6}   ;# Metal4 tracks above the base

half i
half q
tuning i
tuning q

# SHIELDS BESIDE THE COUPLING CAPACITORS
# The n capacitors of I and Q face each other across the centre line, so a vss shield on
# Metal5 and TopMetal1 runs between them. Its twins run outside the p capacitors, so that p and n
# see the same neighbour. Each shield drops to the vss rail.
set shield_half 0.82
set shield_gap 2.08
set shield_low [expr {$coupling_y - $coupling_height / 2.0 - 1.4}]
set shield_high [expr {$coupling_y + $coupling_height / 2.0 + 0.6}]
set shield_x [expr {$axis + $coupling_u + $coupling_width / 2.0 + 0.6 + $shield_gap + $shield_half}]
set vss_y [dict get $rails vss]
foreach x [list -$shield_x 0 $shield_x] {
    rect metal5 [expr {$x - $shield_half}] $shield_low [expr {$x + $shield_half}] $vss_y
    rect metal6 [expr {$x - $shield_half}] $shield_low [expr {$x + $shield_half}] $shield_high
    for {set y [expr {$shield_low + 1.5}]} {$y < $shield_high - 1.0} {set y [expr {$y + 5.0}]} {
        via 5 $x $y
    }
    via 4 $x $vss_y
    via 3 $x $vss_y
}

# VTUNE AND VBV
# Both arrive on the centre line and branch to the two half axes, so every varactor and every
# gate resistor sees the same path. The divider sits under the branches, and xcvt under the
# divider with xcvb beneath its bottom plate.
rect metal4 -0.5 $trunk_low 0.5 $tune_y
via 3 0 $tune_y 0.45 0.25
rect metal3 [expr {-$axis - 0.4}] [expr {$tune_y - 0.3}] [expr {$axis + 0.4}] [expr {$tune_y + 0.3}]
set reach [expr {$axis + $gate_bias_u + 0.3}]
rect metal3 -$reach [expr {$bias_y - 0.3}] $reach [expr {$bias_y + 0.3}]

# filter capacitor
# The kit's rules allow at most 5625 um2 in one MIM, so xcvt is four capacitors in a square, 1 um
# apart so that their bottom plates merge. The generator stops cap_cmim at 30 um a side, which
# the rules do not, so its limit is raised. A TopMetal1 cross fills the gaps between the top
# plates, and its arm on the centre line carries vtune from the port at the bottom up to the trunk.
set offset [expr {$filter_side / 2.0 + 0.5}]
foreach {name x y} [list cvt_0 -$offset $offset cvt_1 $offset $offset cvt_2 -$offset -$offset cvt_3 $offset -$offset] {
    device $name $x [expr {$filter_y + $y}] 0 sg13g2::cap_cmim $name w $filter_side l $filter_side \
        wmax $filter_side lmax $filter_side
}
rect metal6 -3.0 $bottom 3.0 [expr {$trunk_low + 0.8}]
set reach [expr {2 * $offset - 0.7}]
rect metal6 -$reach [expr {$filter_y - 1.5}] $reach [expr {$filter_y + 1.5}]
via 4 0 $trunk_low
via 5 0 $trunk_low

# decoupling capacitor under the bottom plate, sources and drains tied up to it and gates out to
# two risers that climb to the vbv branch
set finger_pitch [expr {$decouple_l + 0.38}]
set gate_pad [expr {$decouple_w / 2.0 + 0.22}]
set middle_row [expr {($decouple_rows - 1) / 2.0}]
for {set row 0} {$row < $decouple_rows} {incr row} {
    set y [expr {$filter_y + ($row - $middle_row) * $decouple_pitch}]
    device cvb_$row 0 $y 0 sg13g2::sg13_lv_nmos cvb_$row w $decouple_w l $decouple_l nf 2 m 1 guard 1
    foreach x [list -$finger_pitch 0 $finger_pitch] {
        via 2 $x $y 0.1 0.4 0
        stack $x $y 3 5
    }
}
set riser_low [expr {$filter_y - $middle_row * $decouple_pitch - $gate_pad - 0.15}]
foreach x [list -$riser_x $riser_x] {
    rect metal2 [expr {$x - 0.15}] $riser_low [expr {$x + 0.15}] $bias_y
    via 2 $x $bias_y 0.15 0.15
}

# divider: xrvt and xrvb1 in one row, their vbv ends facing at the centre, xrvb2 under xrvb1
proc bar {name x y length} {
    global divider_width
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $divider_width l $length bar 0 guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [num [expr {$x - ($x2 - $x1) / 2.0}]] [num [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return [expr {$length / 2.0 + 0.28}]
}
lassign $divider_lengths top_length upper_length lower_length
set reach [bar rvt [expr {2.0 + $top_length / 2.0 + 0.28}] $divider_y $top_length]
set vdd_end [expr {2.0 + 2 * $reach}]
set reach [bar rvb1 [expr {-2.0 - $upper_length / 2.0 - 0.28}] $divider_y $upper_length]
set middle [expr {-2.0 - 2 * $reach}]
bar rvb2 [expr {$middle + $lower_length / 2.0 + 0.28}] $lower_y $lower_length
set vss_end [expr {$middle + $lower_length + 0.56}]

foreach x {-2.0 2.0} {
    rect metal2 [expr {$x - 0.15}] $divider_y [expr {$x + 0.15}] $bias_y
    via 2 $x $bias_y 0.15 0.15
}
rect metal2 [expr {$middle - 0.15}] $lower_y [expr {$middle + 0.15}] $divider_y
# vdd crosses the Q riser on Metal3
foreach x [list $vdd_end $axis] { via 2 $x $divider_y }
rect metal3 $vdd_end [expr {$divider_y - 0.25}] $axis [expr {$divider_y + 0.25}]
stack $vss_end $lower_y 2 5
rect metal5 [expr {$vss_end - 0.5}] [expr {$filter_y + $filter_plate - 0.3}] [expr {$vss_end + 0.5}] $lower_y

# bias and enable lines across both halves, with the two enable lines joined at the centre
set lines [list nb_core [expr {$tail_y + 3.22}] en [expr {$enable_y + 3.22}] \
    nb_cpl [expr {$cpl_tail_y + 2.22}] en [expr {$cpl_enable_y + 3.22}]]
foreach {name y} $lines {
    rect metal3 -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
}
set low [expr {$enable_y + 3.22}]
set high [expr {$cpl_enable_y + 3.22}]
via 3 0 $low
via 3 0 $high
rect metal4 -0.25 $low 0.25 $high

# vss: tail sources, rail and channel shields joined at both outer edges
set vss_lines [list 10.5 [expr {$tail_y - 1.1}] [expr {$cpl_tail_y - 1.1}]]
foreach x [list [expr {-$edge + 0.5}] [expr {$edge - 0.5}]] {
    rect metal4 [expr {$x - 0.35}] 10.5 [expr {$x + 0.35}] [expr {$base + [lindex $channel 1]}]
    foreach y $vss_lines { via 3 $x $y }
    # substrate ties, so that the tie net and vss are one
    foreach y [lrange $vss_lines 1 end] {
        rect psubstratepdiff [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect psubstratepcontact [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        stack $x $y 1 3
    }
    foreach y $vss_lines {
        rect metal3 [expr {min($x, 0) - 0.0}] [expr {$y - 0.45}] [expr {max($x, 0)}] [expr {$y + 0.45}]
    }
}

# COUPLING CHANNEL
# The gq pair runs on the upper tracks and the gi pair on the lower ones, with vss between, above
# and below. Every line spans the channel, so a drop of one pair crosses both lines of the other
# and the cross terms cancel in the difference.
set span [expr {$edge - 4.0}]
set res_low [expr {$res_y - 2.44}]
set cpl_gate_far [expr {$cpl_pair_y + 4.6}]
set outer [expr {$axis + $strap_u}]
set inner [expr {$axis - $strap_u}]
set shields {}
foreach {name offset} $channel {
    set y [expr {$base + $offset}]
    if {$name eq "vss"} {
        lappend shields $y
        rect metal4 -$edge [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    } else {
        set track($name) $y
        rect metal4 -$span [expr {$y - 0.3}] $span [expr {$y + 0.3}]
    }
}

# drops from the resistors and up to the pair gates
set drops [list gip -$outer $res_low gin -$inner $res_low gqp $outer $res_low gqn $inner $res_low \
    gqp [expr {-$axis - $landing}] $cpl_gate_far gqn [expr {-$axis + $landing}] $cpl_gate_far \
    gip [expr {$axis - $landing}] $cpl_gate_far gin [expr {$axis + $landing}] $cpl_gate_far]
foreach {name x end} $drops {
    rect metal3 [expr {$x - 0.2}] $track($name) [expr {$x + 0.2}] $end
    via 3 $x $track($name)
}

# The resistor drops run under their own straps, and the gi drops are longer, so a vss plate on
# Metal5 covers each one from the middle of its resistor down to the lowest shield.
foreach x [list -$outer -$inner $inner $outer] {
    rect metal5 [expr {$x - 0.8}] [expr {[lindex $shields end] - 0.3}] [expr {$x + 0.8}] $res_y
    foreach y $shields { via 4 $x $y }
}

# NEUTRALISING TABS
# Inside the devices, each tank node couples more to the gate of its own coupling device (0.27 fF)
# and to the line of its own resistor than to their twins. A Metal5 tab from the strap over each
# twin line makes up the difference. Tab lengths were tuned on the extracted netlist.
foreach {tank x twin_of_gate twin_of_resistor} [list ip -$outer gqn gin in -$inner gqp gip \
        qp $outer gip gqn qn $inner gin gqp] {
    set dir [expr {(abs($x) > $axis ? 1.0 : -1.0) * ($x < 0 ? 1.0 : -1.0)}]
    foreach {line length} [list $twin_of_gate $tab_gate $twin_of_resistor $tab_resistor] {
        set y $track($line)
        rect metal5 [expr {$x + $dir * 1.57}] [expr {$y - 0.43}] [expr {$x + $dir * (3.0 + $length)}] [expr {$y + 0.43}]
        via 5 [expr {$x + $dir * 2.0}] $y
    }
}

# PORTS
foreach name {ip in qn qp} x [list -$outer -$inner $inner $outer] {
    tag $name metal7 [expr {$x - 3}] [expr {$top - 2}] [expr {$x + 3}] $top
}
foreach {name y} $rails {
    tag $name metal3 -$edge [expr {$y - 0.3}] [expr {-$edge + 1}] [expr {$y + 0.3}]
}
foreach {name y} [lrange $lines 0 5] {
    tag $name metal3 -$edge [expr {$y - 0.25}] [expr {-$edge + 1}] [expr {$y + 0.25}]
}
tag vtune metal6 -3.0 $bottom 3.0 [expr {$bottom + 1}]

select top cell
puts "qvco_core bounding box: [box values]"
gds write qvco_core.gds
quit -noprompt
