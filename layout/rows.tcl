# HELPERS
proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Rectangle from x1 to x2 in either order
proc span {layer x1 x2 y1 y2} { rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2 }

proc via {level x1 y1 x2 y2 {dir default}} {
    set cx [snap [expr {($x1 + $x2) / 2.0}]]
    set cy [snap [expr {($y1 + $y2) / 2.0}]]
    set hx [expr {ceil(($x2 - $x1) * 100.0 - 1e-6) / 200.0}]
    set hy [expr {ceil(($y2 - $y1) * 100.0 - 1e-6) / 200.0}]
    box values [snap [expr {$cx - $hx}]] [snap [expr {$cy - $hy}]] [snap [expr {$cx + $hx}]] [snap [expr {$cy + $hy}]]
    # the kit's via procedures read the box in internal units
    units internal
    switch $level {
        1 { sg13g2::via1_draw $dir }
        2 { sg13g2::via2_draw }
        3 { sg13g2::via3_draw }
        4 { sg13g2::via4_draw }
        5 { sg13g2::via5_draw }
    }
    units microns
}

# Stack of vias from metal2 up to metal $top, centred at x y, with square landing pads
proc stack {x y top} {
    for {set level 2} {$level <= $top} {incr level} {
        set pad [expr {$level == 6 ? 1.0 : ($level == 5 && $top == 6 ? 0.6 : 0.4)}]
        rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        if {$level < $top} {
            set cut [expr {$level == 5 ? 0.45 : 0.25}]
            via $level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

proc place {cell params x y {rotate 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::[lindex $cell 0] [lindex $cell 1] {*}$params
    select cell [lindex $cell 1]
    if {$rotate} {
        rotate 90
        select cell [lindex $cell 1]
    }
    set bbox [box values]
    move to [snap $x] [snap $y]
    select clear
    set x [snap $x]
    set y [snap $y]
    return [list $x $y [expr {$x + [lindex $bbox 2] - [lindex $bbox 0]}] \
                [expr {$y + [lindex $bbox 3] - [lindex $bbox 1]}]]
}

# Every wire that must reach a side channel: net, side, y1, y2 and the x where it leaves
set wires {}
proc wire {net side y1 y2 x} { lappend ::wires [list $net $side $y1 $y2 $x] }

proc device {name} {
    foreach {dname kind w l n nets} $::devices {
        if {$dname eq $name} { return [list $kind $w $l $n $nets] }
    }
    error "device $name is not in the table"
}

# Substrate ring for an NMOS group or well ring for a PMOS group, tied at its four corners.
# A group named in the cell's wells dict gets its well tied to that net instead of vdd.
proc ring {kind x1 y1 x2 y2 {group ""}} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    if {$kind eq "nmos"} {
        sg13g2::subconn_guard_draw
        set net vss
    } else {
        sg13g2::nwell_draw
        set net vdd
        if {[info exists ::wells] && [dict exists $::wells $group]} { set net [dict get $::wells $group] }
    }
    foreach y [list $y1 $y2] {
        foreach {x side} [list [expr {$x1 + 1.2}] left [expr {$x2 - 1.2}] right] {
            rect m1 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
            via 1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}] horz
            rect m2 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
            wire $net $side [expr {$y - 0.2}] [expr {$y + 0.2}] $x
        }
    }
}

# MOS ROWS
# A row is one or more islands of diffusion, each one generator call with every finger's gate on
# its own. An island lists its columns and fingers in turn, starting and ending with a column.
# A column is a net, a finger is {device gate side} with side top or bottom for its gate bus.
# Two dummy fingers at each end of a row are tied wholly to the column beside them.
proc finger_pitch {l} { return [expr {$l + 0.38}] }

proc row_height {w} { return [expr {$w + 1.6}] }

proc finger_count {island} { return [expr {([llength $island] - 1) / 2}] }

set dummy {dummy {} top}
set finger_at {}                    ;# finger centres of each device
set local_nets {}
set local_tracks {}

# Islands of a row of fingers. Two fingers share a column where they share a net, and a new
# island starts where they cannot. An island whose first device has an odd run starts on the
# drain, so that the run closes on the source.
proc islands {fingers} {
    set result {}
    set island {}
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        set finger [lindex $fingers $i]
        lassign [lindex [device [lindex $finger 0]] 4] drain gate source
        set next ""
        if {$island ne ""} {
            set column [lindex $island end]
            if {$column eq $source} {
                set next $drain
            } elseif {$column eq $drain} {
                set next $source
            } else {
                lappend result $island
                set island {}
            }
        }
        if {$island eq ""} {
            set run 1
            while {[lindex $fingers [expr {$i + $run}] 0] eq [lindex $finger 0]} { incr run }
            set island [list [expr {$run % 2 ? $drain : $source}]]
            set next [expr {$run % 2 ? $source : $drain}]
        }
        lappend island $finger $next
    }
    lappend result $island
    return $result
}

# Dummies at both ends of a row
proc add_dummies {islands} {
    set first [lindex $islands 0]
    set first [concat [list [lindex $first 0] $::dummy [lindex $first 0] $::dummy] $first]
    set last [lindex [lreplace $islands 0 0 $first] end]
    set last [concat $last [list $::dummy [lindex $last end] $::dummy [lindex $last end]]]
    return [lreplace [lreplace $islands 0 0 $first] end end $last]
}

