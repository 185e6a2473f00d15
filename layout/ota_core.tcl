# DEVICE TABLE
# Sizes follow cells/ota.sch, cells/xcpair.sch and cells/cmfb.sch. A MOS gives its total width,
# length and finger count (ng), a resistor its width, length and series pieces, a MIM capacitor
# its width and length. Nets are drain, gate, source for a MOS and first, second terminal for a
# resistor or capacitor (a MIM's first terminal is its top plate). A resistor's first terminal
# leaves on the left, and the order puts the net shared with its series neighbour on one side,
# so the sense string's inner nets need no strap.
set devices {
    M0   nmos 1920 2    240 {tail  nb    vss}
    M4A  nmos 416  2    52  {xtail nb    vss}
    M4B  nmos 76   2    10  {xtail nbw   vss}
    M6   nmos 128  2    16  {ctail nb    vss}
    M1A  nmos 2720 0.85 272 {outp  gp    tail}
    M1B  nmos 2720 0.85 272 {outn  gn    tail}
    M3A  nmos 480  0.75 48  {outp  xgp   xtail}
    M3B  nmos 480  0.75 48  {outn  xgn   xtail}
    M5A  nmos 160  0.75 16  {sd    mid   ctail}
    M5B  nmos 160  0.75 16  {cmo   vref  ctail}
    MI2  nmos 0.5  0.13 1   {wideb wide  vss}
    MT1  nmos 1    0.13 1   {nb    wide  nbw}
    MT3  nmos 1    0.13 1   {nbw   wideb vss}
    M8A  nmos 2    2.5  1   {tapp  nb    vss}
    M8B  nmos 2    2.5  1   {tapn  nb    vss}
    M8C  nmos 2    2.5  1   {vref  nb    vss}
    MI1  pmos 1    0.13 1   {wideb wide  vdd}
    MT2  pmos 1    0.13 1   {nbw   wideb nb}
    R1A  rppd  1   33.23 1  {outp  t1a}
    R1B  rppd  1   33.23 1  {t1b   outn}
    R3   rppd  1   33.23 1  {vcm   t3}
    R4A  rhigh 2   9.39  1  {tapp  t1a}
    R4B  rhigh 2   9.39  1  {t1b   tapn}
    R6   rhigh 2   9.39  1  {vref  t3}
    R2A  rsil  0.5 282.6 3  {tapp  t2a}
    R2B  rsil  0.5 282.6 3  {t2b   tapn}
    R5A  rppd  1   4.6   1  {mid   t2a}
    R5B  rppd  1   4.6   1  {t2b   mid}
    C1A  cmim 28.9 28.9 1   {outp  tapp}
    C2A  cmim 18   18   1   {tapp  mid}
    C2B  cmim 18   18   1   {tapn  mid}
    C1B  cmim 28.9 28.9 1   {outn  tapn}
    M7A  pmos 96   0.5  24  {sd    sd    vdd}
    M7B  pmos 96   0.5  24  {cmo   cmo   vdd}
    MCA  pmos 792  0.5  198 {outp  cmc   vdd}
    MCB  pmos 792  0.5  198 {outn  cmc   vdd}
    MFA  pmos 3840 2    480 {outp  pb    vdd}
    MFB  pmos 3840 2    480 {outn  pb    vdd}
}

# Groups from the bottom of the block to the top. Two MOS devices of equal size in one group
# are a matched pair (common centroid), other MOS groups are filled in order.
set groups {
    tails   {M0 M4A M6}
    switched {M4B}
    input   {M1A M1B}
    cross   {M3A M3B}
    error   {M5A M5B}
    logicn  {MI2 MT1 MT3 M8A M8B M8C}
    logicp  {MI1 MT2}
    string  {R1A R1B R3}
    high    {R4A R4B R6}
    inner   {R2A R2B}
    centre  {R5A R5B}
    bypass  {C1A C2A C2B C1B}
    diodes  {M7A M7B}
    cmload  {MCA MCB}
    fixload {MFA MFB}
}

