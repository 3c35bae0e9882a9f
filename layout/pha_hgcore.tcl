drc off
units microns
snap internal

# nets that run along the routing channel, bottom track first
set tracks {vss vdd ib ibf vbp vbpt t1 t2 vbpc vbnc vbc vbcp sp sn nb d1 d3 fold top outh fb vgh vcm
            pad vgl mh ml cin fr vgf q pb s1 s2 sm da r e pe cls vbr6 vbr8 fbc}
set ports {vdd vss pad vgh vgl vcm outh fb ib fbc}

# floor plan: a row of transistors under the channel, passives above it
set row_top 0.0
set channel_gap 3.0
set track_pitch 1.0
set device_gap 3.0

# no point of a pmos diffusion may lie over 20 um from its well tie (LU.a)
set max_finger 30.0

set channel_bottom [expr {$row_top + $channel_gap}]
set channel_top [expr {$channel_bottom + $track_pitch * ([llength $tracks] + 1)}]
set upper_bottom [expr {$channel_top + $channel_gap}]
set track_index 0
foreach net $tracks {
    set track_y($net) [expr {$channel_bottom + $track_pitch * ($track_index + 1)}]
    incr track_index
}
set metal3_stubs {}
set metal5_stubs {}
set cursor_lower 0.0
set lowest 0.0
set cursor_upper 0.0

# drawing primitives

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stacked via between metal levels, cut areas drawn by magic
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 5} {
            pad metal5 $x $y 0.6
            pad metal6 $x $y 1.0
            pad via5 $x $y 0.5
        } else {
            pad metal$level $x $y 0.2
            pad metal$upper $x $y 0.2
            pad via$level $x $y 0.15
        }
    }
}

# a transistor reaches its track on metal3, a passive on metal5
proc metal3_stub {net x y from} {
    global metal3_stubs track_y
    if {![info exists track_y($net)]} {error "no track for $net"}
    if {$from < 3} {stack $x $y $from 3}
    lappend metal3_stubs [list $net $x $y]
}

proc metal5_stub {net x y from} {
    global metal5_stubs track_y
    if {![info exists track_y($net)]} {error "no track for $net"}
    if {$from < 5} {stack $x $y $from 5}
    lappend metal5_stubs [list $net $x $y]
}

# one generator cell, drawn in a fresh cell and returned with its ring box
proc generate {cell device parameters} {
    set values [dict merge [sg13g2::${device}_defaults] $parameters]
    set values [sg13g2::${device}_check $values]
    cellname create $cell
    pushstack $cell
    box values 0 0 0 0
    sg13g2::${device}_draw $values
    property gencell $device
    property parameters $values
    set ring [property FIXED_BBOX]
    select top cell
    set extent [box values]
    select clear
    popstack
    return [list $ring $extent]
}

proc place {cell instance x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $instance
}

# metal1 to metal2 via on a diffusion strip, drawn by the kit's via helper
proc strip_via {x y1 y2} {
    units internal
    box values [expr {round(($x - 0.1) * 200)}] [expr {round($y1 * 200)}] \
        [expr {round(($x + 0.1) * 200)}] [expr {round($y2 * 200)}]
    sg13g2::via1_draw vert
    units microns
}

