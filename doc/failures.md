# Design failures

Each entry is a failure met while building the first transistor-level cut, with its cause and the fix. Figures marked "scratch" come from ngspice runs of a flat prototype netlist of the same cells, outside the project and not kept, at the typical corner unless a corner is named; figures marked "bench" come from `signoff sim signoff/adavir.toml BENCH --corner CORNER` on the schematic.

## Output resistance of the OTA is a quarter of the plan's

The budget needs an OTA output resistance of at least 1.3 kOhm per side. An sg13_lv_nmos input device sits at VDS = VGS, about 0.35 V, in weak inversion, where its Early voltage is set by drain-induced barrier lowering. Scratch runs of a single device at 1 uA per square gave an intrinsic gain gm/gds of 19 at L = 0.5 um, 23 at L = 1 um and 29 at L = 2 um, so the input pair alone gives about 0.4 kOhm at 3 mA.

- Failing case (scratch): L = 0.5 um inputs with the cross-coupled pair at r = 0.64 gave a wide loop gain of 15.4 dB against 18 dB.
- Fix: the cross-coupled pair now cancels more of the output conductance, r = 0.77 at typical in both ranges (bench `xc`), and the input devices moved to L = 0.75 um. The wide loop gain is 19.1 dB at typical (bench `loop`).
- Consequence: r follows the gm of the pair, which rises at cold, so the cancellation ratio and the latch rows at fast_cold and the loop gain at slow_hot are not met yet. See the last entry.

## Input capacitance limits the wide bandwidth

With L = 1 um inputs (W = 3000 um) the Miller capacitance of the input pair put the loop's dominant pole at the summing node, about 3 MHz, and the loop gain at 40 MHz fell to 1.9 dB (bench `loop`). The wide bandwidth was 24.9 MHz with Cf = 3.98 pF and 29.5 MHz with Cf = 2.6 pF (bench `ac`), against at least 30 MHz.

- L = 0.5 um gave 57 MHz but only 15.4 dB of loop gain (bench `ac`, `loop`).
- Fix: L = 0.75 um and W = 2400 um, with Ca re-centred (see the next entry). Bench `ac` gives 39.5 MHz wide and 5.0 MHz narrow at typical, and bench `loop` 19.1 dB.

## Sense-string taps were over-compensated

The bypass capacitors of the sense string were sized with the gate capacitance of the cross-coupled devices at L = 1 um (3.7 pF). After the move to L = 0.75 um that capacitance is about 2.6 pF, so with C1 = 1.36 pF the tap ratio rose from 1/4 at low frequency to about 0.31 at high frequency. The extra negative conductance at high frequency had been holding up the wide bandwidth.

- Fix: C1 = 1.02 pF, so R1 C1 = R2 (C2 + Cgg) again. The wide bandwidth fell from 39.3 MHz to 32.5 MHz and the narrow one from 5.0 MHz to 4.5 MHz (bench `ac`), so Ca went from 2.5 pF to 1.8 pF and Cb from 2.95 pF to 2.8 pF. Bench `ac` then gives 39.5 MHz and 5.0 MHz at typical, 35.2 MHz and 5.3 MHz at slow_hot, and 44.5 MHz and 4.9 MHz at fast_cold.

## Common-mode reference needs more than 0.15 V of drop

The plan sets vcm = VGS of the replica plus 0.15 V and expects 0.66 V. In weak inversion with body effect the replica's VGS is about 0.33 V, so the plan's chain gives about 0.5 V. The rppd drop under the replica was raised to about 0.33 V, which puts vcm at 0.658 V at typical and gives every tail about 0.33 V of VDS. At slow_cold and slow_hot the tails keep at least 119 mV above VDSAT and the loads at least 58 mV at the positive peak of a 0.5 Vppd output (bench `op`).

## Fixed PMOS loads drifted with the supply

The NMOS mirror that feeds the pb diode sat at VDS = pb, 0.38 V to 0.87 V over the corners, while the tails sit near 0.35 V. In scratch runs the fixed loads came out 17% high at fast_hot and the output common mode settled 50 mV above vcm.

- Fix: a cascode MN2 on that mirror with its gate on iref, which the series resistor R1 in the bias cell lifts about 0.3 V above nb. Scratch runs then gave output common-mode errors of -20 to +15 mV over the corners.

## Common-mode loop gain was low

The summing nodes follow the output common mode through Rf, so the input pair acts as a follower onto the OTA tail, and the tail's output conductance loads the common-mode output. With the CMFB driving 17% of the load current the common-mode loop gain was 13 dB (scratch), and a tail at L = 2 um added little.

- Fix: the CMFB-driven share of the loads was raised to about 43% (1.65 mA a side against 2.15 mA fixed). The mirror pole at `cmo` still sits well above the common-mode crossover; bench `stability` gives 66 deg wide and 58 deg narrow at typical.

## Wide-range switch resistance spreads over corners

At slow_cold the transmission gate in series with Rb has about 0.5 V of gate drive. At 80 um / 320 um it reads 18 Ohm at typical and up to 129 Ohm at slow_cold with the summing node at 0.55 V (scratch runs of the bank alone), against a wish of 20 Ohm of spread. The summing node actually sits at 0.73 V at slow_cold (bench `op`), where the switch reads about 24 Ohm. The PMOS wells sit on `sum`, which removes their body effect.

