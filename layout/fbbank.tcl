# DEVICE TABLE
# Sizes follow cells/fbbank.sch, with columns as in layout/ota_core.tcl. Every switch lists sum as
# its source, so that the switches of one kind share their sum columns in one row. Ra and Rc are
# cut in two pieces only, because every piece adds its heads' resistance (four pieces of Ra read
# 2.3 % high on the extraction). A dummy as long as the longest piece, tied to vss, closes each
# end of the stack.
set devices {
    M1   nmos 160  0.13 16  {rb_switch wide sum}
    M8   nmos 40   0.13 4   {rc_switch midsel sum}
    M3   nmos 10   0.13 2   {cb_switch narrow sum}
    M2   pmos 320  0.13 32  {rb_switch wideb sum}
    M9   pmos 80   0.13 8   {rc_switch midselb sum}
    M4   pmos 40   0.13 4   {cb_switch narrowb sum}
    M7   nmos 0.5  0.13 1   {out narrowb cb_switch}
    M6   nmos 0.5  0.13 1   {wideb wide vss}
    M12  nmos 0.5  0.13 1   {narrow wide vss}
    M13  nmos 0.5  0.13 1   {narrow mid vss}
    M15  nmos 0.5  0.13 1   {narrowb narrow vss}
    MD2  nmos 0.5  0.13 1   {midb mid vss}
    MD5  nmos 0.5  0.13 1   {midsel wide vss}
    MD6  nmos 0.5  0.13 1   {midsel midb vss}
    MD8  nmos 0.5  0.13 1   {midselb midsel vss}
    M5   pmos 1    0.13 1   {wideb wide vdd}
    M10  pmos 2    0.13 1   {nor2 wide vdd}
    M11  pmos 2    0.13 1   {narrow mid nor2}
    M14  pmos 1    0.13 1   {narrowb narrow vdd}
    MD1  pmos 1    0.13 1   {midb mid vdd}
    MD3  pmos 2    0.13 1   {nor1 wide vdd}
    MD4  pmos 2    0.13 1   {midsel midb nor1}
    MD7  pmos 1    0.13 1   {midselb midsel vdd}
    RDA  rppd 2    18.25 1  {vss vss}
    Ra   rppd 2    36.5  2  {out sum}
    Rb   rppd 2    10.43 1  {out rb_switch}
    Rc   rppd 2    28    2  {out rc_switch}
    RDB  rppd 2    18.25 1  {vss vss}
    Ca   cmim 47.6 47.6  3  {out sum}
    Cb   cmim 42.9 42.9  3  {out cb_switch}
}

# Groups from the bottom up. The switches, legs and capacitors stand together at the top, so
# that the sum lines stay short.
set groups {
    logicn  {M6 M12  M13 M15  MD2 MD5  MD6 MD8  M7 -}
    logicp  {M5 M10  M11 M14  MD1 MD3  MD4 MD7}
    legs    {RDA Ra Rb Rc RDB}
    nswitch {M1 M8}
    nnarrow {M3}
    pswitch {M2 M9}
    pnarrow {M4}
    caps    {Ca Cb}
}

set ports {sum out wide mid vdd vss}
set wells {pswitch sum pnarrow sum}  ;# PMOS switch halves, well on sum against body effect
set row_width 40.0                  ;# the widest switch row fits on one line
set track_height 1.5
set island_gap 0.9
set spine_pitch 12.0
set wide_lines {vdd 2 vss 2 out 1.5}
set line_width 1.0
set line_space 0.6

# CHANNEL ORDER
set line_order {sum out rb_switch rc_switch cb_switch wide wideb mid midb midsel midselb narrow narrowb
    nor1 nor2 vdd vss}
set partner {}

source layout/rows.tcl

# MIM CAPACITORS
# Ca and Cb stand side by side, each a column of square pieces (the generator draws at most
# 30 um a side), Ca on the left. The shared row of layout/rows.tcl would set the channels
# 95 um out. Every piece leaves to its own side, the bottom plate below it in metal5 and the top
# plate above it in TopMetal1, both dropping to metal2 just past the column's outer edge.
proc capacitor_group {group names y0} {
    set gap 7.0
    set y_top $y0
    foreach name $names sign {-1 1} {
        lassign [device $name] kind w l n nets
        lassign $nets top bottom
        set size [snap [expr {$w / sqrt($n)}]]
        set side [expr {$sign < 0 ? "left" : "right"}]
        set x [expr {$sign < 0 ? -2.0 - $size - 1.2 : 2.0}]
        set y [expr {$y0 + 2.5}]
        for {set piece 0} {$piece < $n} {incr piece} {
            set cell [list cap_cmim [expr {$n > 1 ? "${name}_$piece" : $name}]]
            lassign [place $cell [list w $size l $size m 1 nx 1 ny 1 doports 0] $x $y] bx1 by1 bx2 by2
            set cx [expr {($bx1 + $bx2) / 2.0}]
            set x_out [expr {$sign < 0 ? $bx1 - 1.5 : $bx2 + 1.5}]
            set yb [expr {$by1 - 1.5}]
            set yt [expr {$by2 + 2.5}]

            # bottom plate
            rect m5 [expr {$cx - 0.5}] [expr {$yb - 0.4}] [expr {$cx + 0.5}] [expr {$by1 + 0.2}]
            span m5 $cx $x_out [expr {$yb - 0.4}] [expr {$yb + 0.4}]
            stack $x_out $yb 5
            wire $bottom $side [expr {$yb - 0.3}] [expr {$yb + 0.3}] $x_out

            # top plate
            rect m6 [expr {$cx - 1.0}] [expr {$by2 - 2.6}] [expr {$cx + 1.0}] [expr {$yt + 1.0}]
            span m6 $cx $x_out [expr {$yt - 1.0}] [expr {$yt + 1.0}]
            stack $x_out $yt 6
            wire $top $side [expr {$yt - 0.3}] [expr {$yt + 0.3}] $x_out

            set y [expr {$by2 + $gap}]
        }
        set y_top [expr {max($y_top, $y - $gap + 4.0)}]
    }
    return $y_top
}

draw fbbank
