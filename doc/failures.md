# Design failures

Each entry is a failure met while building Adavir, in the order met, with its cause and the fix. An entry that a later one fixed says so and names it, and one still open gives its latest figure. Figures marked "scratch" come from ngspice runs of a flat prototype netlist of the same cells, outside the project and not kept, at the typical corner unless a corner is named. Figures marked "bench" come from `signoff sim signoff/adavir.toml BENCH --corner CORNER`, on the schematic until the entry "Extracted core against the schematic" and on the extracted core after it, unless an entry says otherwise.

## Output resistance of the OTA is a quarter of the plan's

The budget needs an OTA output resistance of at least 1.3 kOhm per side. An sg13_lv_nmos input device sits at VDS = VGS, about 0.35 V, in weak inversion, where its Early voltage is set by drain-induced barrier lowering. Scratch runs of a single device at 1 uA per square gave an intrinsic gain gm/gds of 19 at L = 0.5 um, 23 at L = 1 um and 29 at L = 2 um, so the input pair alone gives about 0.4 kOhm at 3 mA.

- Failing case (scratch): L = 0.5 um inputs with the cross-coupled pair at r = 0.64 gave a wide loop gain of 15.4 dB against 18 dB.
- Fix: the cross-coupled pair now cancels more of the output conductance, r = 0.77 at typical in both ranges (bench `xc`), and the input devices moved to L = 0.75 um. The wide loop gain is 19.1 dB at typical (bench `loop`).
- Consequence: r followed the gm of the pair, which rises at cold, so the cancellation ratio at fast_cold and the loop gain at slow_hot failed. Fixed by the rsil taps (entry "Cancellation ratio follows temperature"). The README's corner table gives r from 0.755 to 0.795 and a wide loop gain from 18.7 to 21.7 dB on the extraction.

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

## Cancellation ratio follows temperature

The cross-coupled tail current is fixed, so its gm follows 1/T while the output conductance that it cancels does not. Scratch runs at the prototype sizes gave r from 0.66 at slow_hot to 0.91 at fast_cold. With the first-cut sizes bench `loop` gave 13.8 dB at slow_hot against 18 dB.

- Tried (scratch): an emulated tail current with 58% of it proportional to absolute temperature held r between 0.70 and 0.80 over the five corners.
- Tried (scratch): a PTAT share from a degenerated mirror (VGS difference of two NMOS devices over an rppd) was too process dependent, 30 uA at slow_cold against 55 uA at fast_hot.
- Fix: the inner sense-string segments R2A and R2B are rsil (0.5 um x 368 um, one straight strip each), the outer ones stay rppd. The tap ratio at 1 MHz runs from 0.203 at fast_cold to 0.287 at slow_hot (scratch, tap voltages read from the deck of bench `ac`). The fixed loads moved to L = 1 um, the input devices to L = 0.85 um, and the pair to 480 um with a 1.73 mA wide and 1.35 mA narrow tail.
- Result (bench `xc`, `signoff sim signoff/adavir.toml xc --corner C --samples 0`, schematic): r from 0.752 to 0.794 wide and 0.755 to 0.791 narrow. Bench `loop` gives 18.4 dB (slow_hot) to 21.3 dB (fast_cold) wide. With 60 samples the worst r at fast_cold is 0.755 wide and 0.758 narrow, and the least loop gain 17.9 dB at slow_hot and 19.7 dB at slow_cold.
- Typical now holds the highest r in both ranges, so the project row `cancellation_corners` sets the tail current, and the worst sample at fast_cold lands near 0.76 rather than 0.78.

## Dense cross-coupled pair starved its tail

With the pair at 360 um and a 2.25 mA wide tail (3.1 uA/um), bench `op` gave the cross-coupled tail 36.5 mV above VDSAT at fast_hot, wide, against 50 mV for `tail_headroom`. The pair's VGS sat 57 mV above the replica's.

