# DEVICE TABLE
# Sizes follow cells/ota.sch, cells/xcpair.sch, cells/cmfb.sch and cells/negcap.sch. A MOS gives
# its total width, length and finger count (ng), a resistor its width, length and series pieces,
# a MIM capacitor its width, length and pieces. Nets are drain, gate, source for a MOS and first,
# second terminal for a resistor or capacitor (a MIM's first terminal is its top plate). A
# resistor's first terminal leaves on the left, and the order puts the net shared with its series
# neighbour on one side, so the sense string's inner nets need no strap. The sense string's
# centre is the net mid of cells/cmfb.sch, renamed because mid is the range port here.
set devices {
    M0   nmos 3840 1    480 {tail  nb    vss}
    M4A  nmos 96   1    12  {xtail nb    vss}
    M4B  nmos 152  1    19  {xtail nbw   vss}
    M4C  nmos 56   1    7   {xtail nbm   vss}
    M6   nmos 256  1    32  {ctail nb    vss}
    MTA  nmos 320  1    40  {sa    nb    vss}
    MTB  nmos 320  1    40  {sb    nb    vss}
    MA   nmos 80   0.2  16  {ya    ga    sa}
    MB   nmos 80   0.2  16  {yb    gb    sb}
    M1A  nmos 2720 0.85 272 {cp    gp    tail}
    M1B  nmos 2720 0.85 272 {cn    gn    tail}
    M2A  nmos 2720 0.35 272 {outp  vcas  cp}
    M2B  nmos 2720 0.35 272 {outn  vcas  cn}
    M3A  nmos 120  0.75 12  {outp  xgp   xtail}
    M3B  nmos 120  0.75 12  {outn  xgn   xtail}
    M5A  nmos 320  0.75 32  {sd    centre ctail}
    M5B  nmos 320  0.75 32  {cmo   vref  ctail}
    MI2  nmos 0.5  0.13 1   {wideb wide  vss}
    MT1  nmos 1    0.13 1   {nb    wide  nbw}
    MT3  nmos 1    0.13 1   {nbw   wideb vss}
    MT4  nmos 1    0.13 1   {nb    midsel nbm}
    MT6  nmos 1    0.13 1   {nbm   midselb vss}
    MD2  nmos 0.5  0.13 1   {midb  mid   vss}
    MD5  nmos 0.5  0.13 1   {midsel wide vss}
    MD6  nmos 0.5  0.13 1   {midsel midb vss}
    MD8  nmos 0.5  0.13 1   {midselb midsel vss}
    MR   nmos 2.5  0.2  1   {vgb   vgb   sr}
    M8A  nmos 2.1  1    1   {tapp  np    vss}
    M8B  nmos 2.1  1    1   {tapn  np    vss}
    M8C  nmos 2.1  1    1   {vref  np    vss}
    MI1  pmos 1    0.13 1   {wideb wide  vdd}
    MT2  pmos 1    0.13 1   {nbw   wideb nb}
    MT5  pmos 1    0.13 1   {nbm   midselb nb}
    MD1  pmos 1    0.13 1   {midb  mid   vdd}
    MD3  pmos 2    0.13 1   {nor1  wide  vdd}
    MD4  pmos 2    0.13 1   {midsel midb nor1}
    MD7  pmos 1    0.13 1   {midselb midsel vdd}
    MPB  pmos 24   0.5  6   {vgb   pb    vdd}
    R1A  rppd  1   58    1  {tapp  outp}
    R1B  rppd  1   58    1  {outn  tapn}
    R3   rppd  1   58    1  {vcm   vref}
    R2A  rsil  0.5 282.6 3  {tapp  t2a}
    R2B  rsil  0.5 282.6 3  {t2b   tapn}
    R5A  rppd  1   4.6   1  {centre t2a}
    R5B  rppd  1   4.6   1  {t2b   centre}
    RLA  rppd  2   6.2   1  {vdd   ya}
    RLB  rppd  2   6.2   1  {yb    vdd}
    RS   rppd  2   2.4   1  {sa    sb}
    RR   rppd  1   30.8  1  {sr    vss}
    RGA  rhigh 0.5 117   1  {vgb   ga}
    RGB  rhigh 0.5 117   1  {gb    vgb}
    C1A  cmim 15.2 15.2 1   {outp  tapp}
    C2A  cmim 18   18   1   {tapp  centre}
    C2B  cmim 18   18   1   {tapn  centre}
    C1B  cmim 15.2 15.2 1   {outn  tapn}
    CCA  cmim 23.1 23.1 1   {outp  ga}
    CS   cmim 26   26   1   {sa    sb}
    CCB  cmim 23.1 23.1 1   {outn  gb}
    CNA  cmim 36.5 36.5 2   {outn  ya}
    CG   cmim 10   10   1   {vgb   vss}
    CNB  cmim 36.5 36.5 2   {outp  yb}
    M7A  pmos 96   0.5  24  {sd    sd    vdd}
    M7B  pmos 96   0.5  24  {cmo   cmo   vdd}
    MCA  pmos 1188 0.75 297 {outp  cmc   vdd}
    MCB  pmos 1188 0.75 297 {outn  cmc   vdd}
    MFA  pmos 3480 1.5  435 {outp  pb    vdd}
    MFB  pmos 3480 1.5  435 {outn  pb    vdd}
}