# transistor of the lower row: gate bar on top, drain vias low, source vias
# in the middle, each on its own metal2 bar; every terminal rises to the channel
proc mos {name type w l nf drain gate source bulk} {
    global row_top cursor_lower device_gap max_finger lowest
    while {[string match *pmos $type] && $w > $nf * $max_finger} {set nf [expr {2 * $nf}]}
    set finger [expr {double($w) / $nf}]
    set parameters [list w $finger l $l nf $nf guard 1 topc 1 botc 0 conn_gates 1 \
        viagate 100 set_y_to_guard 0.6]
    if {$nf == 1} {
        lappend parameters viasrc 40 viadrn 40
    } else {
        lappend parameters viasrc 30 viadrn +20
    }
    lassign [generate [string range $type end-3 end]_$name $type $parameters] ring extent
    lassign $ring rx1 ry1 rx2 ry2
    lassign $extent ex1 ey1 ex2 ey2
    set extra 1.2
    set x [expr {$cursor_lower + $extra - $ex1}]
    set y [expr {$row_top - $ey2}]
    place [string range $type end-3 end]_$name x$name $x $y
    set lowest [expr {min($lowest, $y + $ey1)}]

    set pitch [expr {$l + 0.38}]
    set yc [expr {$y - 0.095}]
    set span [expr {$finger - 0.15}]
    set gate_y [expr {$yc + $finger / 2.0 + 0.22}]
    set left [expr {$x + $rx1}]
    set top [expr {$y + $ry2}]
    metal3_stub $bulk [expr {$left - 0.15}] $top 1
    if {$nf == 1} {
        set xd [expr {$x - $pitch / 2.0}]
        set xs [expr {$x + $pitch / 2.0}]
        rect metal2 [expr {$left - 1.0}] [expr {$yc - 0.1}] $xd [expr {$yc + 0.1}]
        rect metal2 $xs [expr {$yc - 0.1}] [expr {$x + $rx2 + 1.0}] [expr {$yc + 0.1}]
        metal3_stub $drain [expr {$left - 0.9}] $yc 2
        metal3_stub $source [expr {$x + $rx2 + 0.9}] $yc 2
        metal3_stub $gate $x $gate_y 2
    } else {
        set x0 [expr {$x - $nf * $pitch / 2.0}]
        set xn [expr {$x + $nf * $pitch / 2.0}]
        set d1 [expr {$yc - $span / 2.0 + 0.1}]
        set d2 [expr {$d1 + 0.2 * $span}]
        rect metal2 [expr {$x0 - 0.1}] $d1 [expr {$xn + 0.1}] $d2
        set s1 [expr {$yc - 0.15 * $span}]
        set s2 [expr {$yc + 0.15 * $span}]
        rect metal2 [expr {$x0 + $pitch - 0.1}] $s1 [expr {$xn - $pitch + 0.1}] $s2
        metal3_stub $drain $x0 [expr {($d1 + $d2) / 2.0}] 2
        metal3_stub $source [expr {$x0 + $pitch}] $yc 2
        set xg [expr {$x + $rx2 + 0.9}]
        rect metal2 [expr {$xn - $pitch / 2.0}] [expr {$gate_y - 0.1}] $xg [expr {$gate_y + 0.1}]
        metal3_stub $gate $xg $gate_y 2
    }
    set cursor_lower [expr {$x + $ex2 + $extra + $device_gap}]
}

