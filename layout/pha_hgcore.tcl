drc off
units microns
snap internal

# nets that run along the routing channel, bottom track first
set tracks {ib ibf vbp vbpt t1 t2 vbpc vbnc vbc vbcp top outh fb vcm
            pad vgl mh ml s1 s2 sm pe vbr6 vbr8 fbc
            ts s1t s2t lc ld la og oa oc}
set ports {vdd vss pad vgh vgl vcm outh fb ib fbc}

# small nets of the class-ab source and the clamp driver stay within their
# group, on metal5 lines just above the row: net, level
set local {q 1 pb 2 vgf 3 fr 4 r 1 da 2 e 3 rp 4}

# nets that carry the supply, a pair's current or the input run as bands at
# the foot of the channel, on TopMetal2 (metal7) or TopMetal1 (metal6): net,
# layer, height. vgh is a star: each of its bands is a spoke of its own from
# the middle of the split array's common end, to the pmos gates (vgh_p), the
# nmos gates (vgh_n), the clamp (vgh_c), the feedback network (vgh_f) and the
# input capacitor's resistors (vgh_r). cls and lim carry the whole clamp current.
set bands {vss 7 12.0 vdd 7 12.0 sp 6 7.0 sn 6 7.0 d1 6 3.0 d3 6 3.0 nb 6 5.0 fold 6 3.0
           cls 6 3.0 lim 6 3.0 vgh_p 7 6.0 vgh_n 7 8.0 vgh_c 7 6.0 vgh_f 7 4.0
           vgh_r 7 4.0 cin 6 8.0}

# the passives above reach their own supply bands at the head of the channel,
# which join the lower ones at the ends of the cell
set upper_bands {vss_u 7 8.0 vdd_u 7 8.0}

# floor plan: a row of transistors under the channel, passives above it
set row_top 0.0
set channel_gap 4.5
set track_pitch 1.0
set device_gap 3.0

# no point of a diffusion may lie over 20 um from its tie: a pmos's from its
# well tie (LU.a), an nmos's from the substrate ring of its group (LU.b)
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
foreach {net level} $local {
    set track_y($net) [expr {$row_top + 0.9 * $level}]
}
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
set star_drops {}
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
proc mos {name type w l nf drain gate source bulk {spread 0}} {
    global row_top cursor_lower device_gap max_finger lowest
    while {$w > $nf * $max_finger} {set nf [expr {2 * $nf}]}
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
    if {$spread} {
        # clear of the first column
        rect metal1 [expr {$left - 0.7}] [expr {$top - 0.15}] $left [expr {$top + 0.15}]
        metal3_stub $bulk [expr {$left - 0.5}] $top 1
    } else {
        metal3_stub $bulk [expr {$left - 0.15}] $top 1
    }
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
        # a device of the pair's current rises on a column every few strips
        set step [expr {$spread ? max(2, 2 * ($nf / 16)) : $nf + 2}]
        set column [expr {$spread == 2 ? 1.0 : ($spread && $l >= 1.0 ? 0.6 : 0.3)}]
        set drains {}; set sources {}
        for {set strip 0} {$strip <= $nf} {incr strip $step} {
            lappend drains $strip
            if {$strip < $nf} {lappend sources [expr {$strip + 1}]}
        }
        # a cascode rises on its two end strips and one source strip between,
        # to keep the fold light
        if {$spread == 3} {
            set column 0.6
            set drains [list 0 $nf]
            set sources [list [expr {$nf / 2 | 1}]]
        }
        foreach strip $drains {
            metal3_stub $drain [expr {$x0 + $strip * $pitch}] [expr {($d1 + $d2) / 2.0}] 2 $column [expr {0.4 * ($d2 - $d1)}]
        }
        foreach strip $sources {
            metal3_stub $source [expr {$x0 + $strip * $pitch}] $yc 2 $column [expr {0.4 * ($s2 - $s1)}]
        }
        # a tail of few fingers carries its current on a strap over the drain bar
        if {$spread == 2} {
            stack $x [expr {($d1 + $d2) / 2.0}] 2 4 [expr {($xn - $x0) / 2.0 + 0.1}] [expr {0.5 * ($d2 - $d1)}]
        }
        set xg [expr {$x + $rx2 + 0.9}]
        rect metal2 [expr {$xn - $pitch / 2.0}] [expr {$gate_y - 0.1}] $xg [expr {$gate_y + 0.1}]
        metal3_stub $gate $xg $gate_y 2
    }
    set cursor_lower [expr {$x + $ex2 + $extra + $device_gap}]
}