# Groups from the bottom of the block to the top. Two MOS devices of equal size in one group
# are a matched pair (common centroid), other MOS groups are filled in order. A second pair
# whose sources are the first pair's drains is its cascode, drawn in a row of its own above
# each row of the first. Single transistors stand two to a row, the first wired to the left
# channel and the second to the right one (- leaves a place empty).
set groups {
    tails    {M0 M4A M6}
    switched {M4B M4C}
    input    {M1A M1B M2A M2B}
    cross    {M3A M3B}
    error    {M5A M5B}
    logicn   {MI2 MT4  MT1 MT6  MT3 MD2  M8A M8B  M8C MD5  - MD6  - MD8}
    logicp   {MI1 MT5  MT2 MD1  - MD3  - MD4  - MD7}
    string   {R1A R1B R3}
    inner    {R2A R2B}
    centre   {R5A R5B}
    bypass   {C1A C2A C2B C1B}
    diodes   {M7A M7B}
    cmload   {MCA MCB}
    fixload  {MFA MFB}
    miller   {CNA CG CNB}
    coupling {CCA CS CCB}
    gates    {RGA RGB}
    loads    {RLA RLB RS RR}
    degen    {MA MB}
    sinks    {MTA MTB}
    replica  {MR -}
    gbias    {MPB}
}

set ports {vdd vss gp gn outp outn nb pb vcm cmc cmo xgp xgn tapp tapn wide mid vcas tail np}
set row_width 150.0                 ;# widest MOS row (um)
set track_height 1.5                ;# metal2 over a row, kept narrow against the gate coupling
set island_gap 0.9                  ;# between the facing columns of two islands in a row (um)
set spine_pitch 12.0                ;# metal3 spines of a group's inner nets (um)
set wide_lines {vdd 3 vss 3 tail 2.5 outp 2.5 outn 2.5 xtail 1.5}
set line_width 1.0
set line_space 0.6

# CHANNEL ORDER
set line_order {outp tail outn vcas xtail ctail gp vdd gn xgp vss xgn ga sa ya yb sb gb tapp t2a t2b centre tapn
    sd cmo cmc pb nb np nbw nbm vgb sr vcm vref wide mid wideb midb midsel midselb nor1}
set partner {outp outn outn outp cp cn cn cp gp gn gn gp xgp xgn xgn xgp tapp tapn tapn tapp t2a t2b t2b t2a
    ga gb gb ga sa sb sb sa ya yb yb ya}

source layout/rows.tcl

draw ota_core
