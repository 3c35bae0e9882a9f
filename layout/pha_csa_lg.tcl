drc off
units microns
snap internal

# nets that run along the routing channel, bottom track first
set tracks {ib vbp vbpc vbnc sp folda foldb ta tb mg core vgl vref fb vcm
            bb tail d1 d2 fbl outl cz}
set ports {vdd vss vgl vcm core fb outl fbl ib}

# the supplies run as bands at the foot of the channel, on TopMetal2 (metal7)
# over TopMetal1: net, layer, height
set bands {vss 7 8.0 vdd 7 8.0}

# the passives above reach their own ground band at the head of the channel,
# which joins the lower one at the end of the cell
set upper_bands {vss_u 7 6.0}

# floor plan: a row of transistors under the channel, passives above it
set row_top 0.0
set channel_gap 4.5
set track_pitch 1.0
set device_gap 3.0

# no point of a pmos diffusion may lie over 20 um from its well tie (LU.a)
set max_finger 30.0

# the lower supply bands are drawn on TopMetal1 as well, under their vias;
# bands of TopMetal2 keep 5 um apart (TM2.bR), of TopMetal1 2 um
set doubled {vss vdd}
proc zone_gap {previous net} {
    global band_layer doubled
    if {$previous eq ""} {return 0.0}
    set below [expr {$previous in $doubled ? {6 7} : $band_layer($previous)}]
    set above [expr {$net in $doubled ? {6 7} : $band_layer($net)}]
    if {7 in $below && 7 in $above} {return 5.0}
    if {6 in $below && 6 in $above} {return 2.0}
    return 1.0
}
set channel_bottom [expr {$row_top + $channel_gap}]
set zone_top $channel_bottom
set previous ""
foreach {net layer height} $bands {
    set band_layer($net) $layer
    set band_height($net) $height
    set zone_top [expr {$zone_top + [zone_gap $previous $net]}]
    set track_y($net) [expr {$zone_top + $height / 2.0}]
    set zone_top [expr {$zone_top + $height}]
    set previous $net
}
set zone_top [expr {$zone_top + 1.0}]
set track_index 0
foreach net $tracks {
    set track_y($net) [expr {$zone_top + $track_pitch * ($track_index + 1)}]
    incr track_index
}
set zone_top [expr {$zone_top + $track_pitch * ([llength $tracks] + 1) + 1.0}]
set previous ""
foreach {net layer height} $upper_bands {
    set band_layer($net) $layer
    set band_height($net) $height
    set zone_top [expr {$zone_top + [zone_gap $previous $net]}]
    set track_y($net) [expr {$zone_top + $height / 2.0}]
    set zone_top [expr {$zone_top + $height}]
    set previous $net
}
set zone_top [expr {$zone_top + 1.0}]
set channel_top $zone_top
set upper_bottom [expr {$channel_top + $channel_gap}]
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

proc pad {layer x y half {height ""}} {
    if {$height eq ""} {set height $half}
    rect $layer [expr {$x - $half}] [expr {$y - $height}] [expr {$x + $half}] [expr {$y + $height}]
}

# stacked via between metal levels, cut areas drawn by magic
proc stack {x y from to {half 0.0} {height ""}} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 6} {
            set size [expr {max($half, 1.5)}]
            pad metal6 $x $y $size $height
            pad metal7 $x $y $size $height
            pad via6 $x $y [expr {$size - 0.5}] [expr {$height eq "" ? "" : $height - 0.5}]
        } elseif {$level == 5} {
            set size [expr {max($half, 1.0)}]
            pad metal5 $x $y [expr {max($half, 0.6)}] $height
            pad metal6 $x $y $size $height
            pad via5 $x $y [expr {$size - 0.5}] [expr {$height eq "" ? "" : $height - 0.5}]
        } else {
            set size [expr {max($half, 0.2)}]
            pad metal$level $x $y $size $height
            pad metal$upper $x $y $size $height
            pad via$level $x $y [expr {$size - 0.05}] [expr {$height eq "" ? "" : $height - 0.05}]
        }
    }
}