# interleaved pair in one diffusion with a common source: two-finger units in
# ABBA order, one dummy unit at each end with its gate on the source
proc quad {name type w l units a_drain a_gate b_drain b_gate source bulk} {
    global row_top cursor_lower device_gap
    set nf [expr {4 * $units + 4}]
    set finger [expr {double($w) / (2 * $units)}]
    set parameters [list w $finger l $l nf $nf guard 1 topc 0 botc 1 conn_gates 0 \
        viagate 100 viasrc 0 viadrn 0 set_y_to_guard 0.6]
    lassign [generate [string range $type end-3 end]_$name $type $parameters] ring extent
    lassign $ring rx1 ry1 rx2 ry2
    lassign $extent ex1 ey1 ex2 ey2
    set x [expr {$cursor_lower + 1.5 - $ex1}]
    set y [expr {$row_top - $ey2}]
    place [string range $type end-3 end]_$name x$name $x $y

    set pitch [expr {$l + 0.38}]
    set yc [expr {$y + 0.095}]
    set span [expr {$finger - 0.15}]
    set gate_y [expr {$yc - $finger / 2.0 - 0.22}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    foreach {band low high} {source -0.48 -0.30 b 0.01 0.19 a 0.30 0.48} {
        set band_low($band) [expr {$yc + $low * $span}]
        set band_high($band) [expr {$yc + $high * $span}]
    }
    set order {}
    for {set group 0} {$group < $units / 2} {incr group} {lappend order a b b a}
    if {$units % 2} {lappend order a b}
    set order [concat dummy $order dummy]

    set first(a) {}; set last(a) {}; set first(b) {}; set last(b) {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set xs [expr {$x0 + $strip * $pitch}]
        set owner [lindex $order [expr {$strip / 2}]]
        if {$strip % 2 == 0 || $owner eq "dummy"} {set band source} else {set band $owner}
        if {$band ne "source"} {
            if {$first($band) eq ""} {set first($band) $xs}
            set last($band) $xs
        }
        strip_via $xs $band_low($band) $band_high($band)
    }
    foreach band {source a b} {
        if {$band eq "source"} {
            set from [expr {$x0 - 0.1}]; set to [expr {$x0 + $nf * $pitch + 0.1}]
        } else {
            set from [expr {$first($band) - 0.1}]; set to [expr {$last($band) + 0.1}]
        }
        rect metal2 $from $band_low($band) $to $band_high($band)
    }

    # gate bars under the ring: a on metal3 at the contacts, b one level lower
    set bar_b [expr {$y + $ry1 - 1.2}]
    set left [expr {$x + $rx1 - 1.2}]
    set right [expr {$x + $rx2 + 1.2}]
    for {set finger_index 0} {$finger_index < $nf} {incr finger_index} {
        set xg [expr {$x0 + ($finger_index + 0.5) * $pitch}]
        set owner [lindex $order [expr {$finger_index / 2}]]
        switch $owner {
            dummy {rect metal2 [expr {$xg - 0.1}] $gate_y [expr {$xg + 0.1}] [expr {$band_low(source) + 0.5}]}
            a {stack $xg $gate_y 2 3}
            b {
                rect metal2 [expr {$xg - 0.1}] $bar_b [expr {$xg + 0.1}] $gate_y
                stack $xg $bar_b 2 3
            }
        }
    }
    rect metal3 [expr {$left - 0.15}] [expr {$gate_y - 0.15}] [expr {$x0 + $nf * $pitch}] [expr {$gate_y + 0.15}]
    rect metal3 $x0 [expr {$bar_b - 0.15}] [expr {$right + 0.15}] [expr {$bar_b + 0.15}]
    metal3_stub $a_gate $left $gate_y 3
    metal3_stub $b_gate $right $bar_b 3

    set top [expr {$y + $ry2}]
    metal3_stub $bulk [expr {$x + $rx1 - 0.15}] $top 1
    metal3_stub $source $x0 [expr {$band_low(source) + 0.3}] 2
    metal3_stub $a_drain $first(a) [expr {$band_low(a) + 0.3}] 2
    metal3_stub $b_drain $first(b) [expr {$band_low(b) + 0.3}] 2
    set cursor_lower [expr {$x + $ex2 + 1.5 + $device_gap}]
}

# substrate ring around a group of the lower row, tied to vss at its corner
proc group {name body} {
    global cursor_lower row_top device_gap lowest
    set x1 $cursor_lower
    set cursor_lower [expr {$cursor_lower + 1.5}]
    set lowest $row_top
    uplevel 1 $body
    set x2 [expr {$cursor_lower - $device_gap + 1.0}]
    set y1 [expr {$lowest - 1.2}]
    set y2 [expr {$row_top + 1.2}]
    set parameters [dict merge $sg13g2::ruleset \
        {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
    cellname create ring_$name
    pushstack ring_$name
    box values 0 0 0 0
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    popstack
    place ring_$name xring_$name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    metal3_stub vss $x1 $y2 1
    set cursor_lower [expr {$x2 + $device_gap}]
}

# cmim array: plates joined across the gaps, the bottom plate reaches the
# channel on metal5, the top plate through a TopVia1 beside it; an array of
# the lower row sits under the row's top edge with its tabs upward
proc caps {name w l nx ny top bottom {side upper}} {
    global upper_bottom cursor_upper cursor_lower row_top device_gap
    set parameters [list w $w l $l wmax 75 lmax 75 nx $nx ny $ny]
    lassign [generate cmim_$name cap_cmim $parameters] ring extent
    lassign $extent ex1 ey1 ex2 ey2
    if {$side eq "upper"} {
        set x [expr {$cursor_upper + 3.0 - $ex1}]
        set y [expr {$upper_bottom + 4.0 - $ey1}]
        set direction -1
    } else {
        set x [expr {$cursor_lower + 3.0 - $ex1}]
        set y [expr {$row_top - 4.0 - $ey2}]
        set direction 1
    }
    place cmim_$name x$name $x $y
    set x1 [expr {$x + $ex1}]; set x2 [expr {$x + $ex2}]
    set y1 [expr {$y + $ey1}]; set y2 [expr {$y + $ey2}]
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 [expr {$x1 + 0.62}] [expr {$y1 + 0.62}] [expr {$x2 - 0.62}] [expr {$y2 - 0.62}]

    set edge [expr {$direction < 0 ? $y1 : $y2}]
    set tab_x [expr {$x2 - 2.0}]
    rect metal6 [expr {$tab_x - 1.0}] [expr {$edge + 3.0 * $direction}] [expr {$tab_x + 1.0}] [expr {$edge - 2.0 * $direction}]
    stack $tab_x [expr {$edge + 2.0 * $direction}] 5 6
    metal5_stub $top $tab_x [expr {$edge + 2.0 * $direction}] 5
    rect metal5 [expr {$x1 + 0.5}] [expr {$edge + $direction}] [expr {$x1 + 1.5}] $edge
    metal5_stub $bottom [expr {$x1 + 1.0}] [expr {$edge + 0.5 * $direction}] 5
    if {$side eq "upper"} {
        set cursor_upper [expr {$x2 + $device_gap}]
    } else {
        set cursor_lower [expr {$x2 + $device_gap}]
    }
}

# rhigh units side by side in one ring; each head either falls to its track
# or, for a net of this array alone, joins the next unit's head on metal2
proc resistors {name device w l heads} {
    global upper_bottom cursor_upper device_gap track_y
    set count [llength $heads]
    set parameters [list w $w l $l nx $count guard 1 bar 0]
    lassign [generate ${device}_$name $device $parameters] ring extent
    lassign $ring rx1 ry1 rx2 ry2
    lassign $extent ex1 ey1 ex2 ey2
    set x [expr {$cursor_upper + 1.5 - $ex1}]
    set y [expr {$upper_bottom + 1.5 - $ey1}]
    place ${device}_$name x$name $x $y
    set pitch [expr {$w + 0.48}]
    if {$count > 1 && $pitch < 1.4} {error "$name: units too narrow to share a ring"}
    set head [expr {$l / 2.0 + 0.28}]
    set x0 [expr {$x - ($count - 1) * $pitch / 2.0}]
    metal5_stub vss [expr {$x + $rx1 - 0.15}] [expr {$y + $ry1}] 1

    set previous_top ""; set previous_bottom ""
    set index 0
    foreach pair $heads {
        lassign $pair top bottom
        set xh [expr {$x0 + $index * $pitch}]
        foreach net [list $top $bottom] side {1 -1} previous {previous_top previous_bottom} {
            set yh [expr {$y + $side * $head}]
            if {$net eq [set $previous]} {
                rect metal2 [expr {$xh - $pitch}] [expr {$yh - 0.15}] $xh [expr {$yh + 0.15}]
            } elseif {[info exists track_y($net)]} {
                if {$side > 0} {
                    stack $xh $yh 2 3
                    set xj [expr {$xh + ($count == 1 ? max($pitch / 2.0, 0.8) : $pitch / 2.0)}]
                    rect metal3 [expr {$xh - 0.15}] [expr {$yh - 0.15}] [expr {$xj + 0.15}] [expr {$yh + 0.15}]
                    metal5_stub $net $xj $yh 3
                } else {
                    metal5_stub $net $xh $yh 2
                }
            }
            set $previous $net
        }
        incr index
    }
    set cursor_upper [expr {$x + $ex2 + 1.5 + $device_gap}]
}

# gate capacitors of the upper row: one transistor unit repeated in columns,
# drain, source and body on a rail strap at the left of each column, the gate
# on a strap at its right, each strap falling to its track
proc gatecaps {name type w l nf columns rows gate rail} {
    global upper_bottom cursor_upper device_gap
    set finger [expr {double($w) / $nf}]
    set parameters [list w $finger l $l nf $nf guard 1 topc 1 botc 0 conn_gates 1 \
        viagate 100 viasrc 30 viadrn +20 set_y_to_guard 0.6]
    set cell [string range $type end-3 end]_$name
    lassign [generate $cell $type $parameters] ring extent
    lassign $ring rx1 ry1 rx2 ry2
    lassign $extent ex1 ey1 ex2 ey2
    set pitch [expr {$l + 0.38}]
    set span [expr {$finger - 0.15}]
    set column_pitch [expr {$rx2 - $rx1 + 2.0 + 0.4 + 1.5 + max(0.0, ($ex2 - $ex1) - ($rx2 - $rx1))}]
    set row_pitch [expr {$ey2 - $ey1 + 1.0}]
    set bottom [expr {$upper_bottom + 3.0}]
    set top [expr {$bottom + $rows * $row_pitch - 1.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$cursor_upper + 1.5 + $column * $column_pitch - $ex1}]
        set xs [expr {$x + $rx1 - 1.0}]
        set xg [expr {$x + $rx2 + 1.0}]
        set x0 [expr {$x - $nf * $pitch / 2.0}]
        set xn [expr {$x + $nf * $pitch / 2.0}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$bottom + $row * $row_pitch - $ey1}]
            place $cell x${name}_${column}_$row $x $y
            set yc [expr {$y - 0.095}]
            set gate_y [expr {$yc + $finger / 2.0 + 0.22}]
            set d1 [expr {$yc - $span / 2.0 + 0.1}]
            set d2 [expr {$d1 + 0.2 * $span}]
            set s1 [expr {$yc - 0.15 * $span}]
            set s2 [expr {$yc + 0.15 * $span}]
            rect metal2 [expr {$xs - 0.2}] $d1 [expr {$xn + 0.1}] $d2
            rect metal2 [expr {$xs - 0.2}] $s1 [expr {$xn - $pitch + 0.1}] $s2
            rect metal2 [expr {$xn - $pitch / 2.0}] [expr {$gate_y - 0.1}] $xg [expr {$gate_y + 0.1}]
            stack $xs [expr {($d1 + $d2) / 2.0}] 2 3
            stack $xs $yc 2 3
            stack $xg $gate_y 2 3
            set ring_top [expr {$y + $ry2}]
            rect metal1 $xs [expr {$ring_top - 0.15}] [expr {$x + $rx1}] [expr {$ring_top + 0.15}]
            stack $xs $ring_top 1 3
        }
        rect metal3 [expr {$xs - 0.15}] [expr {$bottom - 0.5}] [expr {$xs + 0.15}] $top
        rect metal3 [expr {$xg - 0.15}] [expr {$bottom - 0.5}] [expr {$xg + 0.15}] $top
        metal5_stub $rail $xs [expr {$bottom - 0.5}] 3
        metal5_stub $gate $xg [expr {$bottom - 0.5}] 3
    }
    set cursor_upper [expr {$cursor_upper + 1.5 + $columns * $column_pitch + $device_gap}]
}