# First column of each island, the islands side by side and centred on x = 0
proc pack {islands dx} {
    set total [expr {-$::island_gap}]
    foreach island $islands { set total [expr {$total + [finger_count $island] * $dx + $::island_gap}] }
    set x [expr {-$total / 2.0}]
    set lefts {}
    foreach island $islands {
        lappend lefts [snap $x]
        set x [expr {$x + [finger_count $island] * $dx + $::island_gap}]
    }
    return $lefts
}

proc mos_row {kind name w l islands lefts y0} {
    set dx [finger_pitch $l]
    set params [list w $w l $l m 1 topc 1 botc 1 conn_gates 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    for {set k 0} {$k < [llength $islands]} {incr k} {
        set nf [finger_count [lindex $islands $k]]
        set xl [lindex $lefts $k]
        set bbox [place [list sg13_lv_$kind ${name}_$k] [concat $params nf $nf] $xl $y0]
        # the generator's diffusion reaches past the outer columns, so the cell moves back by that much
        set margin [expr {([lindex $bbox 2] - [lindex $bbox 0] - $nf * $dx) / 2.0}]
        select cell ${name}_$k
        move to [snap [expr {$xl - $margin}]] [snap $y0]
        select clear
    }
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set xl [lindex $lefts 0]
    set xr [expr {[lindex $lefts end] + [finger_count [lindex $islands end]] * $dx}]
    set top_pad [expr {$cy + $w / 2.0 + 0.22}]
    set bottom_pad [expr {$cy - $w / 2.0 - 0.22}]

    # Tracks over the diffusion, the bottom-gated devices' nets below the top-gated ones', drains outermost
    set lower {}
    set upper {}
    set gate_nets {}
    foreach island $islands xi $lefts {
        for {set f 0} {$f < [finger_count $island]} {incr f} {
            lassign [lindex $island [expr {2 * $f + 1}]] device gate side
            if {$device eq "dummy"} continue
            lassign [lindex [device $device] 4] drain - source
            if {$side eq "bottom"} { lappend lower $drain $source } else { lappend upper $source $drain }
            if {[dict exists $gate_nets $side] && [dict get $gate_nets $side] ne $gate} {
                error "row $name: two gate nets on the $side side"
            }
            dict set gate_nets $side $gate
            dict lappend ::finger_at $device [list [expr {$xi + ($f + 0.5) * $dx}] $cy]
        }
    }
    set track_nets {}
    foreach net [concat $lower $upper] {
        if {$net ni $track_nets} { lappend track_nets $net }
    }
    set count [llength $track_nets]
    set low [expr {$cy - $w / 2.0 + 0.12}]
    set span [expr {$w - 0.24}]
    set slot [expr {$span / $count}]
    set height [expr {min($slot - 0.3, $::track_height)}]
    if {$height < 0.4} { error "row $name: $count tracks do not fit in w = $w" }
    set track_y {}
    for {set i 0} {$i < $count} {incr i} {
        set y1 [expr {$low + ($i + 0.5) * $slot - $height / 2.0}]
        dict set track_y [lindex $track_nets $i] [list $y1 [expr {$y1 + $height}]]
    }
    dict for {net span} $track_y {
        lassign $span y1 y2
        rect m2 [expr {$xl - 0.3}] $y1 [expr {$xr + 0.3}] $y2
        if {$net in $::local_nets} {
            lappend ::local_tracks [list $net [expr {$xl - 0.3}] [expr {$xr + 0.3}] $y1 $y2]
            continue
        }
        wire $net left $y1 $y2 [expr {$xl - 0.3}]
        wire $net right $y1 $y2 [expr {$xr + 0.3}]
    }

    # Gate buses above and below the row
    dict for {side net} $gate_nets {
        if {$side eq "top"} {
            set y1 $top_pad
            set y2 [expr {$top_pad + 0.4}]
        } else {
            set y1 [expr {$bottom_pad - 0.4}]
            set y2 $bottom_pad
        }
        rect m2 [expr {$xl - 0.3}] $y1 [expr {$xr + 0.3}] $y2
        wire $net left $y1 $y2 [expr {$xl - 0.3}]
        wire $net right $y1 $y2 [expr {$xr + 0.3}]
    }

    # Gate contacts grown away from the diffusion to the metal1 minimum area. A contact on the
    # side away from its bus stays alone, so on short fingers it is also grown wider than the gate.
    set half [expr {$l / 2.0 - 0.02}]
    set pad_half [expr {max($half, 0.16)}]
    foreach island $islands xi $lefts {
        for {set f 0} {$f < [finger_count $island]} {incr f} {
            set xg [expr {$xi + ($f + 0.5) * $dx}]
            rect m1 [expr {$xg - $pad_half}] [expr {$top_pad - 0.08}] [expr {$xg + $pad_half}] [expr {$top_pad + 0.22}]
            rect m1 [expr {$xg - $pad_half}] [expr {$bottom_pad - 0.22}] [expr {$xg + $pad_half}] [expr {$bottom_pad + 0.08}]
        }
    }

    # Columns to their tracks
    foreach island $islands xi $lefts {
        for {set c 0} {$c <= [finger_count $island]} {incr c} {
            set net [lindex $island [expr {2 * $c}]]
            set x [expr {$xi + $c * $dx}]
            lassign [dict get $track_y $net] y1 y2
            via 1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] vert
        }
    }

    # Gates in runs of one net and side, each run under a metal1 bar with a via for every two fingers
    foreach island $islands xi $lefts {
        set nf [finger_count $island]
        for {set f 0} {$f < $nf} {incr f} {
            set finger [lindex $island [expr {2 * $f + 1}]]
            set end $f
            while {$end + 1 < $nf && [lrange [lindex $island [expr {2 * $end + 3}]] 1 2] eq [lrange $finger 1 2]} {
                incr end
            }
            set x1 [expr {$xi + ($f + 0.5) * $dx - $half}]
            set x2 [expr {$xi + ($end + 0.5) * $dx + $half}]
            if {[lindex $finger 2] eq "top"} {
                set by1 [expr {$top_pad - 0.08}]
                set by2 [expr {$top_pad + 0.30}]
                set vy [expr {$top_pad + 0.15}]
            } else {
                set by1 [expr {$bottom_pad - 0.30}]
                set by2 [expr {$bottom_pad + 0.08}]
                set vy [expr {$bottom_pad - 0.15}]
            }
            if {[lindex $finger 0] eq "dummy"} {
                # gate to the outer column of the island
                set xs [expr {$f == 0 ? $xi : $xi + $nf * $dx}]
                rect m1 [expr {min($x1, $xs - 0.13)}] $by1 [expr {max($x2, $xs + 0.13)}] $by2
                rect m1 [expr {$xs - 0.13}] [expr {$cy + $w / 2.0 - 0.2}] [expr {$xs + 0.13}] $by2
            } else {
                rect m1 $x1 $by1 $x2 $by2
                for {set g $f} {$g <= $end} {incr g 2} {
                    set xv [expr {$xi + ($g < $end ? $g + 1 : $g + 0.5) * $dx}]
                    via 1 [expr {$xv - 0.1}] [expr {$vy - 0.1}] [expr {$xv + 0.1}] [expr {$vy + 0.1}] horz
                }
            }
            set f $end
        }
    }
    return [list $xl [expr {$bottom_pad - 0.4}] $xr [expr {$top_pad + 0.4}]]
}