# interleaved pair in one diffusion with a common source: two-finger units in
# ABBA order, one dummy unit at each end with its gate on the source. Each
# band rises on columns spread along the device, clear of the middle, where
# the two gate taps rise side by side on metal5.
proc quad {name type w l units a_drain a_gate b_drain b_gate source bulk} {
    global row_top cursor_lower device_gap lowest max_finger
    set nf [expr {4 * $units + 4}]
    set finger [expr {double($w) / (2 * $units)}]
    if {$finger > $max_finger} {error "quad $name: $finger um fingers, over $max_finger um"}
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

    # columns: about twenty a band, none within 12 um of the middle
    foreach band {source a b} net [list $source $a_drain $b_drain] {
        set step [expr {max(1, [llength $strips($band)] / 20)}]
        for {set index [expr {$step / 2}]} {$index < [llength $strips($band)]} {incr index $step} {
            set xs [lindex $strips($band) $index]
            if {abs($xs - $x) < 12.0} continue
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
    metal5_stub $a_gate $tap_a $bar(4) 5 8.0
    metal5_stub $b_gate $tap_b $bar(4) 5 8.0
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
proc resistors {name device w l heads {width 0.4}} {
    global upper_bottom cursor_upper device_gap track_y
    set count [llength $heads]
    set parameters [list w $w l $l nx $count guard 1 bar 0]
    lassign [generate ${device}_$name $device $parameters] ring extent
    lassign $ring rx1 ry1 rx2 ry2
    lassign $extent ex1 ey1 ex2 ey2
    set x [expr {$cursor_upper + 1.5 - $ex1 + ($width >= 2.0 ? $width + 3.0 : 0.0)}]
    set y [expr {$upper_bottom + 1.5 - $ey1}]
    place ${device}_$name x$name $x $y
    set pitch [expr {$w + 0.48}]
    if {$count > 1 && $pitch < 1.4} {error "$name: units too narrow to share a ring"}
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
                if {$side < 0 && [info exists wide_bottom]} {set wide_bottom [list $net $xh $yh]}
                if {$side < 0 && $width < 2.0 && [info exists track_y($net)]} {set bottom_stub [list $net $xh $yh]}
            } elseif {[info exists track_y($net)]} {
                if {$width >= 2.0} {
                    # a wide net leaves the array as a whole: the top to the left
                    # of the ring, the bottom through a metal2 apron under its heads
                    set wide_[expr {$side > 0 ? "top" : "bottom"}] [list $net $xh $yh]
                } elseif {$side > 0} {
                    stack $xh $yh 2 3
                    set xj [expr {$xh + ($count == 1 ? max($pitch / 2.0, 1.4) : $pitch / 2.0)}]
                    rect metal3 [expr {$xh - 0.15}] [expr {$yh - 0.15}] [expr {$xj + 0.15}] [expr {$yh + 0.15}]
                    metal5_stub $net $xj $yh 3 $width
                } else {
                    if {[info exists bottom_stub]} {metal5_stub {*}$bottom_stub 2 $width}
                    set bottom_stub [list $net $xh $yh]
                }
            }
            set $previous $net
        }
        incr index
    }
    # a bottom net falls from the last head it joins
    if {[info exists bottom_stub]} {metal5_stub {*}$bottom_stub 2 $width}
    if {[info exists wide_top]} {
        lassign $wide_top net xh yh
        set xs [expr {$x + $rx1 - 2.5 - $width / 2.0}]
        stack $xh $yh 2 3 [expr {min(1.0, $w / 2.0 - 0.1)}] 0.2
        rect metal3 $xs [expr {$yh - 0.5}] $xh [expr {$yh + 0.5}]
        metal5_stub $net $xs $yh 3 $width
    }
    if {[info exists wide_bottom]} {
        lassign $wide_bottom net xh yh
        set first [expr {$x0 - $w / 2.0}]
        set apron [expr {$yh - $width - 1.0}]
        rect metal2 $first $apron [expr {$xh + $w / 2.0}] $yh
        set xs [expr {($first + $xh + $w / 2.0) / 2.0}]
        set half [expr {min($width, $xh + $w / 2.0 - $first) / 2.0}]
        metal5_stub $net $xs [expr {$apron + $half}] 2 [expr {2.0 * $half}]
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

# split array: a dummy at each end and ten groups of A B L B A between them.
# A runs from pad below to mh on top, B from vgh below to mh, and the ten L
# units make the low-gain chain, joined in pairs by metal3 jumpers. The B
# heads meet on a TopMetal1 bus whose middle is the vgh star.
proc split_array {w l} {
    global upper_bottom cursor_upper device_gap star star_drops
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
    set y [expr {$upper_bottom + 20.0 - $ey1}]
    place rhigh_split xsplit $x $y
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 0.28}]
    set x0 [expr {$x - ($count - 1) * $pitch / 2.0}]
    set yt [expr {$y + $head}]
    set yb [expr {$y - $head}]
    set level(jumper,1) [expr {$y + $ry2 + 1.5}]
    set level(jumper,-1) [expr {$y + $ry1 - 1.5}]
    set level(pad,-1) [expr {$y + $ry1 - 3.5}]
    set level(vgh,-1) [expr {$y + $ry1 - 9.0}]
    set level(mh,1) [expr {$y + $ry2 + 4.0}]
    rect metal1 [expr {$x + $rx1 - 0.7}] [expr {$y + $ry1 - 0.15}] [expr {$x + $rx1}] [expr {$y + $ry1 + 0.15}]
    metal5_stub vss [expr {$x + $rx1 - 0.5}] [expr {$y + $ry1}] 1

    # nets of each head, top then bottom
    set chain 0
    for {set index 0} {$index < $count} {incr index} {
        set xh($index) [expr {$x0 + $index * $pitch}]
        switch [lindex $order $index] {
            dummy {set nets {vss vss}}
            a {set nets {mh pad}}
            b {set nets {mh vgh}}
            l {
                set near [lindex $chain_nodes $chain]
                set far [lindex $chain_nodes [expr {$chain + 1}]]
                if {$chain % 2 == 0} {set nets [list $far $near]} else {set nets [list $near $far]}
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
                stack $xa $yl 2 [expr {$net eq "vgh" ? 6 : 4}]
                lappend bus($net) $xa
            } elseif {$net eq "vgl"} {
                metal5_stub vgl $xa $yh 2 0.4
            } elseif {[info exists first($net)]} {
                # unit k of the chain lands five units along, on unit k+1
                set next [expr {$first($net) + 5 * $pitch}]
                set yl $level(jumper,$side)
                foreach xj [list $first($net) $next] {
                    rect metal2 [expr {$xj - 0.15}] $yh [expr {$xj + 0.15}] $yl
                    stack $xj $yl 2 3
                }
                rect metal3 [expr {$first($net) - 0.15}] [expr {$yl - 0.15}] [expr {$next + 0.15}] [expr {$yl + 0.15}]
                # ml falls beside an A unit, whose head has no metal5 pad
                if {$net eq "ml"} {metal5_stub ml [expr {$first($net) + 2 * $pitch}] $yl 3}
            } else {
                set first($net) $xa
            }
        }
    }
    foreach {net side layer half} {pad -1 4 0.5 vgh -1 6 3.0 mh 1 4 0.5} {
        set yl $level($net,$side)
        set xs [lsort -real $bus($net)]
        rect metal$layer [expr {[lindex $xs 0] - 0.2}] [expr {$yl - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$yl + $half}]
    }
    set xp [expr {$x + $rx2 + 1.0}]
    rect metal4 [lindex $bus(pad) end] [expr {$level(pad,-1) - 0.5}] [expr {$xp + 0.2}] [expr {$level(pad,-1) + 0.5}]
    metal5_stub pad $xp $level(pad,-1) 4 1.0
    metal5_stub mh [expr {$x0 + 10.5 * $pitch}] $level(mh,1) 4

    # star and its spokes, side by side below the middle of the bus
    set star [list [expr {$x0 + 25.5 * $pitch}] $level(vgh,-1)]
    set offset -17.0
    foreach {spoke width} {vgh_p 6.0 vgh_r 4.0 vgh_f 4.0 vgh_c 5.0 vgh_n 8.0} {
        set offset [expr {$offset + $width / 2.0}]
        lappend star_drops [list $spoke [expr {[lindex $star 0] + $offset}] $level(vgh,-1) $width]
        set offset [expr {$offset + $width / 2.0 + 2.0}]
    }
    set cursor_upper [expr {$x + $ex2 + 3.0 + $device_gap}]
}