# split array: a dummy at each end and ten groups of A B L B A between them.
# A runs from pad on top to mh below, B from vgh on top to mh, and the ten L
# units make the low-gain chain, joined in pairs by metal3 jumpers.
proc split_array {w l} {
    global upper_bottom cursor_upper device_gap
    set order dummy
    for {set group 0} {$group < 10} {incr group} {lappend order a b l b a}
    lappend order dummy
    set chain_nodes {pad l1 l2 l3 l4 ml l6 l7 l8 l9 vgl}
    set count [llength $order]
    set parameters [list w $w l $l nx $count guard 1 bar 0]
    lassign [generate rhigh_split rhigh $parameters] ring extent
    lassign $ring rx1 ry1 rx2 ry2
    lassign $extent ex1 ey1 ex2 ey2
    set x [expr {$cursor_upper + 1.5 - $ex1}]
    set y [expr {$upper_bottom + 8.0 - $ey1}]
    place rhigh_split xsplit $x $y
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 0.28}]
    set x0 [expr {$x - ($count - 1) * $pitch / 2.0}]
    set yt [expr {$y + $head}]
    set yb [expr {$y - $head}]
    set level(jumper,1) [expr {$y + $ry2 + 1.5}]
    set level(jumper,-1) [expr {$y + $ry1 - 1.5}]
    set level(pad,1) [expr {$y + $ry2 + 3.5}]
    set level(vgh,1) [expr {$y + $ry2 + 6.5}]
    set level(mh,-1) [expr {$y + $ry1 - 4.0}]
    metal5_stub vss [expr {$x + $rx1 - 0.15}] [expr {$y + $ry1}] 1

    # nets of each head, top then bottom
    set chain 0
    for {set index 0} {$index < $count} {incr index} {
        set xh($index) [expr {$x0 + $index * $pitch}]
        switch [lindex $order $index] {
            dummy {set nets {vss vss}}
            a {set nets {pad mh}}
            b {set nets {vgh mh}}
            l {
                set near [lindex $chain_nodes $chain]
                set far [lindex $chain_nodes [expr {$chain + 1}]]
                if {$chain % 2 == 0} {set nets [list $near $far]} else {set nets [list $far $near]}
                incr chain
            }
        }
        lassign $nets top($index) bottom($index)
    }

    # buses on metal4, chain jumpers on metal3, every head rising on metal2
    set jumpers {}
    for {set index 0} {$index < $count} {incr index} {
        set xa $xh($index)
        if {[lindex $order $index] eq "dummy"} {
            stack $xa $yb 2 3
            rect metal3 [expr {$xa - 0.15}] $yb [expr {$xa + 0.15}] $yt
            stack $xa $yt 2 3
            metal5_stub vss $xa $yb 3
            continue
        }
        foreach side {1 -1} yh [list $yt $yb] net [list $top($index) $bottom($index)] {
            if {[info exists level($net,$side)]} {
                set yl $level($net,$side)
                rect metal2 [expr {$xa - 0.15}] $yh [expr {$xa + 0.15}] $yl
                stack $xa $yl 2 4
                lappend bus($net) $xa
            } elseif {$net eq "vgl"} {
                metal5_stub vgl $xa $yh 2
            } elseif {[info exists first($net)]} {
                # unit k of the chain lands five units along, on unit k+1
                set next [expr {$first($net) + 5 * $pitch}]
                set yl $level(jumper,$side)
                foreach xj [list $first($net) $next] {
                    rect metal2 [expr {$xj - 0.15}] $yh [expr {$xj + 0.15}] $yl
                    stack $xj $yl 2 3
                }
                rect metal3 [expr {$first($net) - 0.15}] [expr {$yl - 0.15}] [expr {$next + 0.15}] [expr {$yl + 0.15}]
                if {$net eq "ml"} {metal5_stub ml [expr {$first($net) + $pitch}] $yl 3}
            } else {
                set first($net) $xa
            }
        }
    }
    foreach {net half} {pad 0.5 vgh 1.0 mh 0.5} {
        set side [expr {$net eq "mh" ? -1 : 1}]
        set yl $level($net,$side)
        set xs [lsort -real $bus($net)]
        rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$yl - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$yl + $half}]
    }
    set xp [expr {$x + $rx2 + 1.0}]
    rect metal4 [lindex $bus(pad) end] [expr {$level(pad,1) - 0.5}] [expr {$xp + 0.2}] [expr {$level(pad,1) + 0.5}]
    metal5_stub pad $xp $level(pad,1) 4
    metal5_stub vgh [expr {$x0 + 25.5 * $pitch}] $level(vgh,1) 4
    metal5_stub mh [expr {$x0 + 10.5 * $pitch}] $level(mh,-1) 4
    set cursor_upper [expr {$x + $ex2 + 3.0 + $device_gap}]
}