# a transistor reaches its track on metal3, a passive on metal5
proc metal3_stub {net x y from {width 0.3} {height ""}} {
    global metal3_stubs track_y
    if {![info exists track_y($net)]} {error "no track for $net"}
    if {$from < 3} {stack $x $y $from 3 [expr {$width / 2.0}] $height}
    lappend metal3_stubs [list $net $x $y $width $height]
}

proc metal5_stub {net x y from {width 0.4}} {
    global metal5_stubs track_y
    if {$net in {vdd vss}} {set net ${net}_u}
    if {![info exists track_y($net)]} {error "no track for $net"}
    if {$from < 5} {stack $x $y $from 5 [expr {$width / 2.0}]}
    lappend metal5_stubs [list $net $x $y $width]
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
        # drain and source each rise from their first strip
        metal3_stub $drain $x0 [expr {($d1 + $d2) / 2.0}] 2 0.3 [expr {0.4 * ($d2 - $d1)}]
        metal3_stub $source [expr {$x0 + $pitch}] $yc 2 0.3 [expr {0.4 * ($s2 - $s1)}]
        set xg [expr {$x + $rx2 + 0.9}]
        rect metal2 [expr {$xn - $pitch / 2.0}] [expr {$gate_y - 0.1}] $xg [expr {$gate_y + 0.1}]
        metal3_stub $gate $xg $gate_y 2
    }
    set cursor_lower [expr {$x + $ex2 + $extra + $device_gap}]
}