## Cancellation ratio follows temperature (open)

The cross-coupled tail current is fixed, so its gm follows 1/T while the output conductance that it cancels does not. Scratch runs at the prototype sizes gave r from 0.66 at slow_hot to 0.91 at fast_cold. With the present sizes bench `loop` gives 13.8 dB at slow_hot against 18 dB.

- Tried (scratch): an emulated tail current with 58% of it proportional to absolute temperature held r between 0.70 and 0.80 over the five corners.
- Tried (scratch): a PTAT share from a degenerated mirror (VGS difference of two NMOS devices over an rppd) was too process dependent, 30 uA at slow_cold against 55 uA at fast_hot.
- Not fixed in this cut. The rows stay in `signoff/pending` with their figures.

## Layout of ota_core: DRC and LVS traps

The first full build of `layout/ota_core.tcl` (`make layout`) was checked with `signoff run signoff/ota_core.toml --only drc,lvs`.

- Metal1 area (M1.d, 0.09 um²): 1005 errors on the gate contacts of the L = 0.5 um PMOS rows that no bus reaches. The kit's contact metal there is 0.46 um by 0.16 um. Fix: every gate contact in a row gets its metal1 grown 0.14 um away from the diffusion. The same rule then flagged the unused lower gate contact of the five single transistors (0.26 um by 0.16 um), which now gets a 0.4 um tall pad.
- LVS refused the schematic because it held the `cap_cpara` wire loads of `ota`, `xcpair` and `cmfb`, which are ideal elements. They were removed, since the extraction now carries the wiring.
- LVS found no rppd in the layout: Magic writes the rppd cells without EXTBlock (111/0), so the resistors were extracted as wires. Fix: `layout/extblock.py` adds EXTBlock over each resistor body and its heads, grown 0.18 um like the pSD that Magic writes there.
- The kit's via procedures (`sg13g2::via1_draw` and the others) read the box in internal units and refused every via while the script ran in microns. The script now switches to internal units around those calls.
- Symmetry, read from `signoff extract signoff/ota_core.toml`: the load rows first had their single gate bus above the row, so `outn` lay next to `cmc` and `outp` did not. Each port line also ran up to a label at the top of the block on the left side only, which gave `gn` to `xgp` 13.8 fF against 0.9 fF for `gp` to `xgn`. Matched rows now take the first device's gates from above and the second's from below, the right channel takes the left one's order with p and n exchanged, and each port is labelled at the end of its own line. The totals are now 1378 fF on `outp` and 1384 fF on `outn`, 599 fF on each input gate and 190 fF on each cross-coupled gate. What remains is in the schematic: C1A has its top plate on `outp` and C1B its bottom plate on `outn`, and C2A and C2B likewise, so `outn` has 4.4 fF more to `vss` and `tapp` 4.6 fF more to `mid` than their partners.
- The latch-up rule (LU.a, every p+ diffusion within 20 um of an n tie) held at today's sizes but failed on a trial build of the table with the fixed loads at 2064 um / 1 um, the cross-coupled pair at 360 um and the inner sense segments in rsil (1 um by 708 um in six pieces): the fixed-load array grew to ten rows with its well ties only around the edge. The script now puts a well tie strip across the PMOS arrays every three rows. That trial layout then passed the kit's KLayout deck (`run_drc.py`, one thread, outside the project); its LVS was not run, because no schematic of those sizes exists yet.

## Extracted core against the schematic

With the layout above in `signoff/adavir.toml`, `signoff sim signoff/adavir.toml xc --corner typical --samples 0 --at wide=1` gives r = 0.764 (schematic with wire loads 0.765), but bench `ac` at the same corner gives a wide bandwidth of 33.2 MHz against the schematic's 39.6 MHz, 29.6 MHz at slow_hot against 30 MHz (schematic 35.2 MHz) and 31.0 MHz at slow_cold (schematic 37.6 MHz).

- Cause, read from `signoff extract signoff/ota_core.toml`: each output carries about 1.03 pF of wiring against the 60 fF that the schematic estimated. Most of it lies between the metal1 columns of the fingers, which is inside the arrays: 334 fF to `vdd` in the PMOS loads, 150 fF to `tail` in the input pair, 104 fF to the input gate and 98 fF to `pb`. The cross-coupled gates `xgp`/`xgn` carry 164 fF each and the taps `tapp`/`tapn` about 95 fF (20 fF estimated in all), which adds about 0.24 pF to the 3.1 pF below each tap. By that estimate, not simulated on its own, the tap ratio at high frequency falls about 8 % below 1/4.
- Tried: the first cut of the layout had 1.38 pF on each output and gave 31.8 MHz at typical. Narrower metal2 tracks over the rows (1.5 um) and channel lines with `tail` between `outp` and `outn` brought it to 1.03 pF and 33.2 MHz.
- Not fixed in the layout. The bypass capacitors and Ca of the bank must be re-centred for the extracted wiring, together with the re-sizing of the cells.
- The cancellation ratio on the extraction (`signoff run signoff/ota_core.toml`, row `cancellation_ratio`) is 0.764 at typical, 0.648 to 0.655 at slow_hot and 0.899 to 0.908 at fast_cold, as on the schematic, so that row fails at fast_cold for the reason given in the entry on the cancellation ratio above.