load pha_hgcore -silent

# input quad, pmos then nmos: units of two fingers per device
quad quadp sg13_hv_pmos 6000 0.5 120 d1 vgh nb vcm sp sp
quad quadn sg13_hv_nmos 4000 1 40 d3 vgh nb vcm sn vss

# tails and cascodes
group tails {
    mos mpt sg13_hv_pmos 1280 1 64 sp vbpt vdd vdd
    mos mc1 sg13_hv_pmos 800 0.5 16 fold vbcp d1 sp
    mos mnt sg13_hv_nmos 40 1 4 sn nb vss vss
    mos mc3 sg13_hv_nmos 500 0.5 10 fold vbc d3 vss
}

# bias mirrors
group bias {
    mos mb0 sg13_hv_nmos 8 2 1 ib ib vss vss
    mos mb2 sg13_hv_nmos 8 2 1 vbp ibf vss vss
    mos mb4 sg13_hv_nmos 8 2 1 vbpc ibf vss vss
    mos mb10 sg13_hv_nmos 4 2 1 vbcp ibf vss vss
    mos mb6 sg13_hv_nmos 8 6 1 vbnc vbnc vbr6 vss
    mos mb8 sg13_hv_nmos 10 1.4 1 vbc vbc vbr8 vss
    mos mb1 sg13_hv_pmos 20 1 1 vbp vbp vdd vdd
    mos mb3 sg13_hv_pmos 2 4 1 vbpc vbpc vdd vdd
    mos mb5 sg13_hv_pmos 10 1 1 vbnc vbp vdd vdd
    mos mb7 sg13_hv_pmos 10 1 1 vbc vbp vdd vdd
    mos mb9 sg13_hv_pmos 2 1 1 vbcp vbcp sp sp
}