# interleaved pair in one diffusion with a common source: two-finger units in
# ABBA order, one dummy unit at each end with its gate on the source. Each
# band rises from every strip, and the two gate taps rise side by side on
# metal5 from the gate bars below.
proc quad {name type w l units a_drain a_gate b_drain b_gate source bulk} {
    global row_top cursor_lower device_gap lowest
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

    set strips(source) {}; set strips(a) {}; set strips(b) {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set xs [expr {$x0 + $strip * $pitch}]
        set owner [lindex $order [expr {$strip / 2}]]
        if {$strip % 2 == 0 || $owner eq "dummy"} {set band source} else {set band $owner}
        lappend strips($band) $xs
        strip_via $xs $band_low($band) $band_high($band)
    }
    foreach band {source a b} {
        if {$band eq "source"} {
            set from [expr {$x0 - 0.1}]; set to [expr {$x0 + $nf * $pitch + 0.1}]
        } else {
            set from [expr {[lindex $strips($band) 0] - 0.1}]; set to [expr {[lindex $strips($band) end] + 0.1}]
        }
        rect metal2 $from $band_low($band) $to $band_high($band)
    }

    # a column on every strip; each net rises to a track, so nothing is
    # stacked past metal4 under the gate taps
    foreach band {source a b} net [list $source $a_drain $b_drain] {
        foreach xs $strips($band) {
            set middle [expr {($band_low($band) + $band_high($band)) / 2.0}]
            metal3_stub $net $xs $middle 2 0.3 [expr {0.4 * ($band_high($band) - $band_low($band))}]
        }
    }

    # gate bars under the device, each a half of the device long: a on the
    # first bar at the left and the fourth at the right, b on the second and
    # third, so both nets reach their fingers over the same mean length of metal2
    set bar_pitch 1.8
    for {set level 1} {$level <= 4} {incr level} {
        set bar($level) [expr {$gate_y - 0.6 - $level * $bar_pitch}]
    }
    set tap_a [expr {$x - 5.0}]
    set tap_b [expr {$x + 5.0}]
    for {set finger_index 0} {$finger_index < $nf} {incr finger_index} {
        set xg [expr {$x0 + ($finger_index + 0.5) * $pitch}]
        set owner [lindex $order [expr {$finger_index / 2}]]
        set right [expr {$xg > $x}]
        switch $owner {
            dummy {rect metal2 [expr {$xg - 0.1}] $gate_y [expr {$xg + 0.1}] [expr {$band_low(source) + 0.5}]; continue}
            a {set level [expr {$right ? 4 : 1}]}
            b {set level [expr {$right ? 3 : 2}]}
        }
        rect metal2 [expr {$xg - 0.15}] $bar($level) [expr {$xg + 0.15}] $gate_y
        stack $xg $bar($level) 2 3
    }
    set left_end [expr {$x0 - 0.2}]
    set right_end [expr {$x0 + $nf * $pitch + 0.2}]
    rect metal3 $left_end [expr {$bar(1) - 0.5}] [expr {$x + 0.5}] [expr {$bar(1) + 0.5}]
    rect metal3 [expr {$tap_a - 0.5}] [expr {$bar(4) - 0.5}] $right_end [expr {$bar(4) + 0.5}]
    rect metal3 $left_end [expr {$bar(2) - 0.5}] [expr {$tap_b + 0.5}] [expr {$bar(2) + 0.5}]
    rect metal3 [expr {$x - 0.5}] [expr {$bar(3) - 0.5}] $right_end [expr {$bar(3) + 0.5}]

    # the halves meet on metal4 at their taps, and both taps start level with
    # the fourth bar
    foreach tap [list $tap_a $tap_b] top [list $bar(1) $bar(2)] low [list $bar(4) $bar(3)] {
        # at 9 ohm a cut the taps' vias would hold most of the gate path, so
        # each tap runs 6 um along its bars
        rect metal4 [expr {$tap - 1.5}] [expr {$bar(4) - 0.5}] [expr {$tap + 1.5}] [expr {$top + 0.5}]
        stack $tap $top 3 4 3.0 0.45
        stack $tap $low 3 4 3.0 0.45
        stack $tap $bar(4) 4 5 3.0 0.45
    }
    metal5_stub $a_gate $tap_a $bar(4) 5 2.0
    metal5_stub $b_gate $tap_b $bar(4) 5 2.0
    set lowest [expr {min($lowest, $bar(4) - 4.5)}]

    set top [expr {$y + $ry2}]
    metal3_stub $bulk [expr {$x + $rx1 - 0.15}] $top 1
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

# cmim array above the channel: plates joined across the gaps, the bottom
# plate reaches the channel on metal5, the top plate through a TopVia1 beside it
proc caps {name w l nx ny top bottom} {
    global upper_bottom cursor_upper device_gap
    set parameters [list w $w l $l wmax 75 lmax 75 nx $nx ny $ny]
    lassign [generate cmim_$name cap_cmim $parameters] ring extent
    lassign $extent ex1 ey1 ex2 ey2
    set x [expr {$cursor_upper + 3.0 - $ex1}]
    set y [expr {$upper_bottom + 4.0 - $ey1}]
    place cmim_$name x$name $x $y
    set x1 [expr {$x + $ex1}]; set x2 [expr {$x + $ex2}]
    set y1 [expr {$y + $ey1}]; set y2 [expr {$y + $ey2}]
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 [expr {$x1 + 0.62}] [expr {$y1 + 0.62}] [expr {$x2 - 0.62}] [expr {$y2 - 0.62}]

    set tab_x [expr {$x2 - 2.0}]
    rect metal6 [expr {$tab_x - 1.0}] [expr {$y1 - 3.0}] [expr {$tab_x + 1.0}] [expr {$y1 + 2.0}]
    stack $tab_x [expr {$y1 - 2.0}] 5 6
    metal5_stub $top $tab_x [expr {$y1 - 2.0}] 5
    rect metal5 [expr {$x1 + 0.5}] [expr {$y1 - 1.0}] [expr {$x1 + 1.5}] $y1
    metal5_stub $bottom [expr {$x1 + 1.0}] [expr {$y1 - 0.5}] 5
    set cursor_upper [expr {$x2 + $device_gap}]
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
    # a head that rises jogs half a pitch on metal3 toward the next unit,
    # whose head must then stay on metal2
    if {$pitch < 1.4} {
        for {set index 0} {$index < $count - 1} {incr index} {
            set top [lindex $heads $index 0]
            set next [lindex $heads [expr {$index + 1}] 0]
            if {[info exists track_y($top)] && [info exists track_y($next)] && $top ne $next} {
                error "$name: units too narrow for two rising heads side by side"
            }
        }
    }
    set head [expr {$l / 2.0 + 0.28}]
    set x0 [expr {$x - ($count - 1) * $pitch / 2.0}]
    rect metal1 [expr {$x + $rx1 - 0.7}] [expr {$y + $ry1 - 0.15}] [expr {$x + $rx1}] [expr {$y + $ry1 + 0.15}]
    metal5_stub vss [expr {$x + $rx1 - 0.5}] [expr {$y + $ry1}] 1

    set previous_top ""; set previous_bottom ""
    set index 0
    foreach pair $heads {
        lassign $pair top bottom
        set xh [expr {$x0 + $index * $pitch}]
        foreach net [list $top $bottom] side {1 -1} previous {previous_top previous_bottom} {
            set yh [expr {$y + $side * $head}]
            if {$net eq [set $previous]} {
                rect metal2 [expr {$xh - $pitch}] [expr {$yh - 0.15}] $xh [expr {$yh + 0.15}]
                if {$side < 0 && [info exists track_y($net)]} {set bottom_stub [list $net $xh $yh]}
            } elseif {[info exists track_y($net)]} {
                if {$side > 0} {
                    stack $xh $yh 2 3
                    set xj [expr {$xh + ($count == 1 ? max($pitch / 2.0, 1.4) : $pitch / 2.0)}]
                    # as tall as the via pads at both ends, which leave no notch
                    rect metal3 [expr {$xh - 0.2}] [expr {$yh - 0.2}] [expr {$xj + 0.2}] [expr {$yh + 0.2}]
                    metal5_stub $net $xj $yh 3
                } else {
                    if {[info exists bottom_stub]} {metal5_stub {*}$bottom_stub 2}
                    set bottom_stub [list $net $xh $yh]
                }
            }
            set $previous $net
        }
        incr index
    }
    # a bottom net falls from the last head it joins
    if {[info exists bottom_stub]} {metal5_stub {*}$bottom_stub 2}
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

        # the capacitor's current runs on metal5 straps over the column
        set strap [expr {min(20.0, ($rx2 - $rx1) / 3.0)}]
        rect metal5 [expr {$xs - 0.3}] [expr {$bottom - 1.5}] [expr {$xs + $strap}] $top
        rect metal5 [expr {$xg - $strap}] [expr {$bottom - 1.5}] [expr {$xg + 0.3}] $top
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$bottom + $row * $row_pitch - $ey1}]
            set yc [expr {$y - 0.095}]
            stack $xs [expr {$yc + 2.0}] 3 5
            stack $xs [expr {$yc - 2.0}] 3 5
            stack $xg [expr {$yc + $finger / 2.0 + 0.22 - 2.0}] 3 5
            stack $xg [expr {$yc - 2.0}] 3 5
        }
        metal5_stub $rail [expr {$xs + $strap / 2.0}] [expr {$bottom - 1.5}] 5 [expr {$strap - 1.0}]
        metal5_stub $gate [expr {$xg - $strap / 2.0}] [expr {$bottom - 1.5}] 5 [expr {$strap - 1.0}]
    }
    set cursor_upper [expr {$cursor_upper + 1.5 + $columns * $column_pitch + $device_gap}]
}