set ports {vdd vss gp gn outp outn nb pb vcm cmc cmo xgp xgn tapp tapn wide}
set row_width 150.0                 ;# widest MOS row (um)
set track_height 1.5                ;# metal2 over a row, kept narrow against the gate coupling
set wide_lines {vdd 3 vss 3 tail 2.5 outp 2.5 outn 2.5 xtail 1.5}
set line_width 1.0
set line_space 0.6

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

# Substrate ring for an NMOS group or well ring for a PMOS group, tied at its four corners
proc ring {kind x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    if {$kind eq "nmos"} {
        sg13g2::subconn_guard_draw
        set net vss
    } else {
        sg13g2::nwell_draw
        set net vdd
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
# Each row is one generator call with every finger's gate on its own. Two fingers around a shared
# drain make a unit, and the columns between units are the common source. A dummy unit at each
# end of a row is tied wholly to the source net.
proc finger_pitch {l} { return [expr {$l + 0.38}] }

proc row_height {w} { return [expr {$w + 1.6}] }

proc mos_row {kind name w l units source x0 y0} {
    # units: list of {device drain gate side}, side = top or bottom for the gate bus, or
    # {device drain gate side device drain gate side} for a unit whose two fingers differ
    set nf [expr {2 * [llength $units] + 4}]
    set cell [list sg13_lv_$kind $name]
    set params [list w $w l $l nf $nf m 1 topc 1 botc 1 conn_gates 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    set bbox [place $cell $params $x0 $y0]
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set dx [finger_pitch $l]
    set xl [expr {$cx - $nf / 2.0 * $dx}]
    set xr [expr {$cx + $nf / 2.0 * $dx}]
    set top_pad [expr {$cy + $w / 2.0 + 0.22}]
    set bottom_pad [expr {$cy - $w / 2.0 - 0.22}]

    # Tracks over the diffusion: drains of the bottom-gated device, source, drains of the top-gated one
    set track_nets {}
    foreach unit $units {
        lassign $unit device drain gate side
        if {$side eq "bottom" && $drain ni $track_nets} { lappend track_nets $drain }
    }
    lappend track_nets $source
    foreach unit $units {
        lassign $unit device drain gate side
        if {$drain ni $track_nets} { lappend track_nets $drain }
    }
    set count [llength $track_nets]
    set low [expr {$cy - $w / 2.0 + 0.12}]
    set span [expr {$w - 0.24}]
    set slot [expr {$span / $count}]
    set height [expr {min($slot - 0.3, $::track_height)}]
    if {$height < 0.4} { error "row $name: [llength $track_nets] tracks do not fit in w = $w" }
    set track_y {}
    for {set i 0} {$i < $count} {incr i} {
        set y1 [expr {$low + ($i + 0.5) * $slot - $height / 2.0}]
        dict set track_y [lindex $track_nets $i] [list $y1 [expr {$y1 + $height}]]
    }
    dict for {net span} $track_y {
        lassign $span y1 y2
        rect m2 [expr {$xl - 0.3}] $y1 [expr {$xr + 0.3}] $y2
        wire $net left $y1 $y2 [expr {$xl - 0.3}]
        wire $net right $y1 $y2 [expr {$xr + 0.3}]
    }

    # Gate buses above and below the row
    set gate_nets {top {} bottom {}}
    foreach unit $units {
        foreach {device drain gate side} $unit { dict set gate_nets $side $gate }
    }
    dict for {side net} $gate_nets {
        if {$net eq ""} continue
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

    # Gate contacts grown away from the diffusion to the metal1 minimum area
    set half [expr {$l / 2.0 - 0.02}]
    for {set f 0} {$f < $nf} {incr f} {
        set xg [expr {$xl + ($f + 0.5) * $dx}]
        rect m1 [expr {$xg - $half}] [expr {$top_pad - 0.08}] [expr {$xg + $half}] [expr {$top_pad + 0.22}]
        rect m1 [expr {$xg - $half}] [expr {$bottom_pad - 0.22}] [expr {$xg + $half}] [expr {$bottom_pad + 0.08}]
    }

    # Source columns
    for {set col 0} {$col <= $nf} {incr col 2} {
        set x [expr {$xl + $col * $dx}]
        lassign [dict get $track_y $source] y1 y2
        via 1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] vert
    }

    # Units with the dummies at both ends
    set all [concat [list [list dummy $source "" top]] $units [list [list dummy $source "" top]]]
    for {set u 0} {$u < [llength $all]} {incr u} {
        lassign [lindex $all $u] device drain gate side
        set xd [expr {$xl + (2 * $u + 1) * $dx}]
        lassign [dict get $track_y $drain] y1 y2
        via 1 [expr {$xd - 0.1}] [expr {$y1 + 0.05}] [expr {$xd + 0.1}] [expr {$y2 - 0.05}] vert
        set bx1 [expr {$xd - $dx / 2.0 - $half}]
        set bx2 [expr {$xd + $dx / 2.0 + $half}]
        if {$side eq "top"} {
            set by1 [expr {$top_pad - 0.08}]
            set by2 [expr {$top_pad + 0.30}]
            set vy [expr {$top_pad + 0.15}]
        } else {
            set by1 [expr {$bottom_pad - 0.30}]
            set by2 [expr {$bottom_pad + 0.08}]
            set vy [expr {$bottom_pad - 0.15}]
        }
        if {$device eq "dummy"} {
            # gate to the outer source column
            set xs [expr {$u == 0 ? $xl : $xr}]
            rect m1 [expr {min($bx1, $xs - 0.13)}] $by1 [expr {max($bx2, $xs + 0.13)}] $by2
            rect m1 [expr {$xs - 0.13}] [expr {$cy + $w / 2.0 - 0.2}] [expr {$xs + 0.13}] $by2
            continue
        }
        if {[llength [lindex $all $u]] > 4} {
            # each finger of a mixed unit takes its own gate bus
            foreach {offset finger_side} [list -1 $side 1 [lindex $all $u 7]] {
                set xg [expr {$xd + $offset * $dx / 2.0}]
                if {$finger_side eq "top"} {
                    rect m1 [expr {$xg - $half}] [expr {$top_pad - 0.08}] [expr {$xg + $half}] [expr {$top_pad + 0.30}]
                    set vy [expr {$top_pad + 0.15}]
                } else {
                    rect m1 [expr {$xg - $half}] [expr {$bottom_pad - 0.30}] [expr {$xg + $half}] [expr {$bottom_pad + 0.08}]
                    set vy [expr {$bottom_pad - 0.15}]
                }
                via 1 [expr {$xg - 0.1}] [expr {$vy - 0.1}] [expr {$xg + 0.1}] [expr {$vy + 0.1}] horz
            }
            continue
        }
        rect m1 $bx1 $by1 $bx2 $by2
        via 1 [expr {$xd - 0.1}] [expr {$vy - 0.1}] [expr {$xd + 0.1}] [expr {$vy + 0.1}] horz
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

proc mos_group {group names y0} {
    lassign [device [lindex $names 0]] kind w l n nets
    set source [lindex $nets 2]
    set fw [expr {double($w) / $n}]
    foreach name $names {
        lassign [device $name] k2 w2 l2 n2 nets2
        if {$k2 ne $kind || abs(double($w2) / $n2 - $fw) > 1e-6 || $l2 != $l || [lindex $nets2 2] ne $source} {
            error "group $group: $name differs in kind, finger width, length or source"
        }
    }
    set gates {}
    foreach name $names {
        set gate [lindex [lindex [device $name] 4] 1]
        if {$gate ni $gates} { lappend gates $gate }
    }
    if {[llength $gates] > 2} { error "group $group: more than two gate nets" }

    set matched [expr {[llength $names] == 2 && [lindex [device [lindex $names 0]] 3] == [lindex [device [lindex $names 1]] 3]}]
    if {$matched} {
        if {$n % 2} { error "group $group: finger count $n of a matched pair must be even" }
        set units_each [expr {$n / 2}]
        set rows [row_count $units_each $l 1]
        set order [pair_rows [lindex $names 0] [lindex $names 1] $units_each $rows]
        centroid $group $order
    } else {
        # An odd finger count shares its last unit with the next device, which must then
        # have the same drain.
        set fingers {}
        foreach name $names {
            for {set i 0} {$i < [lindex [device $name] 3]} {incr i} { lappend fingers $name }
        }
        if {[llength $fingers] % 2} { error "group $group: [llength $fingers] fingers do not pair" }
        set sequence {}
        foreach {first second} $fingers {
            if {$first eq $second} {
                lappend sequence $first
            } elseif {[lindex [device $first] 4 0] eq [lindex [device $second] 4 0]} {
                lappend sequence [list $first $second]
            } else {
                error "group $group: $first and $second share a unit but not a drain"
            }
        }
        set rows [row_count [llength $sequence] $l 0]
        set per_row [expr {([llength $sequence] + $rows - 1) / $rows}]
        set order {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend order [lrange $sequence [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
        }
    }

    # PMOS rows get a well tie strip every few rows, because the latch-up rule (LU.a) wants
    # every p+ diffusion within 20 um of an n tie.
    set pitch [row_height $fw]
    set tie_every [expr {$kind eq "pmos" ? max(1, int(18.0 / $pitch)) : 0}]
    set strips {}
    set y_row [expr {$y0 + 1.4}]
    set extent {}
    for {set r 0} {$r < [llength $order]} {incr r} {
        if {$tie_every && $r > 0 && $r % $tie_every == 0} {
            lappend strips [expr {$y_row + 0.4}]
            set y_row [expr {$y_row + 1.6}]
        }
        set units {}
        foreach entry [lindex $order $r] {
            set unit {}
            foreach name $entry {
                lassign [lindex [device $name] 4] drain gate
                if {$matched} {
                    set side [expr {$name eq [lindex $names 0] ? "top" : "bottom"}]
                } else {
                    set side [expr {[lsearch $gates $gate] == 0 ? "top" : "bottom"}]
                }
                lappend unit $name $drain $gate $side
            }
            lappend units $unit
        }
        set row_w [expr {(2 * [llength $units] + 4) * [finger_pitch $l]}]
        set x0 [expr {-$row_w / 2.0}]
        set box [mos_row $kind ${group}_$r $fw $l $units $source $x0 $y_row]
        set y_row [expr {$y_row + $pitch}]
        if {$extent eq ""} { set extent $box } else {
            set extent [list [expr {min([lindex $extent 0], [lindex $box 0])}] [lindex $extent 1] \
                [expr {max([lindex $extent 2], [lindex $box 2])}] [lindex $box 3]]
        }
    }
    lassign $extent x1 y1 x2 y2
    set x1 [expr {$x1 - 1.0}]
    set x2 [expr {$x2 + 1.0}]
    ring $kind $x1 [expr {$y1 - 0.8}] $x2 [expr {$y2 + 0.8}]
    foreach y $strips {
        rect nsc [expr {$x1 + 0.6}] [expr {$y - 0.08}] [expr {$x2 - 0.6}] [expr {$y + 0.08}]
        rect nsd [expr {$x1 + 0.53}] [expr {$y - 0.15}] [expr {$x2 - 0.53}] [expr {$y + 0.15}]
        rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    }
    return [expr {$y2 + 0.8}]
}

# Centroid offset of each device in a pair, printed in units of finger pitch and rows
proc centroid {group order} {
    set sums {}
    for {set r 0} {$r < [llength $order]} {incr r} {
        set row [lindex $order $r]
        set mid [expr {([llength $row] - 1) / 2.0}]
        for {set i 0} {$i < [llength $row]} {incr i} {
            set name [lindex $row $i]
            dict lappend sums $name [list [expr {$i - $mid}] [expr {$r - ([llength $order] - 1) / 2.0}]]
        }
    }
    dict for {name points} $sums {
        set sx 0; set sy 0
        foreach p $points { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
        puts [format "centroid %s %s: x %+.4f units, y %+.4f rows, %d rows" $group $name \
            [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}] [llength $order]]
    }
}

# SINGLE TRANSISTORS
# Drain to the left channel, source to the right, gate to the left above the drain. A transistor
# whose drain is the second net of a pair (tapn) is drawn mirrored, so that the pair's wiring
# stays symmetric.
proc second_of_pair {net} {
    if {![dict exists $::partner $net]} { return 0 }
    return [expr {[lsearch $::line_order [dict get $::partner $net]] < [lsearch $::line_order $net]}]
}

proc single_group {group names y0} {
    set kind [lindex [device [lindex $names 0]] 0]
    set y [expr {$y0 + 1.6}]
    set x_left 1e9
    set x_right -1e9
    foreach name $names {
        lassign [device $name] k w l n nets
        lassign $nets drain gate source
        set cell [list sg13_lv_$kind $name]
        set params [list w $w l $l nf 1 m 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
        set bbox [place $cell $params -0.5 $y]
        set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
        set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
        set dx [finger_pitch $l]
        set sign [expr {[second_of_pair $drain] ? -1 : 1}]
        set near [expr {$sign > 0 ? "left" : "right"}]
        set far [expr {$sign > 0 ? "right" : "left"}]
        set xd [expr {$cx - $sign * $dx / 2.0}]
        set xs [expr {$cx + $sign * $dx / 2.0}]
        set xd_end [expr {$xd - $sign * 2.0}]
        set xs_end [expr {$xs + $sign * 2.0}]
        via 1 [expr {$xd - 0.1}] [expr {$cy - 0.1}] [expr {$xd + 0.1}] [expr {$cy + 0.1}] vert
        via 1 [expr {$xs - 0.1}] [expr {$cy - 0.1}] [expr {$xs + 0.1}] [expr {$cy + 0.1}] vert
        span m2 $xd_end [expr {$xd + $sign * 0.145}] [expr {$cy - 0.15}] [expr {$cy + 0.15}]
        span m2 [expr {$xs - $sign * 0.145}] $xs_end [expr {$cy - 0.15}] [expr {$cy + 0.15}]
        wire $drain $near [expr {$cy - 0.15}] [expr {$cy + 0.15}] $xd_end
        wire $source $far [expr {$cy - 0.15}] [expr {$cy + 0.15}] $xs_end
        set pad [expr {$cy + $w / 2.0 + 0.22}]
        set lower [expr {$cy - $w / 2.0 - 0.22}]
        rect m1 [expr {$cx - 0.13}] [expr {$lower - 0.32}] [expr {$cx + 0.13}] [expr {$lower + 0.08}]
        rect m1 [expr {$cx - 0.13}] [expr {$pad - 0.08}] [expr {$cx + 0.13}] [expr {$pad + 0.45}]
        via 1 [expr {$cx - 0.1}] [expr {$pad + 0.2}] [expr {$cx + 0.1}] [expr {$pad + 0.4}] vert
        span m2 $xd_end [expr {$cx + $sign * 0.145}] [expr {$pad + 0.15}] [expr {$pad + 0.45}]
        wire $gate $near [expr {$pad + 0.15}] [expr {$pad + 0.45}] $xd_end
        set x_left [expr {min($x_left, $xd_end, $xs_end)}]
        set x_right [expr {max($x_right, $xd_end, $xs_end)}]
        set y [expr {$pad + 1.2}]
    }
    ring $kind [expr {$x_left - 0.6}] $y0 [expr {$x_right + 0.6}] $y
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
            set y [expr {$by2 + 0.6}]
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
# upward in TopMetal1, and both drop to metal2 at a height of their own before the nearer channel.
proc capacitor_group {group names y0} {
    set gap 4.0
    set total [expr {-$gap}]
    set height 0
    foreach name $names {
        lassign [device $name] kind w l n nets
        set total [expr {$total + $w + 1.2 + $gap}]
        set height [expr {max($height, $l + 1.2)}]
    }
    set count [llength $names]
    set base [expr {$y0 + 2.0 + 1.6 * $count}]
    set x [expr {-$total / 2.0}]
    set i 0
    foreach name $names {
        lassign [device $name] kind w l n nets
        lassign $nets top bottom
        set bbox [place [list cap_cmim $name] [list w $w l $l m 1 nx 1 ny 1 doports 0] $x \
            [expr {$base + ($height - $l - 1.2) / 2.0}]]
        lassign $bbox bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set side [expr {$cx < 0 ? "left" : "right"}]
        set edge [expr {$cx < 0 ? -$total / 2.0 - 1.5 : $total / 2.0 + 1.5}]

        # bottom plate
        set yb [expr {$y0 + 1.0 + 1.6 * $i}]
        rect m5 [expr {$cx - 0.5}] [expr {$yb - 0.4}] [expr {$cx + 0.5}] [expr {$by1 + 0.2}]
        stack $cx $yb 5
        rect m2 [expr {min($cx, $edge)}] [expr {$yb - 0.3}] [expr {max($cx, $edge)}] [expr {$yb + 0.3}]
        wire $bottom $side [expr {$yb - 0.3}] [expr {$yb + 0.3}] $edge

        # top plate
        set yt [expr {$base + $height + 2.5 + 2.6 * $i}]
        rect m6 [expr {$cx - 1.0}] [expr {$by2 - 0.6 - 2.0}] [expr {$cx + 1.0}] $yt
        stack $cx $yt 6
        rect m2 [expr {min($cx, $edge)}] [expr {$yt - 0.3}] [expr {max($cx, $edge)}] [expr {$yt + 0.3}]
        wire $top $side [expr {$yt - 0.3}] [expr {$yt + 0.3}] $edge

        incr i
        set x [expr {$bx2 + $gap}]
    }
    return [expr {$base + $height + 2.5 + 2.6 * $count}]
}

# CHANNELS
# Every net runs in metal3 down a channel on each side where it is used. Nets that reach both
# channels but share no full-width wire get a metal4 strap across the top.
# The right channel takes the left one's order with p and n exchanged, so that each output,
# gate and tap line sees the mirror image of its partner's neighbours.
set line_order {outp tail outn xtail ctail gp vdd gn xgp vss xgn tapp t1a t1b t2a t2b mid tapn sd cmo cmc pb nb nbw vcm vref t3 wide wideb}
set partner {outp outn outn outp gp gn gn gp xgp xgn xgn xgp tapp tapn tapn tapp t1a t1b t1b t1a t2a t2b t2b t2a}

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

    # line positions, inner to outer in the same order on both sides
    set lines {}
    foreach side {left right} {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set x [expr {[dict get $inner $side] + $sign * 1.5}]
        set order $::line_order
        if {$side eq "right"} {
            set order [lmap net $order { expr {[dict exists $::partner $net] ? [dict get $::partner $net] : $net} }]
        }
        foreach net $order {
            if {![dict exists $sides $side $net]} continue
            set width $::line_width
            if {[dict exists $::wide_lines $net]} { set width [dict get $::wide_lines $net] }
            set x_far [expr {$x + $sign * $width}]
            dict set lines $side $net [list [expr {min($x, $x_far)}] [expr {max($x, $x_far)}] 1e9 -1e9]
            set x [expr {$x_far + $sign * $::line_space}]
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
proc build {} {
    global groups linked
    cellname create ota_core
    load ota_core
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
    puts "ota_core bounding box [box values] um"
    save ota_core
    gds write ota_core.gds
}

# Run from the project root. Magic stays at its prompt after a script error, so the error is
# printed and Magic leaves with a status.
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
if {[catch build message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