# folded cascode output branch
group output {
    mos mns sg13_hv_nmos 48 2 4 fold ibf vss vss
    mos mnc sg13_hv_nmos 200 1 8 outh vbnc fold vss
    mos mpl sg13_hv_pmos 120 1 6 top vbp vdd vdd
    mos mpc sg13_hv_pmos 120 0.5 6 outh vbpc top vdd
}

# class-ab source on outh
group classab {
    mos mbo sg13_hv_pmos 60 0.5 4 outh pb vdd vdd
    mos pb sg13_hv_pmos 15 0.5 1 pb pb vdd vdd
    mos mq sg13_hv_nmos 10 0.5 1 pb q vss vss
    mos dq sg13_hv_nmos 10 0.5 1 q q vss vss
    mos mf sg13_hv_pmos 20 0.5 1 q vgf fold fold
    mos pf sg13_hv_pmos 80 0.5 4 vgf vgf fr fr
    mos nf sg13_hv_nmos 1 2 1 vgf ibf vss vss
    mos mrf sg13_hv_nmos 3 1 1 outh vbnc fr vss
}

# clamp shunt, its replica and driver, next to the output
group clamp {
    mos mcl sg13_hv_pmos 80 0.5 8 vgh e cls vdd
    mos pr sg13_hv_pmos 10 0.5 1 e e pe vdd
    mos pz sg13_hv_pmos 1 5 1 e vbp vdd vdd
    mos dn sg13_hv_nmos 8 0.5 2 e r vss vss
    mos dr1 sg13_hv_nmos 4 0.5 1 r r vss vss
    mos dof sg13_hv_nmos 16.8 2 2 r ibf vss vss
    mos dna sg13_hv_nmos 14 1 1 da da vss vss
    mos dnb sg13_hv_nmos 14 1 1 r da vss vss
    mos dp1 sg13_hv_pmos 40 1 2 da fbc s1 vdd
    mos dp2 sg13_hv_pmos 40 1 2 r vcm s2 vdd
    mos dt1 sg13_hv_pmos 56 1 4 s1 vbp vdd vdd
    mos dt2 sg13_hv_pmos 56 1 4 s2 vbp vdd vdd
}