load pha_csa_lg -silent

# input pair in common centroid, four units of two fingers per device
group pair {
    quad in sg13_hv_pmos 200 1 4 folda vgl foldb vref sp sp
}

# tail and folded cascode
group fold {
    mos mpt sg13_hv_pmos 60 1 4 sp vbp vdd vdd
    mos mna sg13_hv_nmos 20 2 2 folda ib vss vss
    mos mnb sg13_hv_nmos 20 2 2 foldb ib vss vss
    mos mca sg13_hv_nmos 20 1 1 core vbnc folda vss
    mos mcb sg13_hv_nmos 20 1 1 mg vbnc foldb vss
    mos mqa sg13_hv_pmos 40 0.5 2 core vbpc ta vdd
    mos mqb sg13_hv_pmos 40 0.5 2 mg vbpc tb vdd
    mos mpa sg13_hv_pmos 40 1 2 ta mg vdd vdd
    mos mpb sg13_hv_pmos 40 1 2 tb mg vdd vdd
}

# bias mirrors
group bias {
    mos mb0 sg13_hv_nmos 8 2 1 ib ib vss vss
    mos mb2 sg13_hv_nmos 4 2 1 vbp ib vss vss
    mos mb4 sg13_hv_nmos 4 2 1 vbpc ib vss vss
    mos mb6 sg13_hv_nmos 1 4 1 vbnc vbnc vss vss
    mos mb1 sg13_hv_pmos 10 1 1 vbp vbp vdd vdd
    mos mb3 sg13_hv_pmos 3 1 1 vbpc vbpc vdd vdd
    mos mb5 sg13_hv_pmos 10 1 1 vbnc vbp vdd vdd
    mos mbb sg13_hv_pmos 10 1 1 bb vbp vdd vdd
}