load pha_hgcore -silent

# input quad, pmos then nmos: units of two fingers per device, 25 um fingers
# in both, within max_finger
group quadp {
    quad quadp sg13_hv_pmos 6000 0.5 120 d1 vgh_p nb vcm sp sp
}

# tails and cascodes between the pairs
group tails {
    mos mc1 sg13_hv_pmos 400 0.5 8 fold vbcp d1 sp 3
    mos mpt sg13_hv_pmos 1280 1 64 sp vbpt vdd vdd 1
    mos mnt sg13_hv_nmos 40 1 8 sn nb vss vss 2
    mos mc3 sg13_hv_nmos 250 0.5 10 fold vbc d3 vss 3
}

group quadn {
    quad quadn sg13_hv_nmos 4000 1 80 d3 vgh_n nb vcm sn vss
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

# clamp shunt and its current limit, its replica and driver, next to the output;
# 6.6 um more ahead of it puts the lim, cls and vgh_c columns of xml and xmcl
# between the metal5 stubs that fall from cb1 and cb2 to the sn band (clear
# from 6.25 to 7.0 um)
set cursor_lower [expr {$cursor_lower + 6.6}]
group clamp {
    set clamp_x $cursor_lower
    mos ml sg13_hv_pmos 320 0.5 80 lim ld cls vdd 1
    mos mcl sg13_hv_pmos 80 0.5 8 vgh_c e lim vdd 1
    mos ld sg13_hv_pmos 1.5 0.5 1 ld ld vdd vdd
    mos ln sg13_hv_nmos 4 1 1 ld lc la vss
    mos lf sg13_hv_pmos 2 1 1 vss vcm lc lc
    mos ls sg13_hv_pmos 2 1 1 lc vbp vdd vdd
    mos pr sg13_hv_pmos 80 0.5 8 e e pe vdd 1
    mos pz sg13_hv_pmos 1 5 1 e vbp vdd vdd
    mos ke sg13_hv_pmos 23.4 1 1 e vbp vdd vdd
    mos dn sg13_hv_nmos 12 1 2 e r vss vss
    mos dr1 sg13_hv_nmos 4 1 1 r r vss vss
    mos ka sg13_hv_pmos 8 1 1 r vbp vdd vdd
    mos dof sg13_hv_nmos 11.4 2 2 r ibf vss vss
    mos of sg13_hv_nmos 24 4 2 r oc vss vss
    mos od sg13_hv_nmos 10 4 1 oc oc vss vss
    mos ob sg13_hv_pmos 10 1 1 oc oa og vdd
    mos oa sg13_hv_pmos 200 1 8 oa og vdd vdd
    mos on sg13_hv_nmos 0.5 2 1 oa ibf vss vss
    mos dna sg13_hv_nmos 14 1 1 da da vss vss
    mos dnb sg13_hv_nmos 14 1 1 r da vss vss
    mos dp1 sg13_hv_pmos 40 1 2 da fbc s1 vdd
    mos dp2 sg13_hv_pmos 40 1 2 rp vcm s2 vdd
    mos dpc sg13_hv_pmos 40 0.5 2 r vss rp vdd
    mos dt1 sg13_hv_pmos 72 1 4 s1 vbp vdd vdd
    mos dt2 sg13_hv_pmos 72 1 4 s2 vbp vdd vdd
}

# tail line start-up switch
group startup {
    mos st sg13_hv_pmos 2 1 1 vbpt ts vbp vdd
    mos ms1 sg13_hv_pmos 0.5 80 1 ts vbp s1t vdd
    mos ms2 sg13_hv_pmos 0.5 80 1 s1t vbp s2t vdd
    mos ms3 sg13_hv_pmos 0.5 80 1 s2t vbp vdd vdd
}


# middle capacitors, split array, and at its star the input capacitor's
# resistors and the feedback network; the input gate capacitance follows
caps cth 75 75 4 2 mh vss
caps ctl 21 21 1 1 ml vss
split_array 3.5 104.8
resistors rc rppd 2.5 1.5 {{vgh_r cin} {vgh_r cin} {vgh_r cin} {vgh_r cin}} 6.0
caps cf 32.1 32.1 2 2 fb vgh_f
resistors rf rhigh 2.5 97.8 {{fb f1} {f2 f1} {f2 f3} {vgh_f f3}}
gatecaps cin sg13_hv_nmos 200 10 10 5 8 cin vss
gatecaps cvcm sg13_hv_nmos 200 10 10 1 8 vcm vss

# cascode bias capacitors and resistors
caps cb1 40 40 1 1 vbnc sn
caps cb2 40 40 1 1 vbc sn
caps cb3 40 40 1 1 sp vbcp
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
caps cst 40 40 1 1 ts vss

# clamp driver and shunt passives
resistors dra rppd 1 26.9 {{s1 sm}}
resistors drb rppd 1 26.9 {{sm s2}}
caps dc 40 40 1 1 s1 s2
resistors rpr rppd 1 8 {{vdd pe}}
resistors re rppd 1 143 {{vdd re1} {re2 re1} {re2 re3} {e re3}}
resistors ro rppd 1 132.75 {{vdd o1} {o2 o1} {o2 o3} {og o3}}

# limit reference, units of r_h between two shorted dummies, and the shunt's
# resistor over the limit device
resistors rq rhigh 3.5 104.8 {{vss vss} {la q1} {q2 q1} {q2 q3} {q4 q3} {q4 q5} {q6 q5} {q6 q7} {vss q7} {vss vss}}
set cursor_upper [expr {max($cursor_upper, $clamp_x)}]
resistors rs rppd 4 4 {{vdd cls}} 2.0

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
    set level [expr {[info exists band_layer($net)] ? $band_layer($net) : ([dict exists $local $net] ? 5 : 4)}]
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

# spokes of the vgh star, dropped on TopMetal1 from the middle of the bus
foreach drop $star_drops {
    lassign $drop net x y width
    set half [expr {$width / 2.0}]
    rect metal6 [expr {$x - $half}] $track_y($net) [expr {$x + $half}] $y
    stack $x $track_y($net) 6 7 $half [expr {$band_height($net) / 2.0 - 0.5}]
    lappend track_x($net) $x
}
foreach {net level} $local {
    set xs [lsort -real $track_x($net)]
    set y $track_y($net)
    rect metal5 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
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
set link(vss) [expr {[lindex $all_x 0] - 8.0}]
set link(vdd) [expr {[lindex $all_x end] + 8.0}]
foreach {net layer height} [concat $bands $upper_bands] {
    set xs [lsort -real $track_x($net)]
    set y $track_y($net)
    set half [expr {$height / 2.0}]
    set from [expr {[lindex $xs 0] - 1.5}]
    set to [expr {[lindex $xs end] + 1.5}]
    set supply [lindex [split $net _] 0]
    if {$supply in {vss vdd}} {
        set from [expr {min($from, $link($supply) - 3.0)}]
        set to [expr {max($to, $link($supply) + 3.0)}]
    }
    rect metal$layer $from [expr {$y - $half}] $to [expr {$y + $half}]
    if {$net in $doubled} {rect metal6 $from [expr {$y - $half}] $to [expr {$y + $half}]}
}

# links between the lower and upper supply bands, on TopMetal1
foreach supply {vss vdd} {
    set x $link($supply)
    rect metal6 [expr {$x - 3.0}] $track_y($supply) [expr {$x + 3.0}] $track_y(${supply}_u)
    stack $x $track_y($supply) 6 7 3.0 3.5
    stack $x $track_y(${supply}_u) 6 7 3.0 3.5
}

# ports in the schematic's order: supplies at the middle of their bands,
# signals at the first stub of their tracks
set index 1
foreach net $ports {
    if {$net ne "vgh"} {
        set xs [lsort -real $track_x($net)]
        set y $track_y($net)
    }
    if {$net eq "vgh"} {
        lassign $star x y
        set layer metal6
        set half 1.0
    } elseif {[info exists band_layer($net)]} {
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
puts "pha_hgcore extent [box values]"
gds write pha_hgcore_magic.gds
quit -noprompt