# Common-centroid unit order of a matched pair over a number of rows
proc pair_rows {a b n rows} {
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set k [expr {$n / $rows + ($r < $n % $rows ? 1 : 0)}]
        set row {}
        for {set i 0} {$i < 2 * $k} {incr i} {
            set first [expr {($i % 4 == 0 || $i % 4 == 3) ? 1 : 0}]
            if {$r % 2} { set first [expr {1 - $first}] }
            lappend row [expr {$first ? $a : $b}]
        }
        lappend result $row
    }
    return $result
}

proc row_count {n l matched} {
    set dx [finger_pitch $l]
    set fallback 0
    for {set rows [expr {$matched ? 2 : 1}]} {$rows <= 64} {incr rows [expr {$matched ? 2 : 1}]} {
        set per_row [expr {($n + $rows - 1) / $rows}]
        set width [expr {(2 * ($matched ? 2 * $per_row : $per_row) + 4) * $dx}]
        if {$width > $::row_width} continue
        if {$fallback == 0} { set fallback $rows }
        if {!$matched || ($n % $rows == 0 && ($n / $rows) % 2 == 0)} { return $rows }
        if {$rows >= 2 * $fallback} break
    }
    if {$fallback == 0} { error "no row count fits $n units in $::row_width um" }
    return $fallback
}

# Cascode islands over a row of the pair below. Each run of one device's fingers below gets its
# cascode's share of fingers in an island centred over it, shares counted on from row to row so
# that the totals come out exact. An odd island turns its drain towards the middle of the row,
# which leaves a source at both ends of the row for the dummies.
proc cascode_islands {islands lefts dx dx_cascode cascode_of} {
    set runs {}
    foreach island $islands xi $lefts {
        set previous ""
        for {set f 0} {$f < [finger_count $island]} {incr f} {
            lassign [lindex $island [expr {2 * $f + 1}]] device gate side
            if {$device eq "dummy"} { set previous ""; continue }
            set x [expr {$xi + ($f + 0.5) * $dx}]
            if {$device eq $previous} {
                lset runs end 1 [expr {[lindex $runs end 1] + 1}]
                lset runs end 3 $x
            } else {
                lappend runs [list $device 1 $x $x $side]
            }
            set previous $device
        }
    }
    set result {}
    set centres {}
    foreach run $runs {
        lassign $run device count x1 x2 side
        set cascode [dict get $cascode_of $device]
        lassign [device $device] - - - total
        lassign [device $cascode] - - - share
        dict incr ::stacked $device $count
        set fingers [expr {round([dict get $::stacked $device] * double($share) / $total) - [dict get $::stacked $cascode]}]
        dict incr ::stacked $cascode $fingers
        if {$fingers == 0} continue
        lassign [lindex [device $cascode] 4] drain gate source
        set island [list $source]
        for {set f 0} {$f < $fingers} {incr f} {
            lappend island [list $cascode $gate $side] [expr {$f % 2 ? $source : $drain}]
        }
        set centre [expr {($x1 + $x2) / 2.0}]
        if {$centre > 0} { set island [lreverse $island] }
        lappend result $island
        lappend centres $centre
    }
    set result [add_dummies $result]
    set lefts {}
    set reach -1e9
    foreach island $result centre $centres {
        set left [expr {$centre - [finger_count $island] * $dx_cascode / 2.0}]
        if {[lindex $island 1 0] eq "dummy"} { set left [expr {$left - $dx_cascode}] }
        if {[lindex $island end-1 0] eq "dummy"} { set left [expr {$left + $dx_cascode}] }
        if {$left < $reach + $::island_gap} { error "cascode islands overlap at x = $centre" }
        set reach [expr {$left + [finger_count $island] * $dx_cascode}]
        lappend lefts [snap $left]
    }
    return [list $result $lefts]
}