# output buffer
group buffer {
    mos buf_mb sg13_hv_nmos 20 2 2 bb bb vss vss
    mos buf_mt sg13_hv_nmos 32 2 4 tail bb vss vss
    mos buf_m1 sg13_hv_nmos 20 1 2 d1 fbl tail vss
    mos buf_m2 sg13_hv_nmos 20 1 2 d2 core tail vss
    mos buf_m3 sg13_hv_pmos 20 1 2 d1 d1 vdd vdd
    mos buf_m4 sg13_hv_pmos 20 1 2 d2 d1 vdd vdd
    mos buf_m6 sg13_hv_pmos 150 1 10 outl d2 vdd vdd
    mos buf_m7 sg13_hv_nmos 120 2 8 outl bb vss vss
}

# input capacitor, feedback capacitor and the rf_l units beside it
caps ci 75 75 1 1 vgl vss
caps cf 32.1 32.1 1 1 fb vgl
resistors rf rhigh 1.4 106.8 {{fb f1} {f2 f1} {f2 f3} {f4 f3} {f4 f5} {f6 f5} {f6 f7} {vgl f7}}

# reference filter
set chain {}
for {set unit 0} {$unit < 34} {incr unit} {
    set near [expr {$unit == 0 ? "vcm" : "v$unit"}]
    set far [expr {$unit == 33 ? "vref" : "v[expr {$unit + 1}]"}]
    lappend chain [expr {$unit % 2 ? [list $far $near] : [list $near $far]}]
}
resistors rv rhigh 0.5 99.32 $chain
gatecaps cv sg13_hv_nmos 200 10 10 1 1 vref vss

# buffer compensation
resistors rz rhigh 1 3 {{d2 cz}}
caps cc 42 42 1 1 cz outl