# cascode bias capacitors at the end of the transistor row
# shifted so that their stubs miss the upper row's
set cursor_lower [expr {$cursor_lower + 4.0}]
caps cb1 40 40 1 1 vbnc sn lower
caps cb2 40 40 1 1 vbc sn lower
caps cb3 40 40 1 1 sp vbcp lower

# split array, then the input gate capacitance and its rppd beside the quad
split_array 3.5 104.8
caps cth 75 75 4 2 mh vss
caps ctl 21 21 1 1 ml vss
resistors rc rppd 2.5 1.5 {{vgh cin} {vgh cin} {vgh cin} {vgh cin}}
gatecaps cin sg13_hv_nmos 200 10 10 5 8 cin vss
gatecaps cvcm sg13_hv_nmos 200 10 10 1 8 vcm vss

# feedback array: four cap units and four rf units in series
caps cf 32.1 32.1 2 2 fb vgh
resistors rf rhigh 2.5 97.8 {{fb f1} {f2 f1} {f2 f3} {vgh f3}}

# cascode bias resistors
resistors rb6 rhigh 1 34 {{vbr6 sn}}
resistors rb8 rhigh 1 20 {{vbr8 sn}}

# bias line filter
resistors rfn rhigh 0.5 169 {{ib ibf}}
gatecaps cfn sg13_hv_pmos 200 10 10 1 2 ibf vdd