proc finger {name side} { return [list $name [lindex [device $name] 4 1] $side] }

# Fingers of a group named in the cell's interleaved list, spread evenly along its rows in pairs.
# A pair shares its drain, so pairs of devices with one source join into one island.
proc interleave {fingers} {
    set count {}
    foreach finger $fingers { dict incr count [lindex $finger 0] }
    set units {}
    set order 0
    dict for {name total} $count {
        set pairs [expr {$total / 2}]
        set finger [lindex $fingers [lsearch -index 0 $fingers $name]]
        for {set k 0} {$k < $pairs} {incr k} {
            lappend units [list [expr {($k + 0.5) / $pairs}] $order [list $finger $finger]]
        }
        if {$total % 2} { lappend units [list 1.0 $order [list $finger]] }
        incr order
    }
    set result {}
    foreach unit [lsort -real -index 0 [lsort -integer -index 1 $units]] { lappend result {*}[lindex $unit 2] }
    return $result
}

proc mos_group {group names y0} {
    set drains [lmap name $names { lindex [device $name] 4 0 }]
    set base {}
    set cascodes {}
    foreach name $names {
        if {[lindex [device $name] 4 2] in $drains} { lappend cascodes $name } else { lappend base $name }
    }
    lassign [device [lindex $base 0]] kind w l n nets
    set matched [expr {[llength $base] == 2 && [lindex [device [lindex $base 1]] 3] == $n}]
    set source [lindex $nets 2]
    set fw [expr {double($w) / $n}]

    # a matched pair may have a source of its own on each side (a degenerated pair)
    foreach name $base {
        lassign [device $name] k2 w2 l2 n2 nets2
        if {$k2 ne $kind || abs(double($w2) / $n2 - $fw) > 1e-6 || $l2 != $l || (!$matched && [lindex $nets2 2] ne $source)} {
            error "group $group: $name differs in kind, finger width, length or source"
        }
    }
    set gates {}
    foreach name $base {
        set gate [lindex [device $name] 4 1]
        if {$gate ni $gates} { lappend gates $gate }
    }
    if {[llength $gates] > 2} { error "group $group: more than two gate nets" }
    set pairs {}
    if {$matched} { lappend pairs $base }

    # cascode pair over the matched pair
    set cascode_of {}
    if {[llength $cascodes]} {
        if {!$matched || [llength $cascodes] != 2} { error "group $group: a cascode pair needs a matched pair below it" }
        lassign [device [lindex $cascodes 0]] - w_cascode l_cascode n_cascode
        foreach name $cascodes {
            lassign [device $name] k2 w2 l2 n2 nets2
            if {$k2 ne $kind || $w2 != $w_cascode || $l2 != $l_cascode || $n2 != $n_cascode} {
                error "group $group: cascode $name differs from its partner"
            }
            dict set cascode_of [lindex $base [lsearch $drains [lindex $nets2 2]]] $name
        }
        lappend pairs [lmap name $base { dict get $cascode_of $name }]
        set fw_cascode [expr {double($w_cascode) / $n_cascode}]
        set ::stacked {}
        foreach name $names { dict set ::stacked $name 0 }
    }

    # inner nets, neither ports nor used outside the group
    set outside {}
    foreach {name - - - - nets} $::devices {
        if {$name ni $names} { lappend outside {*}$nets }
    }
    foreach name $names {
        foreach net [lindex [device $name] 4] {
            if {$net ni $::ports && $net ni $outside && $net ni $::local_nets} { lappend ::local_nets $net }
        }
    }
    set ::local_tracks {}

    # Fingers of each row
    set finger_rows {}
    if {$matched} {
        lassign $base a b
        set rows [row_count [expr {$n / 2 + $n % 2}] $l 1]
        foreach units [pair_rows $a $b [expr {$n / 2}] $rows] {
            set fingers {}
            foreach name $units {
                set side [expr {$name eq $a ? "top" : "bottom"}]
                lappend fingers [finger $name $side] [finger $name $side]
            }
            lappend finger_rows $fingers
        }
        # An odd finger count leaves one finger of each device over. The two stand back to back in
        # the middle of the last row, each closing its island on its drain.
        if {$n % 2} {
            set fingers [lindex $finger_rows end]
            set first [lindex $fingers 0 0]
            set second [expr {$first eq $a ? $b : $a}]
            set fingers [linsert $fingers [expr {[llength $fingers] / 4 * 2}] \
                [finger $first [expr {$first eq $a ? "top" : "bottom"}]] \
                [finger $second [expr {$second eq $a ? "top" : "bottom"}]]]
            lset finger_rows end $fingers
        }
    } else {
        set fingers {}
        foreach name $base {
            set side [expr {[lsearch $gates [lindex [device $name] 4 1]] == 0 ? "top" : "bottom"}]
            lappend fingers {*}[lrepeat [lindex [device $name] 3] [finger $name $side]]
        }
        if {[info exists ::interleaved] && $group in $::interleaved} { set fingers [interleave $fingers] }
        set units [expr {([llength $fingers] + 1) / 2}]
        set rows [row_count $units $l 0]
        set per_row [expr {2 * (($units + $rows - 1) / $rows)}]
        for {set r 0} {$r < $rows} {incr r} {
            lappend finger_rows [lrange $fingers [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
        }
    }

    # PMOS rows get a well tie strip every few rows, because the latch-up rule (LU.a) wants
    # every part of a p+ diffusion within 20 um of an n tie. Cascode islands stand too far from
    # the ring for the substrate rule (LU.b), so their rows get substrate strips the same way.
    # The ring's sides stand more than 20 um from the middle of a wide row, so in any other NMOS
    # group the rows between two ties span at most 36 um, which keeps every part of each row
    # within about 19 um of the tie below or above it (LU.b).
    set pitch [row_height $fw]
    set block [expr {[llength $cascodes] ? $pitch + [row_height $fw_cascode] : $pitch}]
    set tie_every [expr {$kind eq "pmos" || [llength $cascodes] ? max(1, int(18.0 / $block)) : max(1, int(36.0 / $block))}]
    set strips {}
    set y_row [expr {$y0 + 1.4}]
    set extent {}
    set dx [finger_pitch $l]
    for {set r 0} {$r < [llength $finger_rows]} {incr r} {
        if {$tie_every && $r > 0 && $r % $tie_every == 0} {
            lappend strips [expr {$y_row + 0.4}]
            set y_row [expr {$y_row + 1.6}]
        }
        set islands [add_dummies [islands [lindex $finger_rows $r]]]
        set lefts [pack $islands $dx]
        set boxes [list [mos_row $kind ${group}_$r $fw $l $islands $lefts $y_row]]
        set y_row [expr {$y_row + $pitch}]
        if {[llength $cascodes]} {
            lassign [cascode_islands $islands $lefts $dx [finger_pitch $l_cascode] $cascode_of] islands lefts
            lappend boxes [mos_row $kind ${group}_${r}_cascode $fw_cascode $l_cascode $islands $lefts $y_row]
            set y_row [expr {$y_row + [row_height $fw_cascode]}]
        }
        foreach box $boxes {
            if {$extent eq ""} { set extent $box } else {
                set extent [list [expr {min([lindex $extent 0], [lindex $box 0])}] [lindex $extent 1] \
                    [expr {max([lindex $extent 2], [lindex $box 2])}] [lindex $box 3]]
            }
        }
    }
    lassign $extent x1 y1 x2 y2
    set x1 [expr {$x1 - 1.0}]
    set x2 [expr {$x2 + 1.0}]
    ring $kind $x1 [expr {$y1 - 0.8}] $x2 [expr {$y2 + 0.8}] $group
    set tie [expr {$kind eq "pmos" ? "n" : "p"}]
    foreach y $strips {
        rect ${tie}sc [expr {$x1 + 0.6}] [expr {$y - 0.08}] [expr {$x2 - 0.6}] [expr {$y + 0.08}]
        rect ${tie}sd [expr {$x1 + 0.53}] [expr {$y - 0.15}] [expr {$x2 - 0.53}] [expr {$y + 0.15}]
        rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    }
    if {[llength $::local_tracks]} { spines }

    foreach name $names {
        set drawn [llength [dict get $::finger_at $name]]
        if {$drawn != [lindex [device $name] 3]} { error "group $group: $name has $drawn fingers drawn" }
    }
    foreach pair $pairs { centroid $group $pair [llength $finger_rows] }
    return [expr {$y2 + 0.8}]
}

# Centroid of each device in a pair, from the pair's common centre
proc centroid {group pair rows} {
    set centres {}
    foreach name $pair {
        set sx 0.0
        set sy 0.0
        set points [dict get $::finger_at $name]
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        lappend centres [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }
    set mx [expr {([lindex $centres 0 0] + [lindex $centres 1 0]) / 2.0}]
    set my [expr {([lindex $centres 0 1] + [lindex $centres 1 1]) / 2.0}]
    foreach name $pair centre $centres {
        puts [format "centroid %s %s: x %+.3f um, y %+.3f um, %d rows" $group $name \
            [expr {[lindex $centre 0] - $mx}] [expr {[lindex $centre 1] - $my}] $rows]
    }
}

# Nets that stay inside a group, the cascode nodes, rise in metal3 spines through its rows
# instead of running out to the channels. The spines stand in mirrored pairs, each net facing
# its partner.
proc spines {} {
    set nets {}
    set reach 1e9
    foreach track $::local_tracks {
        lassign $track net x1 x2
        if {$net ni $nets} { lappend nets $net }
        set reach [expr {min($reach, -$x1, $x2)}]
    }
    set reach [expr {$reach - 1.0}]
    set count [expr {max(1, round($reach / $::spine_pitch))}]
    set step [expr {$reach / $count}]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $nets [expr {$i % [llength $nets]}]]
        set mirror [expr {[dict exists $::partner $net] ? [dict get $::partner $net] : $net}]
        spine $net [snap [expr {-$reach + ($i + 0.5) * $step}]]
        spine $mirror [snap [expr {$reach - ($i + 0.5) * $step}]]
    }
}

proc spine {net x} {
    set low 1e9
    set high -1e9
    foreach track $::local_tracks {
        lassign $track name x1 x2 y1 y2
        if {$name ne $net} continue
        via 2 [expr {$x - 0.4}] [expr {$y1 + 0.05}] [expr {$x + 0.4}] [expr {$y2 - 0.05}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    rect m3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
}

# SINGLE TRANSISTORS
# Two transistors to a row, mirrored about x = 0, each wired wholly to its own side: the drain
# from its outer column, the gate above the device and the source from the inner column down
# and under the device.
proc single_group {group names y0} {
    set kind [lindex [device [lindex $names 0]] 0]
    set y [expr {$y0 + 1.6}]
    set x_left 1e9
    set x_right -1e9
    foreach {left right} $names {
        set top [expr {$y + 1.6}]
        foreach name [list $left $right] sign {1 -1} {
            if {$name eq "-"} continue
            lassign [device $name] k w l n nets
            lassign $nets drain gate source
            set side [expr {$sign > 0 ? "left" : "right"}]
            set params [list w $w l $l nf 1 m 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
            lassign [place [list sg13_lv_$kind $name] $params 0 $y] bx1 by1 bx2 by2
            set dx [finger_pitch $l]
            set x1 [snap [expr {-$sign * ($dx / 2.0 + 1.0) - ($bx2 - $bx1) / 2.0}]]
            select cell $name
            move to $x1 $by1
            select clear
            set cx [expr {$x1 + ($bx2 - $bx1) / 2.0}]
            set cy [expr {($by1 + $by2) / 2.0}]
            set xd [expr {$cx - $sign * $dx / 2.0}]
            set xs [expr {$cx + $sign * $dx / 2.0}]
            set x_end [expr {$xd - $sign * 2.0}]
            set pad [expr {$cy + $w / 2.0 + 0.22}]
            set lower [expr {$cy - $w / 2.0 - 0.22}]

            # drain
            via 1 [expr {$xd - 0.1}] [expr {$cy - 0.1}] [expr {$xd + 0.1}] [expr {$cy + 0.1}] vert
            span m2 $x_end [expr {$xd + $sign * 0.145}] [expr {$cy - 0.15}] [expr {$cy + 0.15}]
            wire $drain $side [expr {$cy - 0.15}] [expr {$cy + 0.15}] $x_end

            # source
            via 1 [expr {$xs - 0.1}] [expr {$cy - 0.1}] [expr {$xs + 0.1}] [expr {$cy + 0.1}] vert
            rect m2 [expr {$xs - 0.1}] [expr {$lower - 0.5}] [expr {$xs + 0.1}] [expr {$cy + 0.15}]
            span m2 $x_end [expr {$xs + $sign * 0.1}] [expr {$lower - 0.8}] [expr {$lower - 0.5}]
            wire $source $side [expr {$lower - 0.8}] [expr {$lower - 0.5}] $x_end

            # gate
            rect m1 [expr {$cx - 0.13}] [expr {$lower - 0.32}] [expr {$cx + 0.13}] [expr {$lower + 0.08}]
            rect m1 [expr {$cx - 0.13}] [expr {$pad - 0.08}] [expr {$cx + 0.13}] [expr {$pad + 0.45}]
            via 1 [expr {$cx - 0.1}] [expr {$pad + 0.2}] [expr {$cx + 0.1}] [expr {$pad + 0.4}] vert
            span m2 $x_end [expr {$cx + $sign * 0.145}] [expr {$pad + 0.15}] [expr {$pad + 0.45}]
            wire $gate $side [expr {$pad + 0.15}] [expr {$pad + 0.45}] $x_end

            set x_left [expr {min($x_left, $x_end)}]
            set x_right [expr {max($x_right, $x_end)}]
            set top [expr {max($top, $pad + 1.45)}]
        }
        set y $top
    }
    ring $kind [expr {$x_left - 0.6}] $y0 [expr {$x_right + 0.6}] $y $group
    return $y
}

# RESISTORS
# Each resistor lies along x, its pieces stacked and joined end to end in metal2.
proc resistor_group {group names y0} {
    set y [expr {$y0 + 1.5}]
    set x_left 1e9
    set x_right -1e9
    foreach name $names {
        lassign [device $name] kind w l pieces nets
        lassign $nets plus minus
        set piece_l [expr {double($l) / $pieces}]
        set ends {}
        for {set p 0} {$p < $pieces} {incr p} {
            set cell [list $kind ${name}_$p]
            set params [list w $w l $piece_l m 1 nx 1 bar 0 guard 0 doports 0]
            set bbox [place $cell $params [expr {-($piece_l + 1.0) / 2.0}] $y 1]
            lassign $bbox bx1 by1 bx2 by2
            set cy [expr {($by1 + $by2) / 2.0}]
            set half [expr {$w / 2.0 - 0.07}]
            lappend ends [list [expr {$bx1 + 0.19}] [expr {$bx2 - 0.19}] $cy $half]
            set x_left [expr {min($x_left, $bx1 - 1.5)}]
            set x_right [expr {max($x_right, $bx2 + 1.5)}]
            # Pieces of an rppd stand 1 um apart, because each gets its own EXTBlock (EXTB.b).
            set y [expr {$by2 + ($kind eq "rppd" && $p < $pieces - 1 ? 1.0 : 0.6)}]
        }
        for {set p 0} {$p < $pieces - 1} {incr p} {
            lassign [lindex $ends $p] left right cy half
            lassign [lindex $ends [expr {$p + 1}]] left2 right2 cy2
            set x [expr {$p % 2 ? $left : $right}]
            rect m2 [expr {$x - 0.185}] [expr {$cy - $half}] [expr {$x + 0.185}] [expr {$cy2 + $half}]
        }
        lassign [lindex $ends 0] left right cy half
        rect m2 [expr {$left - 1.5}] [expr {$cy - 0.2}] $left [expr {$cy + 0.2}]
        wire $plus left [expr {$cy - 0.2}] [expr {$cy + 0.2}] [expr {$left - 1.5}]
        lassign [lindex $ends end] left right cy half
        if {($pieces - 1) % 2} {
            rect m2 [expr {$left - 1.5}] [expr {$cy - 0.2}] $left [expr {$cy + 0.2}]
            wire $minus left [expr {$cy - 0.2}] [expr {$cy + 0.2}] [expr {$left - 1.5}]
        } else {
            rect m2 $right [expr {$cy - 0.2}] [expr {$right + 1.5}] [expr {$cy + 0.2}]
            wire $minus right [expr {$cy - 0.2}] [expr {$cy + 0.2}] [expr {$right + 1.5}]
        }
        set y [expr {$y + 0.4}]
    }
    ring nmos [expr {$x_left - 0.5}] $y0 [expr {$x_right + 0.5}] [expr {$y + 0.6}]
    return [expr {$y + 0.6}]
}


# MIM CAPACITORS
# The capacitors stand in one row. Each bottom plate leaves downward in metal5 and each top plate
# upward in TopMetal1, and both drop to metal2 before the nearer channel at a height set by the
# capacitor's place counted from its own end of the row, so mirrored capacitors leave level.
# The generator draws at most 30 um a side, so a larger capacitor is drawn as square pieces of
# equal area side by side, joined in metal2.
proc capacitor_group {group names y0} {
    set gap 4.0
    set total [expr {-$gap}]
    set height 0
    foreach name $names {
        lassign [device $name] kind w l n nets
        set size [snap [expr {$w / sqrt($n)}]]
        set total [expr {$total + $n * ($size + 1.2 + $gap)}]
        set height [expr {max($height, $size + 1.2)}]
    }
    set count [llength $names]
    set levels [expr {($count + 1) / 2}]
    set base [expr {$y0 + 2.0 + 1.6 * $levels}]
    set x [expr {-$total / 2.0}]
    set i 0
    foreach name $names {
        lassign [device $name] kind w l n nets
        lassign $nets top bottom
        set size [snap [expr {$w / sqrt($n)}]]
        set centres {}
        for {set piece 0} {$piece < $n} {incr piece} {
            set cell [list cap_cmim [expr {$n > 1 ? "${name}_$piece" : $name}]]
            set bbox [place $cell [list w $size l $size m 1 nx 1 ny 1 doports 0] $x \
                [expr {$base + ($height - $size - 1.2) / 2.0}]]
            lassign $bbox bx1 by1 bx2 by2
            lappend centres [expr {($bx1 + $bx2) / 2.0}]
            set x [expr {$bx2 + $gap}]
        }
        set middle [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
        set side [expr {$middle < 0 ? "left" : "right"}]
        set edge [expr {$middle < 0 ? -$total / 2.0 - 1.5 : $total / 2.0 + 1.5}]
        set level [expr {$middle < 0 ? $i : $count - 1 - $i}]
        set inner [expr {$middle < 0 ? [lindex $centres end] : [lindex $centres 0]}]
        set yb [expr {$y0 + 1.0 + 1.6 * $level}]
        set yt [expr {$base + $height + 2.5 + 2.6 * $level}]
        foreach cx $centres {
            # bottom plate
            rect m5 [expr {$cx - 0.5}] [expr {$yb - 0.4}] [expr {$cx + 0.5}] [expr {$by1 + 0.2}]
            stack $cx $yb 5

            # top plate
            rect m6 [expr {$cx - 1.0}] [expr {$by2 - 0.6 - 2.0}] [expr {$cx + 1.0}] $yt
            stack $cx $yt 6
        }
        span m2 $inner $edge [expr {$yb - 0.3}] [expr {$yb + 0.3}]
        wire $bottom $side [expr {$yb - 0.3}] [expr {$yb + 0.3}] $edge
        span m2 $inner $edge [expr {$yt - 0.3}] [expr {$yt + 0.3}]
        wire $top $side [expr {$yt - 0.3}] [expr {$yt + 0.3}] $edge
        incr i
    }
    return [expr {$base + $height + 2.5 + 2.6 * $levels}]
}

# CHANNELS
# Every net runs in metal3 down a channel on each side where it is used. Nets that reach both
# channels but share no full-width wire get a metal4 strap across the top.
# The right channel takes the left one's order with p and n exchanged, so that each output,
# gate and tap line sees the mirror image of its partner's neighbours.


proc channels {y_top} {
    set sides {left {} right {}}
    set inner {left 1e9 right -1e9}
    foreach item $::wires {
        lassign $item net side y1 y2 x
        if {$net ni $::line_order} { error "net $net has no channel line" }
        dict set sides $side $net 1
        if {$side eq "left"} {
            dict set inner left [expr {min([dict get $inner left], $x)}]
        } else {
            dict set inner right [expr {max([dict get $inner right], $x)}]
        }
    }

    # straps for nets in both channels that nothing else joins
    set straps {}
    set y [expr {$y_top + 1.5}]
    foreach net $::line_order {
        if {[dict exists $sides left $net] && [dict exists $sides right $net] && $net ni $::linked} {
            dict set straps $net $y
            set y [expr {$y + 1.6}]
        }
    }

    # Line positions, inner to outer in the same order on both sides. A narrow net takes the
    # innermost position whose lines all end a micron away from its own, so that nets of distant
    # groups share one and the channels stay narrow. Every wide line gets a position of its own,
    # so a supply line never runs beside an output.
    set extent {}
    foreach item $::wires {
        lassign $item net side y1 y2
        if {[dict exists $extent $side $net]} {
            lassign [dict get $extent $side $net] low high
            set y1 [expr {min($y1, $low)}]
            set y2 [expr {max($y2, $high)}]
        }
        dict set extent $side $net [list $y1 $y2]
    }
    dict for {net y} $straps {
        foreach side {left right} {
            dict set extent $side $net [list [lindex [dict get $extent $side $net] 0] [expr {$y + 0.4}]]
        }
    }
    set lines {}
    foreach side {left right} {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set order $::line_order
        if {$side eq "right"} {
            set order [lmap net $order { expr {[dict exists $::partner $net] ? [dict get $::partner $net] : $net} }]
        }
        set places {}
        set place_of {}
        foreach net $order {
            if {![dict exists $extent $side $net]} continue
            lassign [dict get $extent $side $net] low high
            set width $::line_width
            if {[dict exists $::wide_lines $net]} { set width [dict get $::wide_lines $net] }
            set found [llength $places]
            for {set k 0} {$k < [llength $places] && $width == $::line_width} {incr k} {
                set free 1
                foreach span [lindex $places $k 1] {
                    if {$low < [lindex $span 1] + 1.0 && $high > [lindex $span 0] - 1.0} { set free 0 }
                }
                if {$free} { set found $k; break }
            }
            if {$found == [llength $places]} { lappend places [list 0 {}] }
            lset places $found 0 [expr {max([lindex $places $found 0], $width)}]
            lset places $found 1 [concat [lindex $places $found 1] [list [list $low $high]]]
            dict set place_of $net [list $found $width]
        }
        set x [expr {[dict get $inner $side] + $sign * 1.5}]
        set edges {}
        foreach place $places {
            lappend edges $x
            set x [expr {$x + $sign * ([lindex $place 0] + $::line_space)}]
        }
        dict for {net place} $place_of {
            lassign $place k width
            set x [lindex $edges $k]
            set x_far [expr {$x + $sign * $width}]
            dict set lines $side $net [list [expr {min($x, $x_far)}] [expr {max($x, $x_far)}] 1e9 -1e9]
        }
    }

    # stubs to the lines
    foreach item $::wires {
        lassign $item net side y1 y2 x
        lassign [dict get $lines $side $net] lx1 lx2 ly1 ly2
        if {$side eq "left"} { rect m2 $lx1 $y1 $x $y2 } else { rect m2 $x $y1 $lx2 $y2 }
        via 2 [expr {$lx1 + 0.05}] [expr {$y1 + 0.05}] [expr {$lx2 - 0.05}] [expr {$y2 - 0.05}]
        dict set lines $side $net [list $lx1 $lx2 [expr {min($ly1, $y1)}] [expr {max($ly2, $y2)}]]
    }

    dict for {net y} $straps {
        lassign [dict get $lines left $net] ax1 ax2 ay1 ay2
        lassign [dict get $lines right $net] bx1 bx2 by1 by2
        rect m4 $ax1 [expr {$y - 0.4}] $bx2 [expr {$y + 0.4}]
        via 3 [expr {$ax1 + 0.05}] [expr {$y - 0.35}] [expr {$ax2 - 0.05}] [expr {$y + 0.35}]
        via 3 [expr {$bx1 + 0.05}] [expr {$y - 0.35}] [expr {$bx2 - 0.05}] [expr {$y + 0.35}]
        dict set lines left $net [list $ax1 $ax2 $ay1 [expr {max($ay2, $y + 0.4)}]]
        dict set lines right $net [list $bx1 $bx2 $by1 [expr {max($by2, $y + 0.4)}]]
    }

    # lines, with each port labelled at the top end of its left line (or its right one)
    set index 1
    foreach side {left right} {
        dict for {net line} [dict get $lines $side] {
            lassign $line x1 x2 y1 y2
            rect m3 $x1 $y1 $x2 $y2
        }
    }
    foreach net $::ports {
        foreach side {left right} {
            if {![dict exists $lines $side $net]} continue
            lassign [dict get $lines $side $net] x1 x2 y1 y2
            box values [snap $x1] [snap [expr {$y2 - 1.0}]] [snap $x2] [snap $y2]
            label $net c metal3
            select area label
            port make $index
            select clear
            incr index
            break
        }
    }
}

# ASSEMBLY
proc build {cell} {
    global groups linked
    cellname create $cell
    load $cell
    set linked {vss vdd}
    set y 0.0
    foreach {group names} $groups {
        set kind [lindex [device [lindex $names 0]] 0]
        set fingers [lindex [device [lindex $names 0]] 3]
        switch $kind {
            nmos - pmos {
                if {$fingers > 1} {
                    foreach name $names { lappend linked {*}[lindex [device $name] 4] }
                    set y [mos_group $group $names $y]
                } else {
                    set y [single_group $group $names $y]
                }
            }
            rppd - rsil - rhigh { set y [resistor_group $group $names $y] }
            cmim { set y [capacitor_group $group $names $y] }
            default { error "$group: unknown kind $kind" }
        }
        set y [expr {$y + 2.5}]
    }
    channels $y
    select top cell
    puts "$cell bounding box [box values] um"
    save $cell
    gds write ../$cell.gds
}

# Run from the project root, each cell in a folder of its own, because the generator cells of
# different blocks share names. Magic stays at its prompt after a script error, so the error is
# printed and Magic leaves with a status.
proc draw {cell} {
    file mkdir build/layout/$cell
    cd build/layout/$cell
    foreach old [glob -nocomplain *.mag ../$cell.gds] { file delete $old }
    if {[catch {build $cell} message]} {
        puts stderr "error: $message"
        exit 1
    }
    quit -noprompt
}