# two stubs of one layer may not share a column where their spans overlap,
# and a metal5 stub that ends on a band has a 1.2 um pad there
proc stubs_meet {first second reach band_pad} {
    global track_y band_layer band_height
    lassign $first net x y width
    lassign $second other xo yo width_other
    if {$net eq $other} {return 0}
    set gap [expr {abs($x - $xo) - $reach}]
    set low [expr {max(min($y, $track_y($net)), min($yo, $track_y($other)))}]
    set high [expr {min(max($y, $track_y($net)), max($yo, $track_y($other)))}]
    if {$low < $high + 0.5 && $gap < (max(0.4, $width) + max(0.4, $width_other)) / 2.0} {return 1}
    foreach a [list $first $second] b [list $second $first] {
        lassign $a net_a x_a y_a width_a
        lassign $b net_b x_b y_b width_b
        if {![info exists band_layer($net_a)]} continue
        set yz $track_y($net_a)
        set reach_y [expr {$band_height($net_a) / 2.0}]
        if {$yz + $reach_y < min($y_b, $track_y($net_b)) || $yz - $reach_y > max($y_b, $track_y($net_b))} continue
        if {$gap < (max($band_pad, $width_a) + max(0.4, $width_b)) / 2.0} {return 1}
    }
    return 0
}
foreach {stubs reach band_pad} [list $metal3_stubs 0.25 0.4 $metal5_stubs 0.22 1.2] {
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[stubs_meet [lindex $stubs $i] [lindex $stubs $j] $reach $band_pad]} {
                error "stubs meet: [lindex $stubs $i] and [lindex $stubs $j]"
            }
        }
    }
}
# channel: stubs onto their tracks, each track from its first stub to its last
foreach stub $metal3_stubs {
    lassign $stub net x y width
    if {![info exists band_layer($net)]} continue
    set yz $track_y($net)
    set reach_x [expr {max($width / 2.0, 1.0) + 0.3}]
    foreach other_stub $metal5_stubs {
        lassign $other_stub other xo yo width_other
        if {$other eq $net || abs($x - $xo) >= $reach_x + $width_other / 2.0} continue
        set reach_y [expr {$band_height($net) / 2.0}]
        if {$yz + $reach_y > min($yo, $track_y($other)) && $yz - $reach_y < max($yo, $track_y($other))} {
            error "stack of $net at x $x meets the stub of $other"
        }
    }
}
foreach stub $metal3_stubs {
    lassign $stub net x y width start
    set level [expr {[info exists band_layer($net)] ? $band_layer($net) : 4}]
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $track_y($net)

    # a column to a band runs on metal4 as well
    if {[info exists band_layer($net)]} {
        rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $track_y($net)
        stack $x $y 3 4 $half $start
    }
    set height [expr {[info exists band_height($net)] ? $band_height($net) / 2.0 - 0.5 : ""}]
    stack $x $track_y($net) 3 $level $half $height
    lappend track_x($net) $x
}
foreach stub $metal5_stubs {
    lassign $stub net x y width
    set half [expr {$width / 2.0}]
    rect metal5 [expr {$x - $half}] $track_y($net) [expr {$x + $half}] $y
    if {[info exists band_layer($net)]} {
        stack $x $track_y($net) 5 $band_layer($net) $half [expr {$band_height($net) / 2.0 - 0.5}]
    } else {
        stack $x $track_y($net) 4 5 [expr {min($half, 0.6)}] 0.2
    }
    lappend track_x($net) $x
}

foreach net $tracks {
    if {![info exists track_x($net)]} {error "track $net has no stub"}
    set xs [lsort -real $track_x($net)]
    set y $track_y($net)
    rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}
set all_x {}
foreach net [array names track_x] {set all_x [concat $all_x $track_x($net)]}
set all_x [lsort -real $all_x]
set link [expr {[lindex $all_x 0] - 8.0}]
foreach {net layer height} [concat $bands $upper_bands] {
    set xs [lsort -real $track_x($net)]
    set y $track_y($net)
    set half [expr {$height / 2.0}]
    set from [expr {[lindex $xs 0] - 1.5}]
    set to [expr {[lindex $xs end] + 1.5}]
    if {$net in {vss vss_u}} {set from [expr {min($from, $link - 3.0)}]}
    rect metal$layer $from [expr {$y - $half}] $to [expr {$y + $half}]
    if {$net in $doubled} {rect metal6 $from [expr {$y - $half}] $to [expr {$y + $half}]}
}

# link between the lower and upper ground bands at the left end, on TopMetal1
rect metal6 [expr {$link - 3.0}] $track_y(vss) [expr {$link + 3.0}] $track_y(vss_u)
stack $link $track_y(vss) 6 7 3.0 3.5
stack $link $track_y(vss_u) 6 7 3.0 3.5

# ports in the schematic's order: supplies at the middle of their bands,
# signals at the first stub of their tracks
set index 1
foreach net $ports {
    set xs [lsort -real $track_x($net)]
    set y $track_y($net)
    if {[info exists band_layer($net)]} {
        set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set layer metal$band_layer($net)
        set half 1.0
    } else {
        set x [lindex $xs 0]
        set layer metal4
        set half 0.2
    }
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $net c $layer
    select area label
    port make $index
    incr index
}

select top cell
puts "pha_csa_lg extent [box values]"
gds write pha_csa_lg_magic.gds
quit -noprompt