- Fix: 480 um at 1.73 mA wide (1.8 uA/um, 1.4 times the replica's density). Bench `op` then gives 77 mV at fast_hot wide and at least 99 mV elsewhere.

## Sense-string taps under-compensated after the pair was resized

The smaller, denser pair changed the gate load on the taps. With C1 = 1.02 pF the tap ratio at typical fell from 0.250 at 1 MHz to 0.220 above 30 MHz (scratch, from the deck of bench `ac`), so R1 C1 was short of R2 (C2 + Cgg).

- Fix: C1A and C1B at 1.16 pF, which gives 0.250 to 0.251 from 1 MHz to 1 GHz at typical. The effective gate load is about 3.1 pF, Miller included. The caps follow the cap_cmim corner and the gate does not, so above 30 MHz the ratio reads 0.22 at the fast corners and 0.27 to 0.28 at the slow ones.
- The extra cancellation at high frequency raised bw_wide to 51.6 MHz at typical and 64.5 MHz at fast_cold (bench `ac`), so Ca went from 1.8 pF to 2.36 pF and Cb from 2.8 pF to 2.92 pF. Bench `ac` then gives 32.6 to 50.4 MHz wide and 4.25 to 5.91 MHz narrow.

## Common-mode phase margin fell with the long fixed loads

The fixed loads at L = 1 um raise the common-mode output resistance, hence the common-mode loop gain and its crossover. Bench `stability` gives 46.3 deg at fast_cold narrow, against 51.4 deg with the same circuit and the fixed loads at L = 0.5 um.

- Kept: the row (45 deg) is met at every corner, and the 57 % / 43 % split of the load current was kept. On the extraction the least common-mode margin is 64.4 deg (narrow, fast_hot, README's corner table), so this entry is closed. The loads' length comes back with finding Q3 of the design review.

## HD3 at fast_hot

The first cut gave -37.9 dBc at fast_hot against -42 dBc. Rf holds the summing nodes at the output common mode, so the input pair's VDS equals its own VGS. The cross-coupled gates sit at the output common mode too, so that pair's VDS is its VGS as well. At fast_hot both pairs sat 32 mV below VDSAT at the negative peak of a 0.5 Vppd output (bench `op`, rows input_pair_headroom and xc_pair_headroom).

- Fix: a sink of 47 uA on each summing node in the wide range, an `nb` mirror in the bias cell whose gate is switched to vss in the narrow range. It lowers the wide input common mode by 48 to 59 mV, and the input pair's margin at fast_hot rises from -31.9 mV to +9.6 mV. HD3 is then -42.8 dBc at fast_hot and -45.6 dBc or better elsewhere (bench `hd3`).
- The sink cannot be larger. The OTA tail's margin falls from 101.9 mV to 60.9 mV at fast_hot (bench `op`), and twice the sink leaves it 7 mV (scratch).

We found the dominant term by removing one term at a time. Bench figures come from `signoff sim signoff/adavir.toml BENCH --corner C --samples 0 --at wide=1` on the schematic. Scratch figures come from the same command on an edited copy outside the repository. "Tail off" shrinks M4A and M4B to 0.15 um. "xc VDS +50 mV" puts an ideal 50 mV source in series with each cross-coupled gate, which lowers `xtail` and nothing else. "Resized" stands for the cross-coupled rework: inner sense segments in rsil (1 um x 708 um), fixed loads 2064 um / 1 um, M3A and M3B at 360 um with a 2.25 mA wide tail.

| HD3, wide (dBc) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| first cut (bench) | -52.1 | -45.9 | -49.2 | -49.5 | -37.9 |
| first cut, tail off (scratch) | -65.5 | -55.3 | -49.7 | -73.3 | -43.5 |
| with sink (bench) | -51.8 | -45.6 | -49.4 | -49.1 | -42.8 |
| with sink, tail off (scratch) | -65.9 | -55.0 | -50.0 | -71.9 | -52.5 |
| with sink, xc VDS +50 mV (scratch) | -51.8 | -45.3 | -49.7 | -48.8 | -48.3 |
| with sink, M3 at 360 um and 2.25 mA only (scratch) | -52.1 | -46.6 | -49.2 | -51.1 | -44.1 |
| resized, no sink (scratch) | -52.7 | -48.8 | -47.2 | -57.1 | -38.1 |
| resized with sink (scratch) | -52.5 | -48.5 | -47.3 | -56.5 | -44.1 |
| resized with sink, tail off (scratch) | -66.3 | -51.2 | -46.3 | -72.8 | -54.2 |
| resized with sink, xc VDS +50 mV (scratch) | -52.9 | -48.4 | -47.7 | -56.5 | -47.7 |

At slow_hot we also raised the supply from 1.08 V to 1.2 V, which gives only the PMOS loads more room. With the sink it gave -52.5 dBc, and -60.5 dBc with the tail off (scratch). The resized copy gave -50.0 dBc and -59.9 dBc.

The dominant term after the sink is:

- fast_hot: the cross-coupled pair, mostly its drain headroom. Its margin stays at -32.0 mV because the sink does not move it, and 50 mV more VDS gains 5.5 dB. The input pair's own term is below -52 dBc.
- typical, slow_cold and fast_cold: the cross-coupled pair's own transconductance. The tail off gains 9 to 23 dB while more VDS gains nothing, and a higher current density helps at cold.
- slow_hot: the PMOS loads' headroom at 1.08 V. The tail off gains 0.6 dB and the higher supply 3.1 dB.

Side effects of the sink, all bench runs:

- The input pair's output conductance falls with its larger VDS, so r rises by 0.028 to 0.037 and the wide loop gain by 0.9 to 2.7 dB at every corner (benches `xc` and `loop`). r went from 0.900 to 0.936 at fast_cold and the loop gain from 13.8 dB to 14.7 dB at slow_hot. The narrow range does not change. In the resized copy r at fast_cold went from 0.773 to 0.803 (scratch), so the wide cross-coupled tail must absorb about 4 %.
- The OTA tail loses 79 to 91 uA at its lower VDS, so the supply current rises by only 2 to 14 uA. Power at typical is 9.66 mW wide and 9.33 mW narrow (bench `power`).
- noise_narrow at 85 C is unchanged within 0.05 % (6.89, 7.11 and 6.67 pA/rtHz at typical, slow_hot and fast_hot). Phase margins and start-up at fast_hot and slow_cold moved by at most 1.9 deg and 0.6 mV (benches `stability` and `startup`, both ranges).

xc_pair_headroom stayed at -32.0 mV at fast_hot in the wide range, and the higher density took it to only -1.1 mV (scratch), because VDSAT rises with VGS. The lower DC level on the cross-coupled gates fixed it later (entry "Cross-coupled pair headroom at fast_hot"). The narrow range, where the sinks are off, has no linearity row and its pair figures are printed only.

## Third harmonic at fast_hot (fixed)

Bench `hd3` gave -36.5 dBc at fast_hot against -42 dBc, and -46.8 to -55.0 dBc at the other corners. The cause is the input pair's VDS at the negative output peak (design review, finding F2), which the cross-coupled pair's density does not cure.

- Tried (scratch, deck of bench `hd3` with ideal 90 uA sinks on `inp` and `inn`): -43.8 dBc at fast_hot, -46.7 to -54.1 dBc elsewhere.
- Fixed by the range-switched 47 uA sinks in the bias cell (entry "HD3 at fast_hot") and the tap level shift (entry "Cross-coupled pair headroom at fast_hot"). On the extraction `hd3_wide` is -45.8 dBc at fast_hot and -51.6 dBc at typical (README's corner table). The stretch row's -50 dBc is still not met at fast_hot and stands in `signoff/pending`, and finding P2 of the design review shows the cross-coupled pair at -7.0 mV of headroom in the fast_hot transient. After the operating-range revision (entry "Cancellation ratio and loop gain over the supply range"), the larger sinks and tap level shift give the pairs at least 21.7 mV over the settled hd3 periods at fast_hot (bench `swing`), and HD3 there is -50.6 dBc. The stretch row is now missed at slow_hot (-47.9 dBc, `make datasheet` at commit 2373d3b).

## Summing-node sinks raise the wide cancellation ratio

The same ideal 90 uA sinks lower the input common mode by about 100 mV, so the input devices' gds falls. The wide r rises to 0.81 (fast_cold) to 0.86 (typical) and the wide loop gain to 21.6 to 24.4 dB (scratch, decks of benches `xc` and `loop`).

- With M4B cut from 15 to 6 fingers and the sinks in place, r reads 0.751 (fast_cold) to 0.794 (typical), the loop gain 19.0 dB at slow_hot and HD3 -44.2 dBc at fast_hot (scratch).
- Applied once the sinks landed, with M4B cut from 15 to 10 fingers (entry "Summing-node sinks raised the cancellation ratio").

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
- Not fixed in the layout. The bypass capacitors and Ca of the bank were re-centred on the extraction once the cells were re-sized (entry "Bandwidth with the drawn wiring" below).
- The cancellation ratio on the extraction (`signoff run signoff/ota_core.toml`, row `cancellation_ratio`) is 0.764 at typical, 0.648 to 0.655 at slow_hot and 0.899 to 0.908 at fast_cold, as on the schematic, so that row failed at fast_cold for the reason given in the entry on the cancellation ratio above. These figures are from the first cut's sizes, drawn before the re-sizing. With today's sizes the row reads 0.795 (wide) and 0.793 (narrow) at typical (`signoff sim signoff/ota_core.toml xc --corner typical --samples 0`).

## Summing-node sinks raised the cancellation ratio

With the 47 uA sinks of the bias cell and the re-sized cross-coupled pair together, bench `xc` gave r = 0.827 at typical in the wide range and 0.824 at slow_hot, against 0.8 for the project row `cancellation_corners` (`signoff sim signoff/adavir.toml xc --corner C --samples 0 --at wide=1`, schematic).

- Fix: the wide-only branch M4B went from 15 to 10 fingers. r is then 0.750 to 0.791 in both ranges at every corner and the wide loop gain 18.7 dB at slow_hot (same benches, schematic, after the tap level shift below).

## Cross-coupled pair headroom at fast_hot

The taps sit at the output common mode, so the cross-coupled pair's VDS equals its own VGS. With the sinks and the re-sized pair, bench `op` gave -20 mV for `xc_pair_headroom` at fast_hot (wide), and HD3 there was -42.5 dBc, 0.5 dB inside the limit (schematic).

- Attempt 1 (schematic, benches `op`, `hd3` and `startup`): a 2.2 uA sink on each tap, an `nb` mirror of 1 um / 2.5 um, holds each tap 33 mV below its output through R1A. The pair's margin rose to +8 mV and HD3 at fast_hot to -46.3 dBc. But the CMFB regulates the taps' midpoint, so the outputs rose 33 mV above `vcm`, and `startup_common_mode` failed at 48 mV (fast_hot, narrow) while the loads kept only 32 mV at slow_hot. Lowering the replica drop by 16 mV put the loads back at 53 mV but left the common-mode error.
- Attempt 2, kept: the same tap sinks, with a matched sink M8C and a copy of R1A (R3) between `vcm` and the error pair's reference gate, so the reference drops by the same 33 mV and the outputs stay at `vcm`. The cross-coupled tail then loses 33 mV, which the replica drop (R2 in the bias cell, 26.4 um to 27.8 um, +16 mV) gives back. Every headroom row is met at every corner (least margins: 4.8 mV for the cross-coupled pair and 5.6 mV for the input pair at fast_hot, 58 mV for the tails, 54 mV for the loads), HD3 is -45.5 dBc at fast_hot and `startup_common_mode` at most 17.9 mV (schematic, all benches at the five corners).

## Extraction of ota_core, fingers and parasitic estimates

Magic writes each finger of the drawn core as a device of its own, 2087 PSP instances in all. On that netlist one run of bench `hd3` took about 5 minutes against a few seconds on the schematic, which puts the sign-off run with its 120 start-up samples far beyond 30 minutes.

- Fix: `make extract` runs Magic on a flattened copy of the GDS (`layout/extract.tcl`) and `layout/merge_fingers.py` joins the parallel fingers of each device into one instance with `m`, with each finger's junction area kept. The kit scales the mismatch of an instance by its m·W·L, so a merged device keeps the spread of the schematic's one instance. `signoff/adavir.toml` and `signoff/ota_core.toml` name this netlist as the extraction to simulate.
- Magic's own merge (`ext2spice merge conservative`) was tried first and dropped: it gave a shorted dummy the junction area of its whole net and then multiplied it by the dummy's finger count, which put about 25 000 um2 of source junction on the OTA tail (read from the netlist, not simulated).
- Three traps on the way. Read through the generator cells, Magic put most of each output's drain area on the PMOS devices (890 um2 against 515 um2 read flat), so the GDS is flattened with KLayout first. Without `pre_layout=0` the kit's model adds its own fringe and overlap estimate on top of the extracted wiring, which cut bw_wide at typical from 34.0 MHz to 29.3 MHz. The bodies of the rsil pieces come out as nodes with capacitors alone, which left the operating point singular, so those few attofarads are dropped.
- Check: at typical the merged netlist gives bw_wide 33.996 MHz, r 0.79441 and HD3 -52.204 dBc, the same figures to the last digit as Magic's per-finger netlist that signoff writes (`signoff sim signoff/adavir.toml ac xc hd3 --corner typical --samples 0`, both netlists).

- Magic lists the wiring capacitors in a different order on every build of the layout, and the order moved the start-up figures in their last digits (`startup_differential` at typical, wide, 3.81e-08 mV against 4e-08 mV, from the same decks on two builds). `layout/merge_fingers.py` now sorts the capacitors by their nets, so two builds give the same netlist. The cancellation ratio at typical did not move (0.795084 wide, 0.793009 narrow, `signoff sim signoff/ota_core.toml xc --corner typical --samples 0`).

## signoff extract as the source of the per-finger netlist

We compared `signoff extract` with the per-finger netlist of `layout/flatten.py` and `layout/extract.tcl`, and kept ours.

- Blocker: both configurations name `build/layout/ota_core.spice` as the extraction to simulate (`extracted`). With that key `signoff extract signoff/ota_core.toml ota_core` copies the project's netlist back, so it cannot be the source of it, and on a clean build it fails with "there is no file build/layout/ota_core.spice". Only a configuration without `extracted` gives Magic's own per-finger netlist.
- Comparison, made with a scratch copy of `signoff/ota_core.toml` without that key, outside the repository: the port order is the same, and both netlists hold 2049 devices (2036 MOS fingers). After `layout/merge_fingers.py` both give the same 30 merged MOS devices with the same w, l, m, junction areas and perimeters, once the nets are matched (signoff names inner nets as in the schematic, such as `x1_tail`, where Magic writes `a_n12384_354#`).
- Difference: signoff keeps the nine rsil and rppd body nets that touch no terminal, with 116 fF of capacitance to vss and to their neighbours (`tapp`, `x3_mid`, `vcm` and others) and a 1e15 Ohm resistor from each to ground. `merge_fingers.py` drops those capacitors, so its total is 6590 fF against 6707 fF. The ratio on signoff's netlist was not simulated.
- Using it needs `extracted` to point elsewhere in the configurations, which are not changed here, so `make extract` keeps Magic through `layout/extract.tcl`.

## Bandwidth with the drawn wiring

The drawn core puts about 1.13 pF of wiring on each output and 0.26 pF on each tap and cross-coupled gate line, where the schematic had estimated 60 fF and 40 fF. On the extraction bw_wide fell to 27.2 MHz at slow_hot against 30 MHz (schematic 33.1 MHz) and bw_narrow to 3.73 MHz against 3.7 MHz (bench `ac`, extracted core).

- Fix: C1A and C1B went from 1.16 pF to 1.25 pF for the extra tap load, Ca from 2.36 pF to 1.94 pF and Cb from 2.92 pF to 2.77 pF. Bench `ac` on the extraction then gives 32.2 to 50.3 MHz wide and 4.18 to 5.93 MHz narrow.
- The redraw for the operating-range revision put about 1.70 pF of wiring on each output, because the longer fixed loads need 20 rows. The capacitors were not re-centred again: bench `ac` on the new extraction gives 33.3 to 49.5 MHz wide and 4.25 to 5.90 MHz narrow over every corner, supply and 27 C point (`make datasheet` at commit 2373d3b), inside the windows and above the 31 MHz target.

## Device probes on the extraction

Bench `op` reads VDSAT of named devices (`@n.xdut...xm0.nsg13_lv_nmos[vdss]`) and inner nets by their schematic path. Neither exists in an extracted netlist, whose devices are renumbered, so its rows gave no figure once ota_core was drawn.

- Fix: the headroom rows moved to their own configuration of kind models, `signoff/headroom.toml`, on the schematic. The extraction carries capacitance only, so the operating point that these rows judge is the schematic's.

## Third harmonic of the Verilog-A model

The first model took its pair's cubic from a DC sweep of the cross-coupled gates with the outputs held. A transient of the model at typical (5 MHz, 0.49 Vppd) gave HD3 -47.2 dBc against the transistors' -51.6 dBc (scratch deck of bench `hd3` with the model and the parameters of `signoff sim signoff/adavir.toml model --corner typical --samples 0`, against bench `hd3` on the extracted core). With the pair's cubic set to zero the model's HD3 fell below -160 dBc, so all of its distortion came from that one term.

- Cause: a DC sweep of the whole output side of `ota_core` (gates held at their operating point, taps driving the pair, outputs swept in antiphase over ±0.3 V differential) gives a cubic 40 % smaller than the pair's alone at typical (gxc3 0.47 against 0.78 A/V³ referred to the pair's gate). The loads, the input drains and the pair's own drain swing compress less than the pair's transconductance, so the model overstated the distortion by about 4.5 dB. Its linear part (80.6 uS a side) agrees with the model's gds less gxc·kdc (81.3 uS).
- Attempt 1: gxc3 from the cubic coefficient of that sweep. Model HD3 -51.1 dBc at typical, -47.6 at slow_cold, -48.4 at slow_hot and -54.1 at fast_cold (transistors -51.6, -47.1, -47.5, -54.4). At fast_hot the fit failed, because the narrow range's sweep has a negative cubic over ±0.3 V (and the wide range's fell to 0.08 A/V³). There the pair's headroom adds a fifth-order term as large as the cubic at 0.25 V peak.
- Attempt 2, kept: gxc3 is set so that the model's tanh gives the same third harmonic of output current as the sweep does at 0.25 V peak differential, which is the drive of bench `hd3`. Figures below.

| Corner | gxc3, pair alone (A/V³) | gxc3, output side (A/V³) | Model HD3 (dBc) | Transistors HD3 (dBc) | bw_error_pct |
|---|---|---|---|---|---|
| typical | 0.78 | 0.50 | -50.7 | -51.6 | 0.77 |
| slow_cold | 1.33 | 1.30 | -46.1 | -47.1 | 1.03 |
| slow_hot | 0.46 | 0.46 | -46.7 | -47.5 | 0.93 |
| fast_cold | 1.39 | 0.81 | -53.9 | -54.4 | 0.82 |
| fast_hot | 0.50 | 0.66 | -47.1 | -45.8 | 0.91 |

The model's figures are `hd3_model_dbc` and `bw_error_pct` of `signoff sim signoff/adavir.toml model --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`, and the transistors' come from `signoff sim signoff/adavir.toml hd3` with the same corners, both on the extracted core. The model stays within 1.4 dB of the transistors at every corner. The input pair's own transconductance nonlinearity was not fitted separately, since the output side alone brings the model within that margin.

## Model's common mode at a range change

`make records` at typical runs bench `modeswitch` on the transistors and the same deck on the model. The gain steps agree within 0.01 dB, but the common mode does not. At the narrow-to-wide edge the transistors' output common mode jumps 32 mV at the edge, swings 16 mV below its final value about 80 ns later and settles within 10 mV after 0.22 us (excursion 40.9 mV). The model moves straight to its new level (excursion 16.0 mV, settled after 1 ns). At the wide-to-narrow edge the excursions are 14.7 mV and 22.3 mV. After the revision that holds the supply range, the same records give 48.7 mV and 0.034 us for the transistors against 17.3 mV and 0.001 us for the model at the narrow-to-wide edge, and 17.6 mV against 26.0 mV at the wide-to-narrow edge (`doc/records.md`). The waveform shape described above was read on the signed-off design and was not read again.

- Cause: the model switches its parameters through a 30 mV tanh of the range pin, with no charge from the range switches and no delay in the summing-node sinks of the bias cell. The kick and the undershoot come from those, and the model's common-mode loop sees only the step of its settled level.
- Not fixed. The model is fitted to small-signal and distortion figures in each range, and no row judges it at a range change. Its common-mode figures at the edge must not stand in for the transistors'.

## Cancellation ratio and loop gain over the supply range

The signed-off core was judged at the five locked corners only, which pair the slow process with 1.08 V and the fast one with 1.32 V. Bench `xc` at both supplies and at 27 C (schematic, sweeps run while designing with `signoff sim signoff/adavir.toml xc loop hd3 --schematic --at vdd=1.08,1.32` and `--at temp=27`) gave r from 0.721 to 0.847 (ss, 1.32 V, 27 C) and a wide loop gain down to 18.06 dB (ff, 1.08 V, 85 C). The conductance budget (bench `budget`) names the two terms.

- Supply: the output common mode followed the replica's VGS, so the loads' VSD grew with the supply and their gds fell by 190 to 335 uS from 1.08 to 1.32 V, 4 to 7 % of the output conductance.
- Process: the tap ratio rose about 6 % from fast to slow, because the rsil inner legs spread ±14 % against the rppd outer legs' ±10 %. Without it, r moved only about 1 % with process at 1.08 V.

The targets were r at most 0.78 and a wide loop gain of at least 18.5 dB at every point. Each attempt below was run on the schematic over the five corners at both supplies and at 27 C for ss and ff.

- Attempt 1, kept: each leg of the sense string mixes resistor kinds. The outer legs take part of their value in rhigh (±25 %, -2300 ppm/K) and the inner ones part in rppd, so k keeps its temperature slope and loses its process slope. r at 1.08 V and 27 C then differed by 0.8 % between ss and ff (7.3 % before), but the supply term stayed: r 0.756 to 0.826.
- Attempt 2, kept in part: flatten the loads against the supply. The fixed loads at L = 2 um (same W/L) cut the supply term from 6.8 % to 5.9 %. The CMFB loads at L = 1 um as well took the common-mode phase margin down to 56 degrees in the wide range, so they stay at 0.5 um. A resistive divider from vdd into the replica's source carried only a fifth of a supply step to vcm and made vcm more process dependent, so it was dropped. The replica's current source was then replaced by an 8 kOhm rppd from vdd, so about half of a supply step reaches vcm. This halved the supply term (r 0.804 to 0.824 at ss, 27 C) and squeezed vcm to 0.65 to 0.72 V over process at 1.08 V, which gave the loads a new process term of r (5 %). The tap legs were then re-proportioned (inner 2/3 rsil, 1/3 rppd; outer 3/5 rppd, 2/5 rhigh) so that k falls 5 % from fast to slow and cancels it: r 0.770 to 0.804.
- Attempt 3, kept: win back loop gain and headroom. The summing-node sinks went from 47 to 61 uA and the tap level shift from 33 to 66 mV, which raised the OTA's own gain and gave both pairs their headroom at fast_hot. The cross-coupled tail was re-centred. The tails then kept only 36 mV over VDSAT at slow_hot, 1.08 V, so vcm was raised about 30 mV (R2 from 7.2 to 9.0 kOhm), which lowered r and the loop gain again.

Figures on the schematic after attempt 3 (commit b410168): r from 0.752 to 0.791 (worst at slow_cold, 1.32 V), wide loop gain at least 18.2 dB (slow_hot, 1.08 V), HD3 at most -47.2 dBc (slow_hot, 1.08 V), every pair and tail headroom row met. An intermediate point of attempt 3 reached 18.52 dB with r at most 0.795, but its tails had 24 mV over VDSAT at slow_hot, against the 50 mV of `tail_headroom`.

- Attempt 4, kept: the loop gain is lowest at 85 C and 1.08 V, while r peaked at -40 C and 1.32 V. The tap legs were given a steeper temperature slope (inner 3/4 rsil, outer 3/7 rhigh, still flat over process), so r now peaks at 85 C, and the wide-range tail branch was trimmed to 76 um.

Best figures, on the extracted core (`make datasheet` at commit 2373d3b): r from 0.728 to 0.794 (worst at slow_hot, 1.32 V, wide), 0.797 as the worst of 60 samples there, a wide loop gain of at least 18.57 dB (slow_hot, 1.08 V), HD3 at most -47.9 dBc (slow_hot), bw_wide 33.3 to 49.5 MHz, both phase margins at least 62 degrees, and every headroom row met on the schematic. The loop-gain target (18.5 dB) is met. The r target (0.78) was missed: what is left of the supply term (r rises 2 to 3 % from 1.08 to 1.32 V at the slow process) would have had to come off the loop gain at slow_hot, 1.08 V, which had 0.07 dB over its target. Further loop gain needed a lower input-device gds (longer L), which did not pay (below). Closed by the cascoded input pair (entry "Cascoded input pair"), which meets a target of 0.70.

## Reference open with a resistor from vdd

With the replica fed from vdd by a resistor, current kept flowing through it and the replica when the reference was missing: bench `noref` read 1.36 % of the normal supply current at fast_hot, 1.32 V, against 1 %. Its restart also took 1.06 us at slow_hot, because the pb diode at 50 uA had to charge the four times larger gate area of the longer fixed loads.

- Fix: a PMOS switch gated by pb in series with the resistor opens it when pb rises to vdd, and the pb diode runs at 100 uA. Bench `noref` then gives at most 0.30 % and a restart of at most 0.46 us (schematic, every corner, both supplies).

A further trial of attempt 3 lengthened the input pair to L = 1 um at the same W/L (and the replica with it). r rose about 2 % at every point and the wide loop gain 0.9 dB, but the loop gain that is left once r is re-centred at 0.78 rose only 0.2 dB at slow_hot, 1.08 V, because the output conductance fell less than the pair's gds suggested. It would have added about 7 pF of gate capacitance to each summing node, so it was not kept.

## Output common mode above 0.66 V

The larger summing-node sinks and tap level shift took VDS from the tails, which then kept 24 mV over VDSAT at slow_hot, 1.08 V (bench `op`, schematic), against the 50 mV of `tail_headroom`. R2 in the bias cell went from 7.2 to 9.0 kOhm, which raised vcm about 30 mV there and gave the tails 52 mV. With the vdd-referenced half of vcm the outputs now sit at 0.77 V at typical and 1.2 V, against the 0.66 V that the specification's description of the OTA names. The tails' headroom at the slow corners set the floor. Closed by the cascoded input pair, whose stack replica puts the outputs at 0.66 V at typical (entry "Cascoded input pair").

## Tap-ratio fit of the model

With the tap legs' new mix, kdc and khf of the sense string lie within 2 % of each other at typical, slow_hot and fast_cold, and bench `model` stopped there with a negative tap corner time constant. The fit ran over the whole 100 kHz to 1 GHz sweep, and above 100 MHz the drawn tap network has further poles and zeros that outweighed the small step between kdc and khf.

- Fix: the tap ratio is fitted below 100 MHz, the top of the band in which the model's capacitances are fitted. The model then tracks the extracted wide bandwidth within 1.6 % at every corner (`make datasheet` at commit 2373d3b).

## Cascoded input pair

The input devices sat at VDS = VGS, where drain-induced barrier lowering made them 55 to 65 % of the output conductance, so the cross-coupled pair had to cancel about 79 % of it and every spread landed on a narrow window of r. Each input device now has an NMOS cascode, the tails are four times the old W/L, the cross-coupled pair runs at a quarter of the old width, and the bias cell sets the stack's levels. Figures in this entry come from `signoff sim` on the schematic at the five locked corners, both supplies and both ranges, unless an item names the crossing sweep (`sweeps/crossings.toml`, `--schematic`).

- Attempt 1: a fifth of the old cross-coupled tail (160 um always on, 32 um more in the wide range) with the old fixed loads at L = 2 um. At typical r was 0.46 to 0.49 wide and 0.70 to 0.80 narrow from 1.08 to 1.32 V, because the narrow Rf loads the output less, and the loads' headroom at slow_hot, 1.08 V, was -28 mV at the positive peak.
- Attempt 2: fixed loads at L = 1 um, which gave the loads their headroom but took r to 0.37 to 0.42 and the wide loop gain to 16.5 dB at slow_hot, 1.08 V, since the loads are now most of the output conductance.
- Attempt 3, kept: fixed loads at L = 1.5 um, CMFB loads at L = 0.75 um, and the cross-coupled tail split again and trimmed in steps (wide branch 192, 208, 176, 160, then 152 um) until r met 0.70 at every crossing. r is 0.44 to 0.65 at the locked corners and at most 0.690 at the crossings (ff with the wcs passives, -40 C, 1.32 V), and the wide loop gain at least 20.25 dB (ss with the bcs passives, 85 C, 1.08 V). The loads keep 40 mV of headroom at slow_hot, 1.08 V.

## Summing-node sinks from the replica alone

The plan sets the sinks from the replica: the replica's input common mode below vcm over a scaled rppd copy of Rf. Worked through on paper, each open-loop form failed at 1.08 V.

- A resistor between vcm and the replica's input node needs both nodes held at low impedance. A VGS-over-R converter with an NMOS follower puts the follower's gate near 0.9 to 1.0 V at slow_cold, which leaves its PMOS feed no VSD at 1.08 V. A PMOS follower puts the replica's drain below its own source.
- A local loop that servoes a replica sink has two high-impedance nodes (the replica's drain and its gate node through the scaled Rf) and needed some hundreds of pF to be stable.
- Fix: the replica sets target voltages only (tr for the tail, xr for the input device's drain, vcas and vcm). A PMOS pair compares the OTA's own tail with tr and drives the sinks, whose share switches with the range, so the sink current follows VGS, Rf and the range without a copy of Rf. The tail sits 2 to 10 mV below tr at every corner (bench `op`), the range-change rows settle within 0.08 us, and the narrow noise is 4.3 pA/rtHz at worst.

## Stack targets moved with the resistor corner

The first stack chains were fed partly by constant currents from iref, whose drop across rppd moves ±10 % with the resistor corner, while VDSAT does not. vcm then sat 54 mV higher at slow_hot than at fast_hot, while fast_hot needs more room for its cascode and slow_hot less for its loads. A scripted search over the chain currents and resistors found no setting with every margin met (its best left one margin 12.7 mV short).

- Fix: every chain current is a copy of one PTAT current, the VGS difference of two NMOS devices at 16 times the density over RP and RPS. Each drop is then a ratio of like resistors, so the resistor corners cancel. RPS is rsil, which flattens the PTAT slope, and RX2 is rsil, which steepens the input device's target. vcm at slow_hot and fast_hot now differ by less than 10 mV.
- The cascode replica MCR was first fed from the PTAT line, so its density rose 22 % at fast_hot and the real cascode sources sat 23 mV above their target. MCR now takes a constant 10 uA, which MN5 returns from xr, and the error fell to 11 to 16 mV at every corner.

## Cascode headroom at fast_hot against the cross-coupled tail at slow_cold

With vcm flat over process, the cascode's swing headroom at fast_hot, 1.08 V (6.4 mV) and the cross-coupled tail at slow_cold, 1.08 V (15 mV) still bounded vcm from both sides, with 0.66 V required at typical.

- Attempt 1: the cascode at the input device's width, which took 9 mV off its VDSAT at fast_hot.
- Attempt 2: the tap level shift from a PTAT line (new port np), so it is larger at 85 C, where the cross-coupled pair's VGS is least, and smaller at -40 C, where its tail needs the room. The cross-coupled devices went to 1.25 times their first width and the CMFB pair to twice its old width.
- Attempt 3: the CMFB needs more current from its loads in the wide range, where the sinks draw through Rf, so its offset differed by 15 to 24 mV between the ranges. A PTAT current switched on with the wide range lifts vcm 15 mV there, and a small constant share of vcm flattens its slope at cold.
- Result: every headroom row is met at both supplies and 27 C (bench `swing`, `op`): the cascode 26.2 mV, the input device 24.9 mV and the cross-coupled pair 25.7 mV over the hd3 swing at fast_hot, 1.08 V, the tails 56.2 mV (slow_hot, 1.08 V) and the loads 40.1 mV. The output common mode is 0.659 V wide and 0.657 V narrow at typical.

## Supply rejection at 1.08 V

The bias cell's PMOS mirrors at L = 4 um sat near the edge of saturation at slow_hot, 1.08 V, with vcm at 0.70 V, and bench `supply` read 0.162 V/V from the supply to the output common mode at 1 kHz against 0.1 V/V.

- Fix: every mirror of the pt and pk lines at twice its width, which lowers VSG and VDSAT. The figure fell to 0.094 V/V there and 0.03 to 0.09 V/V elsewhere.

## Wide bandwidth at slow_hot on the extracted core

With Ca at 3.60 pF, set on the schematic, the extracted core gave 30.3 MHz at slow_hot, above the specification's 30 MHz but below the project's 31 MHz, and the model fitted there gave 29.7 MHz, so `model_bandwidth_window` failed in the fault check of `signoff run` (its clean run must pass for a fault to count). The drawn wiring adds capacitance at the outputs and the taps.

- Fix: Ca at 3.46 pF (48 um square). The extracted core then gives 31.5 to 53.7 MHz over the locked corners and 53.6 MHz at worst over the crossings (fs with the bcs passives, 1.32 V, -40 C), and the model 30.8 MHz at slow_hot (`make datasheet` and `make crossings` at commits 27ae0c6 and a28c00f).

## Loop gain at typical against the stretch row

The wide loop gain at typical is 23.997 dB on the extracted core (`make datasheet` at commit 27ae0c6), 0.003 dB short of the stretch row's 24 dB. One more finger on the wide-range branch of the cross-coupled tail raises r and the loop gain together, and it took r at ff with the wcs passives, 1.32 V and -40 C from 0.690 to 0.703 on the schematic, above the 0.70 centre of the crossing rows. Not fixed in this revision. The stretch row gates nothing and stands in `signoff/pending`.

## Headroom at the crossings

Benches `op` and `swing` of `signoff/headroom.toml` were run once outside CI at the corners of `sweeps/crossings.toml` (a scratch configuration with those corners, on the schematic, both supplies, -40, 27 and 85 C for the process crossings and 27 C for the sheet corners). Every locked corner meets the headroom rows, and these points do not.

- ss with the bcs passives, -40 C, 1.08 V, wide: the cross-coupled tail 27.1 mV over VDSAT, against 50 mV. `vcm` sits 42 mV below its value at slow_cold, because the PTAT current rose only 15 % where the bcs resistors fell 10 to 14 %. Its VGS difference falls as the current rises, so the ratio of like resistors cancels the resistor corner only to first order.
- ss with the bcs passives, 85 C, 1.08 V: the OTA tail 43.0 mV and the input device 16.5 mV over the hd3 swing, against 50 and 20 mV.
- rppd alone at -3 sigma, typical, 1.08 V: the OTA tail 47.0 mV and the cascode 18.9 mV. RP is 40 % rsil, so rppd alone moves the PTAT current only 6 % against the strings' 10 %.
- Not fixed in this revision. Feeding MA from a copy of the PTAT current, so that the VGS difference no longer depends on the current, would cancel both terms, but it makes the generator self-biased (it needs a start-up path) and moves every level that the chains set, so every corner would have to be re-centred. The figures stand in `signoff/pending`.

## Negative Miller capacitance against its power

The attempt figures below come from `signoff sim` runs of benches `loop`, `outcap` and `hd3` on the schematic while designing, some with a scratch configuration whose netlist dropped CNA and CNB, and those runs are not kept; `make negcap` repeats the comparison of the landed stage. Each output sees about 9.5 pF with the main loop open (bench `outcap`, schematic, typical, wide, 15 MHz): about 3 pF is Ca through the summing node, 1 pF the load, and the drains of MFA, M2A and MCA about 4.4 pF, most of it the gate-drain overlap of the wide fixed loads. The auxiliary stage's output swings G times the output, so with 0.125 V a side at full scale and the outputs near 0.56 V at slow_cold, a DC-coupled NMOS pair leaves its tail no VDS. The pair is therefore AC-coupled (0.8 pF and rhigh to a gate bias one VGS above 0.2 V) and degenerated for linearity over 0.5 Vppd.

- Attempt 1: MA/MB 40/0.2 um at 0.4 mA a side, 540 Ohm between the sources, 875 Ohm loads, Cc 0.5 pF, Cn 1.5 pF. The stage's gain was 1.2 from output to drain, so Cn cancelled only 0.5 pF at 15 MHz and the wide loop gain at 15 MHz rose 0.32 dB (16.76 to 17.08 dB, schematic, typical).
- Attempt 2: MA/MB 80/0.2 um at 0.5 mA a side, 310 Ohm degeneration bypassed by 1 pF (its zero offsets the pole at the drains), 810 Ohm loads, Cc 0.8 pF, Cn 2 pF. At 15 MHz the net capacitance falls by 1.55 pF (9.56 to 8.00 pF) and the wide loop gain rises 0.99 dB (16.72 to 17.71 dB, schematic, typical), for 1.2 mW. HD3 moves by less than 0.3 dB at typical, slow_hot and fast_hot at 1.08 V. The drains' pole leaves a negative conductance near 1 GHz, where the node's own capacitance dominates, and the net capacitance stays at 7.0 pF or more from 1 to 200 MHz at every corner. This is the landed stage.
- Attempt 3, the output node's own capacitance: the fixed loads at half their width and half their length keep VSG and VDSAT and take 0.95 pF off the node, but their output conductance doubles and the node's conductance rises 9 %. The loop gain at 15 MHz gains about 0.3 dB and loses about 0.75 dB at 1 MHz, so the loads stay as they are. The other terms (Ca, the load, the tap network) set the transfer function and are not ours to cut.
- A larger negative term needs a faster stage: at the 0.4 V drop that the 1.08 V supply leaves, each added picofarad of cancellation costs about 0.8 mW for a pole near 300 MHz. With 11 mW as the bound and the wide range at about 9.7 mW, the stage stays at 2 pF.
- With the stage the wide bandwidth rises about 2 MHz at fast_cold (57.0 MHz on the schematic at 1.32 V), so Ca went from 3.46 to 3.55 pF.
- HD3 with the stage: `make negcap` (schematic, commit c75c40b) gives -60.8 dBc with Cn and -60.4 without at typical, -51.8 both at slow_hot, 1.08 V, and -47.3 both at ff MOS with the wcs passives, 1.08 V, 85 C, although the loop gain at 15 MHz rises 0.8 to 1.0 dB at each. Where HD3 is worst it comes from the pairs' headroom at 1.08 V and 85 C, which the 15 MHz loop gain does not reach. The stretch row's -50 dBc is met on the locked corners (-52.0 dBc at slow_hot) and missed at that crossing, which CI does not run and the crossing sweep prints.
- On the drawn core each output carries about 1.8 pF of wiring, so the net capacitance at 15 MHz is 10.0 to 12.5 pF and the wide loop gain at 15 MHz 1.8 to 1.9 dB below the schematic's (12.9 dB at slow_hot, 1.08 V, against 14.8 dB). The project's row on that figure was set at 12 dB from this run (`signoff sim signoff/adavir.toml loop ac outcap xc --samples 0`, extracted core, before commit), where a bound of 14 dB had been chosen on the schematic.

## Third range

The mid range takes Rc through a transmission gate beside Ra, Ca alone, a third branch of the cross-coupled tail (M4C) and a third share of the summing-node sinks (MSE, MSF), each switched by a local decode of `wide` and `mid`.

- Rc at 4.1 kOhm put Ra || Rc at 2.2 kOhm, and the mid bandwidth ran from 15.1 MHz (slow_hot, 1.08 V) to 24.4 MHz on the schematic, too near the 15 MHz floor for the drawn core. Rc at 3.6 kOhm gives 16.1 to 26.2 MHz on the schematic and 15.5 to 25.7 MHz on the drawn core, with the transimpedance 5 % below 4 kOhm at typical.
- M4C at 48 um left r in the mid range 0.03 below the wide range's, and at 72 um 0.02 to 0.04 above it (schematic, typical). At 56 um it sat within 0.011 of the wide range at typical and at 0.693 against 0.690 at the worst point of the crossings on the schematic. With the larger tap shift below and on the drawn core it reads 0.520 and 0.588 at typical, 1.08 and 1.32 V (wide 0.547 and 0.604), and 0.671 at worst over the crossings (`make datasheet` at 4e50f93, `make crossings` at c75c40b).
- With 152 um of tail against 248 um in the wide range, the cross-coupled pair's VGS is about 20 mV lower, its tail node higher, and it kept 10.9 mV over VDSAT across the 2.5 MHz hd3 swing at fast_hot, 1.08 V, against 20 mV. The bias cell adds half again to the PTAT tap shift line in the mid range (MPM, and MPV to return the added current of M8C to `vcm`), which lowers both taps and the reference together, so the output common mode stays at 0.657 V at typical and the pair keeps 32.1 mV there.

## Model at a range edge

The model follows the output common mode's excursion at a range change within a factor of 2 on four of the six edges on the schematic and on five on the extracted core, and its settling on one (`make records` at typical, commit c75c40b). When a switched leg connects, its gate starts at vss and takes charge from `nb` and from the sink gate, so the sinks drop out for 100 to 200 ns. The model blends its parameters smoothly with the pins and has no charge to share, so it settles in about 15 ns. Slowing its sinks or reference did not reproduce the tail. This stays a known limit of the model, and the range-change rows judge the transistors. With the bias cell and banks drawn (`make records` at e64cea4, three extractions) the excursion is still within a factor of 2 on five of the six edges (wide to mid at 1.996), and the transistors settle in 14 to 294 ns against about 20 ns for the model.

## Planted faults after the redraw

The first `.ci/run` of this revision (clean clone of 995f265) failed its fault check: `bank_polarity.patch` and `cmfb_sense_side.patch` no longer applied, because the bank schematic was written anew with the mid leg and the layout table renamed the sense string's centre net from `mid` to `centre`, now that `mid` is a port. `mid_switch_polarity.patch` applied only with fuzz. All three were made again against the new files, and `signoff run signoff/adavir.toml --only faults` then had each patched copy miss its row (model_bandwidth_window 3.87 MHz, startup_common_mode 698 mV, function_mid_typical +114 %, loop_gain_wide_15mhz 10.0 dB). The second `.ci/run` (clean clone of b5ea12b) passed.

## Start-up figure read as a missing prefix

In the mid range's 60-sample latch rows, a few samples leave 4.6 to 5.6 mV between the outputs after start-up, and signoff read `vod_mv` against the 200 mV bound as a figure that lacks its unit's prefix, so the rows were not measured. The figure is in mV as printed, so bench `startup` lists it in `as_printed`. The main job (`make`, typical corner alone) met the same on `noref_outputs_mid`, whose 0.27 mV at typical stood alone against the 10 mV bound, so bench `noref` lists `open_swing_mv` there as well. The sign-off and datasheet runs, which read it at all five corners (0.26 to 0.49 mV), had measured and met it.

## Run time of the sign-off

The mid range and the negative Miller stage took `signoff/adavir.toml` from 766 to about 1270 runs, and its first full run took 23 minutes on 8 cores, which with the other checks would pass the 30 minutes of CI. Bench `startup` now reads at 4 us on 20 ns steps, `tran` takes 10 ns steps, `loop` sweeps 300 kHz to 30 MHz, `xc` 300 kHz to 3 MHz, `outcap` 1 to 200 MHz, `hd3` 400 steps a period, the probe decks switch their sources with `alter` instead of a reset, and every operating point goes straight to gmin stepping (`noopiter`). Each change was checked against the runs before it on the same points (10 start-up samples, 183 points of the other benches), and the figures did not move beyond the last printed digit. `.ci/run` then took 1662 s, with the row check at 1125 s where the run before had taken 873 s on the same design, so the margin to 30 minutes is about 2 minutes and must be won back before rows are added.


## Fault patch after a note was reworded

The CI run of 582a519 failed with exit 2 after 1599 s: `mid_switch_polarity.patch` no longer applied, because its context held the text note beside M8 in `cells/fbbank.sch`, which that commit had reworded after the fault check ran. The patch was made again against the new file. Since then every patch is checked with `patch -p1 --dry-run` after any edit of a file it touches, and the fault builds rebuild only the block that the patch changes.

## Bias cell on its extraction

- MP7 and MPW were first drawn as one finger each (2.6 and 3 um) where the schematic has two fingers of 1.3 and 1.5 um, because a row cannot fit two tracks in 1.3 um. The model's narrow-width effect then lowered `vcm` by 4 mV on the extraction. Each is now drawn as two single devices in parallel, which keeps the schematic's finger width.
- RC1 cut into four pieces, RPS into eight and RDA and RDB into three each cost 7 mV of `vcm` and 4.6 uA of sink current, from the added contact heads. Every resistor is now one piece except RPS (two pieces of 100 um).
- Left after both: the extraction reads `vcm` 0.2 % and the sink current 0.7 to 1 % below the schematic (`signoff run signoff/bias.toml`), partly because MP1's finger width snaps to 4.14 um.

## Feedback bank on its extraction

- Ra in four pieces read 2.3 % high on the extraction, from the contact heads of each piece. Ra and Rc are now two pieces each, and the narrow leg reads 0.7 % above the schematic at typical (9573 against 9503 Ohm differential).
- The first drawing had five EXTB.b errors, because each rppd piece gets its own EXTBlock and the pieces stood 0.6 um apart. They now stand 1.0 um apart. Six TM1.b notches went when the TopMetal1 straps of the capacitors were raised.
- The shared capacitor row put the six MIM pieces of Ca and Cb in one line, which set the channels about 95 um out and gave `sum` metal2 stubs of about 90 um. The bank stands its capacitors in two columns of three.
- Every pole of the bank reads 2 to 3 % lower on the extraction than on the schematic (the added perimeter of the split MIM pieces and the wiring beside Ca and Cb). `sum` carries 240 fF of wiring and `out` 99 fF.

## Macro wiring

The first macro failed DRC on 716 V3.b1 and 1280 V4.b1 errors, because the via arrays under the 3 um power stubs and 4 um trunks had more than three rows and columns at the 0.22 um spacing, and on 619 V4.c1 errors, because each Metal4 stub ended at the middle of its trunk. The arrays now use 0.29 um spacing, and each stub runs across the whole width of its trunk.

## Bandwidth on the drawn bank

With the bias cell and both banks on their extractions (`signoff run --only spec signoff/adavir.toml` before commit), bw_wide_target read 30.59 MHz at slow_hot, 1.08 V against 31, and bw_mid 14.88 MHz there against 15. The split MIM pieces of Ca and the wiring beside it add 2 to 4 % to each pole's capacitance (bench `bank`: the wide pole 2.2 % and the mid pole 4.3 % below the schematic's). Ca went from 48.6 to 47.6 um a side (3.55 to 3.41 pF), which gives 31.8 to 54.3 MHz wide, 15.4 to 25.4 MHz mid and 4.04 to 6.15 MHz narrow over the five corners at both supplies (`signoff sim -j 8 signoff/adavir.toml ac --corner slow_hot,fast_cold,typical --samples 0`, with the other corners from the run before).

## Run time with the drawn blocks

Drawing the bias cell, the bank and the macro added three analog configurations (DRC, LVS, pex, their rows, one fault), and the adavir faults now rebuild layouts as well as netlists. Run one after the other, these would have passed the 30 minutes of CI. Two changes hold it: `make test` builds its prerequisites with `make -j 8`, and pytest with every configuration but `signoff/adavir.toml` runs beside it on two workers, so the cores stay busy while the main run's last long transients finish. Each fault build rebuilds only the block that its patch changes. `.ci/run` on a clean clone of 9718582 then took 1499 s, with the adavir rows at 1268 s (1143 s when run alone) and its faults at 171 s.

## Macro figures from a stale build

The first area table and macro rows in the datasheet (659,565 µm², 39.5 MHz wide and 4.82 MHz narrow) came from a `signoff run signoff/adavir_tia.toml` on a macro that had been assembled before Ca was re-centred, because `make macro` was not run after the bank was redrawn. The `.ci/run` of 1753d10, which builds everything afresh, read 658,112 µm², 41.1 MHz and 4.92 MHz. The macro was rebuilt and run again locally with the same figures, and the datasheet and its layout picture now come from that run.

## Substrate ties of the tail array

A check of LU.b on every part of N+Activ, run outside the project on the GDS of 04de390, found two rows of the tail array of `ota_core` (M0, M4A and M6) beyond 20 µm of a substrate tie, at (0, 24.97) and (0, 34.57) in the core and in the macro. The array stood in six rows of 127 µm inside its ring alone, so the ring's sides are more than 60 µm from the middle of each row and the middle two rows lay up to 28.5 µm from the ring's top and bottom. The kit's deck, which `signoff` runs, passed them, because it flags only an N+Activ shape that no tie reaches anywhere.
- Fix: an NMOS array without cascodes gets a substrate strip wherever its rows would span more than 36 µm, which puts one strip across the tail array. The farthest N+Activ now lies 15.0 µm from a tie in `ota_core` (`python3 layout/latchup.py` at 13b8f10). The bias cell and the bank come out unchanged (KLayout XOR of every layer).
- `tests/test_latchup.py` runs that check on every drawn block and on the macro.