# tail gate line
resistors rt0 rhigh 0.5 169 {{vbp t1}}
resistors rt1 rhigh 0.5 169 {{t1 t2}}
resistors rt2 rhigh 0.5 169 {{t2 vbpt}}
gatecaps ct sg13_hv_pmos 200 10 10 1 2 vbpt vdd

# common-mode capacitor
caps cnb 30 30 1 1 nb vss

# clamp driver and shunt passives
resistors dra rppd 1 26.9 {{s1 sm}}
resistors drb rhigh 1 4.85 {{sm s2}}
caps dc 20 20 1 1 s1 s2
resistors rpr rppd 1 8 {{vdd pe}}
resistors rs rppd 4 4 {{vdd cls}}

# two stubs of one layer may not share a column where their spans overlap
foreach {stubs reach} [list $metal3_stubs 0.6 $metal5_stubs 0.65] {
    foreach first $stubs {
        lassign $first net x y
        foreach second [lrange $stubs [expr {[lsearch -exact $stubs $first] + 1}] end] {
            lassign $second other xo yo
            if {$net eq $other || abs($x - $xo) >= $reach} continue
            set low [expr {max(min($y, $track_y($net)), min($yo, $track_y($other)))}]
            set high [expr {min(max($y, $track_y($net)), max($yo, $track_y($other)))}]
            if {$low < $high + 0.5} {error "stubs of $net and $other cross at x $x"}
        }
    }
}
# channel: stubs onto their tracks, each track from its first stub to its last
foreach stub $metal3_stubs {
    lassign $stub net x y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track_y($net)
    stack $x $track_y($net) 3 4
    lappend track_x($net) $x
}
foreach stub $metal5_stubs {
    lassign $stub net x y
    rect metal5 [expr {$x - 0.2}] $track_y($net) [expr {$x + 0.2}] $y
    stack $x $track_y($net) 4 5
    lappend track_x($net) $x
}
foreach net $tracks {
    if {![info exists track_x($net)]} {error "track $net has no stub"}
    set xs [lsort -real $track_x($net)]
    set y $track_y($net)
    rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# ports on the tracks, in the schematic's order
set index 1
foreach net $ports {
    set x [lindex [lsort -real $track_x($net)] 0]
    set y $track_y($net)
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net c metal4
    select area label
    port make $index
    incr index
}

select top cell
puts "pha_hgcore extent [box values]"
gds write pha_hgcore_magic.gds
quit -noprompt
