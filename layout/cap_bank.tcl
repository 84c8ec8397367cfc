namespace eval bank {
    variable cx 27.0    ;# centre line, also the half width
    variable strap 4.0  ;# tp and tn strap width on TopMetal1
    variable capgap 2.9 ;# centre line to the inner Metal5 edge of a capacitor
}

# HELPERS

proc bank::snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc bank::rect {layer x1 y1 x2 y2} {
    variable cx
    set xa [snap [expr {min($x1, $x2) + $cx}]]
    set xb [snap [expr {max($x1, $x2) + $cx}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Wire of the given width between two points on one axis
proc bank::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    foreach v {x1 y1 x2 y2} {set $v [snap [set $v]]}
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Via stack between two metal levels, one cut at each level. The end pads are h wide,
# the inner ones at least 0.4 um to meet the minimum metal area.
proc bank::via {x y from to {hx 0.2} {hy 0.2}} {
    for {set k $from} {$k <= $to} {incr k} {
        if {$k == $from || $k == $to} {
            set ax $hx
            set ay $hy
        } else {
            set ax [expr {max($hx, 0.2)}]
            set ay [expr {max($hy, 0.2)}]
        }
        rect m$k [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    }
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Centre of a label in a placed device, relative to the centre line
proc bank::pin {name} {
    variable cx
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [snap [expr {($x1 + $x2) / 2.0 - $cx}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

# Draw one kit device and centre its bounding box on (x, y)
proc bank::device {name gencell x y params {turns {}}} {
    variable cx
    box values 0 0 0 0
    magic::gencell sg13g2::$gencell $name {*}$params
    select cell $name
    foreach turn $turns {eval $turn}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x + $cx - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    move ${dx}um ${dy}um
    select clear
}

proc bank::height {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [expr {$y2 - $y1}]
}

proc bank::pinlabel {index name layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Shift a device so that one of its labels lands at height y
proc bank::align {name label y} {
    lassign [pin $name/$label] px py
    select cell $name
    move 0 [snap [expr {$y - $py}]]um
    select clear
}

# ONE BIT
#
# Rows from the bottom: substrate tie, inverter and gate resistor, g_n channel, the plate
# resistors from g_n, the plate resistors to vss, pull-downs and gate bus, then the switch
# between the two capacitors. The tp half lies left of the centre line and the tn half is its
# mirror image.

# Place a plate resistor of one half, its inner end on the plate wire at x = s * 1.0, and
# return its inner and outer pins.
proc bank::plate_resistor {name kind s y len} {
    set turns [expr {$s < 0 ? {{rotate 90}} : {{rotate 90} sideways}}]
    set half [expr {($len + 0.56) / 2.0}]
    device $name $kind [expr {$s * (1.0 + $half)}] $y [list w 0.5 l $len bar 0 guard 0] $turns
    lassign [pin $name/R1] x1 y1
    lassign [pin $name/R2] x2 y2
    if {abs($x1) > abs($x2)} {
        lassign [list $x2 $y2 $x1 $y1] x1 y1 x2 y2
    }
    set dx [snap [expr {$s * 1.0 - $x1}]]
    select cell $name
    move ${dx}um 0
    select clear
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

proc bank::bit {n yb side ng vss_x b_x vdd_x pmos_units kind ltop lbot} {
    variable capgap

    # SUBSTRATE TIE
    set ytie [expr {$yb + 0.3}]
    rect psubdiff -18.5 [expr {$ytie - 0.25}] 18.5 [expr {$ytie + 0.25}]
    rect m1 -18.45 [expr {$ytie - 0.15}] 18.45 [expr {$ytie + 0.15}]
    rect psubdiffcont -18.4 [expr {$ytie - 0.15}] 18.4 [expr {$ytie + 0.15}]
    via $vss_x $ytie 1 4

    # INVERTER
    # A wider PMOS is drawn as several devices of 1 um, side by side, so the row keeps its height.
    set yr [expr {$yb + 1.0}]
    set yrail_s [expr {$yr + 0.2}]
    set ys [expr {$yr + 1.2}]
    set yda [expr {$yr + 1.8}]
    set ydb [expr {$yr + 2.5}]
    set yg [expr {$yr + 3.3}]
    set yrail_d [expr {$yr + 4.8}]
    set pmos {}
    for {set k 0} {$k < $pmos_units} {incr k} {
        set name xdp${n}[lindex {a b c d} $k]
        device $name sg13_lv_pmos [expr {-3.2 - 2.4 * $k}] $yg {w 1 l 0.13 nf 1 guard 1 viasrc 0}
        lappend pmos $name
    }
    set xn [expr {-5.6 - 2.4 * ($pmos_units - 1)}]
    device xdn${n}a sg13_lv_nmos $xn $yg {w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0}
    foreach d [concat xdn${n}a $pmos] {
        align $d G $yg
    }

    wire m2 0.4 [expr {$xn - 0.8}] $yrail_s 6.4 $yrail_s
    wire m2 0.4 [expr {$xn - 0.8}] $yrail_d 6.4 $yrail_d
    via $vss_x $yrail_s 2 4
    via $vdd_x $yrail_d 2 4

    # sources to their own rings, rings to the rails
    foreach d [concat xdn${n}a $pmos] {
        lassign [pin $d/S] sx sy
        lassign [pin $d/B] bx by
        lassign [pin $d/D] dx dy
        wire m1 0.2 $sx $sy [expr {$bx + 0.765}] $sy

        # The generator leaves the lower gate contact with a Metal2 stub under the minimum area.
        wire m2 0.2 [expr {$bx - 0.3}] [expr {2 * $dy - $yg}] [expr {$bx + 0.3}] [expr {2 * $dy - $yg}]
        if {[string match xdn* $d]} {
            rect m1 [expr {$bx - 0.15}] $yrail_s [expr {$bx + 0.15}] $by
            via $bx $yrail_s 1 2
        } else {
            set ytop [expr {2 * $dy - $by}]
            rect m1 [expr {$bx - 0.15}] $ytop [expr {$bx + 0.15}] $yrail_d
            via $bx $yrail_d 1 2
        }
    }

    # input gates and their drains (g${n}n)
    lassign [pin xdn${n}a/G] gx1
    wire m2 0.2 $gx1 $yg $b_x $yg
    wire m2 0.2 $b_x $ys $b_x $yg
    via $b_x $ys 2 4 0.15 0.15

    # At w = 0.5 um the generator's drain via comes too close to its gate via, so draw our own.
    lassign [pin xdn${n}a/D] dx dy
    rect m1 [expr {$dx - 0.13}] [expr {$dy - 0.15}] [expr {$dx + 0.13}] [expr {$dy + 0.15}]
    rect m2 [expr {$dx - 0.6}] [expr {$dy - 0.105}] [expr {$dx + 0.15}] [expr {$dy + 0.105}]
    rect m3 [expr {$dx - 0.15}] [expr {$dy - 0.15}] [expr {$dx + 0.15}] [expr {$dy + 0.15}]
    rect via1 [expr {$dx - 0.1}] [expr {$dy - 0.1}] [expr {$dx + 0.1}] [expr {$dy + 0.1}]
    rect via2 [expr {$dx - 0.1}] [expr {$dy - 0.1}] [expr {$dx + 0.1}] [expr {$dy + 0.1}]
    wire m3 0.2 $dx $dy $dx $yda
    set xdrop [expr {$dx - 1.5}]
    foreach d $pmos {
        lassign [pin $d/D] dx dy
        via $dx $dy 2 3 0.15 0.15
        wire m3 0.2 $dx $dy $dx $yda
    }
    lassign [pin [lindex $pmos 0]/D] dx dy
    wire m3 0.2 $xdrop $yda $dx $yda

    # GATE RESISTOR
    # From the bit line on the left end to the gate bus at x = 0, which now starts at yg.
    device xrg$n rhigh 4.6 $ydb {w 0.5 l 3.3 bar 0 guard 0} {{rotate 90}}
    lassign [pin xrg$n/R1] xrg_a yrg_a
    lassign [pin xrg$n/R2] xrg_b yrg_b
    set xrg_l [expr {min($xrg_a, $xrg_b)}]
    set xrg_r [expr {max($xrg_a, $xrg_b)}]
    via $b_x $ydb 2 3 0.15 0.15
    wire m3 0.2 $b_x $ydb $xrg_l $ydb
    via $xrg_l $ydb 2 3
    via $xrg_r $ydb 2 3
    wire m3 0.2 $xrg_r $ydb $xrg_r $yg
    wire m3 0.2 $xrg_r $yg 0 $yg

    # PLATE RESISTORS
    # Each plate has its own divider from g_n to vss. The lower row holds the legs from g_n, whose
    # outer ends drop to the channel, and the upper row the legs to vss, whose outer ends rise to
    # the vss strip. The rppd rows stand further apart to keep their implant blocks apart.
    set yvm [expr {$yr + 5.5}]
    set ytop_legs [expr {$yvm + 0.9}]
    set ybottom_legs [expr {$ytop_legs + ($kind eq "rppd" ? 1.5 : 1.2)}]
    set yvs [expr {$ybottom_legs + 0.75}]
    wire m3 0.2 $xdrop $yda $xdrop $yvm
    via $xdrop $yvm 2 3
    foreach s {-1 1} half {a b} {
        lassign [plate_resistor xt$half$n $kind $s $ytop_legs $ltop] ti_x ti_y to_x to_y
        lassign [plate_resistor xb$half$n $kind $s $ybottom_legs $lbot] bi_x bi_y bo_x bo_y
        set top_$half [list $ti_x $ti_y $to_x $to_y]
        set bottom_$half [list $bi_x $bi_y $bo_x $bo_y]
        wire m2 0.4 $to_x $yvm $to_x $to_y
        via $ti_x $ti_y 2 3
        via $bi_x $bi_y 2 3
        rect m1 [expr {$bo_x - 0.15}] $bo_y [expr {$bo_x + 0.15}] $yvs

        # That terminal leaves on Metal1, so its Metal2 needs a pad for the minimum area.
        rect m2 [expr {$bo_x - 0.2}] [expr {$bo_y - 0.2}] [expr {$bo_x + 0.2}] [expr {$bo_y + 0.2}]
    }
    wire m2 0.4 [expr {min($xdrop, [lindex $top_a 2])}] $yvm [lindex $top_b 2] $yvm
    set outer [expr {max(abs([lindex $bottom_a 2]), abs([lindex $bottom_b 2])) + 0.15}]

    # PULL-DOWNS AND VSS STRIP
    set ypd [expr {$yvs + 1.05}]
    set ygb [expr {$yvs + 1.85}]
    rect m1 [expr {-$outer}] [expr {$yvs - 0.2}] $outer [expr {$yvs + 0.2}]
    via $vss_x $yvs 1 4

    # At w = 0.3 um the generator's source and drain vias come too close to the gate via, so
    # both leave on Metal1, downwards, past the missing lower gate contact.
    device xpa$n sg13_lv_nmos -2.6 $ypd {w 0.3 l 0.13 nf 1 guard 0 botc 0 viasrc 0 viadrn 0} {sideways}
    device xpb$n sg13_lv_nmos 2.6 $ypd {w 0.3 l 0.13 nf 1 guard 0 botc 0 viasrc 0 viadrn 0}
    foreach d [list xpa$n xpb$n] s {-1 1} {
        lassign [pin $d/S] sx sy
        rect m1 [expr {$sx - 0.14}] $yvs [expr {$sx + 0.14}] $sy
        lassign [pin $d/G] gx gy
        wire m2 0.2 $gx $gy $gx $ygb
        lassign [pin $d/D] dx dy
        set ydown [expr {$dy - 0.4}]
        rect m1 [expr {$dx - 0.14}] [expr {$ydown - 0.15}] [expr {$dx + 0.14}] $dy
        via $dx $ydown 1 3 0.14 0.15
        wire m3 0.2 [expr {$s * 1.0}] $ydown $dx $ydown
    }
    wire m2 0.3 -2.6 $ygb 2.6 $ygb
    via 0 $ygb 2 3
    wire m3 0.2 0 $yg 0 $ygb

    # SWITCH AND CAPACITORS
    #
    # An even finger count gives the drain one strip more than the source. Such a switch is
    # drawn as two halves, the lower one with drain and source exchanged, so that xa and xb
    # get the same strips. Each strip carries vias only at the end facing its own comb.
    set ym0 [expr {$yvs + 2.35}]
    if {$ng % 2} {
        set halves [list xsw$n]
        set vias {{viadrn +40 viasrc -40}}
    } else {
        set halves [list xsw${n}_1 xsw${n}_2]
        set vias {{viadrn +40 viasrc -40} {viadrn -40 viasrc +40}}
    }
    set nf [expr {$ng / [llength $halves]}]
    set pitch [expr {2 * ($nf * 0.255 + 0.51)}]  ;# ring rows of the halves coincide
    foreach name $halves extra $vias {
        device $name sg13_lv_nmos 0 0 [list w 3 l 0.13 nf $nf guard 1 conn_gates 1 {*}$extra] \
            {{rotate 90}}
    }
    set hs [expr {[height [lindex $halves 0]] + ([llength $halves] - 1) * $pitch}]
    set hc [expr {$side + 1.2}]
    set hm [expr {max($hs, $hc)}]
    set ysw [expr {$ym0 + $hm / 2.0}]
    set yhalf [expr {$ysw + ([llength $halves] - 1) * $pitch / 2.0}]
    foreach name $halves {
        select cell $name
        move 0 [snap $yhalf]um
        select clear
        set yhalf [expr {$yhalf - $pitch}]
    }
    set ylast [expr {$yhalf + $pitch}]
    set xcap [expr {$capgap + $hc / 2.0}]
    device xca$n cap_cmim [expr {-$xcap}] $ysw [list w $side l $side]
    device xcb$n cap_cmim $xcap $ysw [list w $side l $side] {sideways}

    # gate bars down to the gate bus, ring to the vss strip
    set yfirst [expr {$ylast + ([llength $halves] - 1) * $pitch}]
    wire m2 0.2 -1.72 $yfirst -1.72 $ygb
    wire m2 0.2 1.72 $yfirst 1.72 $ygb
    set yring [expr {$ylast - $nf * 0.255 - 0.51}]
    wire m1 0.3 0 $yring 0 $yvs

    # combs: even strips of the upper half are xa, of the lower half xb
    set side_of {-1.0 1.0}
    for {set flip 0} {$flip < [llength $halves]} {incr flip} {
        set d0y [lindex [pin [lindex $halves $flip]/D0] 1]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [lindex $side_of [expr {($i + $flip) % 2}]]
            via $x [expr {$d0y - $i * 0.51}] 2 3 0.3 0.12
        }
    }
    set d0y [lindex [pin [lindex $halves 0]/D0] 1]
    set ytop [expr {$d0y + 0.1}]
    wire m3 0.3 -1.0 $ytop -1.0 [lindex $top_a 1]
    wire m3 0.3 1.0 [expr {$ytop - 0.51}] 1.0 [lindex $top_b 1]

    # bottom plates
    foreach s {-1 1} {
        wire m3 0.8 [expr {$s * 1.0}] $ysw [expr {$s * 2.4}] $ysw
        via [expr {$s * 2.4}] $ysw 3 5
        rect m5 [expr {$s * 2.15}] [expr {$ysw - 0.5}] [expr {$s * ($capgap + 0.05)}] [expr {$ysw + 0.5}]
    }

    # top plates to the straps
    variable cx
    variable strap
    set inner [expr {$cx - $strap}]
    set hp [expr {min($side - 0.8, 5.0) / 2.0}]
    rect m6 [expr {-$inner}] [expr {$ysw - $hp}] [expr {-$xcap}] [expr {$ysw + $hp}]
    rect m6 $inner [expr {$ysw - $hp}] $xcap [expr {$ysw + $hp}]

    return [list [expr {$ym0 + $hm + 1.0}] $ys]
}

# WHOLE CELL

proc draw_cap_bank {} {
    set sides {4.45 6.29 8.9 12.58 17.8}
    set fingers {3 6 12 24 48}
    set inverter {1 1 1 2 3}            ;# PMOS devices of 1 um, after the divider current
    set kinds {rhigh rhigh rhigh rhigh rppd}
    set tops {22.35 22.35 12.20 6.05 20.75}
    set bottoms {23.57 23.57 13.42 6.66 23.08}

    load cap_bank -force
    units microns
    select top cell
    erase *
    snap internal

    set vss_x -1.65
    set vdd_x 1.65
    set b_x {-1.0 -0.5 0.0 0.5 1.0}

    set yb 1.0
    set taps {}
    for {set n 0} {$n < 5} {incr n} {
        lassign [bank::bit $n $yb [lindex $sides $n] [lindex $fingers $n] \
            $vss_x [lindex $b_x $n] $vdd_x [lindex $inverter $n] [lindex $kinds $n] \
            [lindex $tops $n] [lindex $bottoms $n]] yb ys
        lappend taps $ys
    }
    set height [expr {$yb - 0.5}]

    # TRUNKS
    foreach x [list $vss_x $vdd_x] {
        bank::rect m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
    }
    foreach x $b_x y $taps {
        bank::rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
    }

    # STRAPS
    set outer $bank::cx
    set inner [expr {$outer - $bank::strap}]
    bank::rect m6 [expr {-$outer}] 0 [expr {-$inner}] $height
    bank::rect m6 $inner 0 $outer $height

    # PORTS
    set mid [expr {$height / 2.0}]
    set strap_x [expr {$outer - $bank::strap / 2.0}]
    bank::pinlabel 1 tp m6 [expr {-$strap_x}] $mid 1.0
    bank::pinlabel 2 tn m6 $strap_x $mid 1.0
    for {set n 0} {$n < 5} {incr n} {
        bank::pinlabel [expr {$n + 3}] b$n m4 [lindex $b_x $n] 0.2 0.1
    }
    bank::pinlabel 8 vdd m4 $vdd_x 0.2 0.1
    bank::pinlabel 9 vss m4 $vss_x 0.2 0.1

    select clear
    return $height
}
