Design review
=============

The plan was reviewed before any design work, from the specification, the plan, the locked
rows and the kit notes alone. Concrete cases were worked by reading and analytic calculation,
and only faults that a worked case shows are listed. Nothing was simulated in that review.

Each finding below names the case that fails, the fix we took and the run that covers it.
Runs are named by their bench and by the row of the sign-off configuration that judges them.
The last row comes from a second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The CMFB sign was ambiguous. Read as a five-transistor amplifier with its diode on the
       reference side and ``cmc`` at the sense-side drain, a 10 mV rise of the output CM lowers
       ``cmc``, raises the load current and pushes the CM further up, which is positive
       feedback. After a supply ramp the 30 % loads stay off, the tail drops into triode and the
       CM settles about 0.1 V low. The planted fault (diode on the sense side) would then have
       been the working circuit.
     - The CMFB is a current mirror. The diode on the reference side is ``cmo`` itself and
       drives the loads as a mirror, and the sign rule is written down. The planted fault takes
       ``cmo`` from the sense side instead.
     - ``startup_common_mode`` at every corner in both ranges (``startup``). The planted fault
       ``tests/faults/cmfb_sense_side.patch`` must fail ``startup_common_mode``.
   * - R2
     - high
     - HD3 of a 5 MHz tone at 0.5 Vppd, wide range, fast_cold. The cross-coupled gates sat on
       the opposite outputs, so the pair saw ±0.25 V differential rather than ±0.125 V. With a
       0.15 mA tail it steers fully at each peak and its own third harmonic is −15 to −20 dBc
       of its current. The output HD3 comes to −37 to −43 dBc against the −42 dBc limit, where
       −59 dBc had been claimed.
     - The cross-coupled gates are driven from compensated taps on the sense string at
       k ≈ 1/4 of the swing, and the devices are scaled up to keep the effective gm. Source
       degeneration was rejected because the sources would follow the gates and use up the
       0.15 V of tail headroom. The ``hd3`` bench sets its drive from an AC run for exactly
       0.5 Vppd at each corner.
     - ``hd3_wide`` and ``hd3_wide_stretch`` at every corner (``hd3``).
   * - R3
     - medium
     - Tail headroom of the cross-coupled pair at typical and slow_hot. The pair ran at
       gm/ID ≈ 11 while the input pair ran at 15 to 18, so its VGS sat 70 to 95 mV above the
       replica's and its tail had 0.06 to 0.08 V against a VDSAT of 0.10 V. The tail then leaves
       saturation, and gm_xc and r follow the tail VDS instead of the mirror.
     - The cross-coupled devices run at the replica's current density, which the taps of R2
       allow.
     - The ``op`` bench, which prints the VDS of every tail and the VSD of the loads at every
       corner.
   * - R4
     - high
     - Wide loop gain at slow_hot. The budget took r = 0.5 and β = 0.20 there, but with a fixed
       tail current r is about 0.42 at 85 C, and wcs rppd with its +170 ppm/K gives
       Rf = 1.11 kΩ and β = 0.184. At the planned 40 mS the loop gain is 17.6 to 18.4 dB
       against 18 dB. More current alone gains little because ro falls with it.
     - At least 47 mS at slow_hot and an OTA ro of at least 1.3 kΩ, budgeted with r and β
       taken at slow_hot. This comes to about 56 mS at typical, within 8.4 mW.
     - ``loop_gain_wide`` at every corner and ``loop_gain_mismatch`` at slow_cold and
       slow_hot (``loop``).
   * - R5
     - high
     - Narrow transimpedance at 1 MHz. With Rf = 4.0 kΩ and a narrow loop gain of about 5.4,
       the closed loop gives 3.92 kΩ · T/(1+T) = 3.3 kΩ per side. That is −15 to −19 % at
       typical against ±15 %, and −23 to −26 % at fast_hot against ±25 %. β at 1 MHz was also
       overstated (0.060, not 0.068).
     - The narrow leg is sized for the closed-loop 8 kΩ, with Ra about 4.7 kΩ per side and Cf
       re-centred for 5 MHz. The wide leg keeps about 1.0 kΩ so that β stays near 0.2.
     - ``function_typical`` and ``function`` in both ranges (``tran``), and ``bw_narrow``
       (``ac``).
   * - R6
     - high
     - CM loop stability, narrow range, fast_cold. The bypass across the sense resistors was
       counted as a zero, but it is a lag-lead network that can only cancel its own pole. With a
       high-impedance ``cmc`` node the CM loop is a two-stage amplifier with an estimated phase
       margin of 14 to 41°.
     - No node besides the outputs has a high impedance. ``cmo`` is the diode node of the error
       pair and drives the loads as a mirror, the bypass capacitors make the sense string a
       compensated divider, and the diode and sense-node poles sit above three times the CM
       crossover.
     - ``phase_margin_common_mode`` in both ranges at every corner (``stability``).
   * - R7
     - medium
     - Latch detection at fast_cold with 60 samples. The planned latch figure came from the
       ratio bench, whose 1 GH and 1 F hold keeps the OTA gates at 0 V through a 1 µs ramp, so
       the OTA never starts and every sample reads 0. Closed-loop \|vod\| shows only the offset,
       a latch into a common-mode state reads vod ≈ 0, and a nominal netlist sits at its
       metastable point.
     - Start-up is simulated on ``adavir_tia`` with a 10 µA differential kick during the supply
       ramp and judged on both \|vod\| and the output CM error. The latch rows use this bench
       with 60 samples, and r ≤ 0.8 is named as the real guard. σ(Vos) below 2 mV keeps the
       offset times the DC noise gain (about 20 in the narrow range) under the 200 mV latch
       limit.
     - ``latch_differential_mismatch``, ``latch_common_mode_mismatch``,
       ``startup_differential`` and ``startup_common_mode`` (``startup``).
   * - R8
     - medium
     - The cross-coupled loop is regenerative, so its return ratio by Tian's method is negative
       (about −0.5). Printed as it is, every sample lies below 0.8 and
       ``cancellation_mismatch`` can never fail.
     - The ``xc`` bench prints r = −Re(T_xc) at 1 MHz.
     - ``tests/test_tian.py``, which checks the return-ratio measure on synthetic regenerative
       loops with r = 0.5 and 1.2 in both signs, and ``cancellation_mismatch`` (``xc``).
   * - R9
     - medium
     - The mismatch loop-gain row names no range, and the locked limits read it on the wide
       channel without saying so. Read on the narrow channel it would be about 11 dB at
       slow_hot.
     - The reason of the locked row states the wide reading, because the specification defines
       the loop gain, its 18 dB row and its 33 mS sizing on the wide channel. The narrow loop
       gain is printed but not judged.
     - The locked row ``loop_gain_mismatch``, and the narrow loop gain in the datasheet.
   * - Second review
     - high, because a latching part would pass
     - The mismatch rows had moved to the extracted netlist, which can average the mismatch
       away. The plan put the extraction into every row, including the loop-gain, cancellation
       and latch samples, and the kit draws a separate length error for each instance. In the
       schematic an input or cross-coupled device is one instance with w and ng. In the
       common-centroid layout it is split, and extraction can write 16 fingers as 16 instances
       with independent draws, whose mean length error has up to 4 times less spread. At
       fast_cold, with a nominal ratio of 0.70 and a worst schematic sample of 0.85 that must
       fail, cutting the spread by 4 gives a worst sample of about 0.74, which passes the 0.8
       limit.
     - The extraction replaces ``ota_core`` in every row except the mismatch rows. Mismatch
       rows are judged on the schematic with estimated wire loads and one instance per matched
       device, never on the extraction.
     - Withdrawn by F6 below. The kit scales the per-instance spread of the threshold and
       mobility by the instance's own area, so a device split into fingers keeps its spread,
       and the mismatch rows now run on the extraction like every other row.

Review of the first transistor cut
----------------------------------

The first cut changed the plan (a higher cancellation ratio, a larger drop under the
common-mode replica, a cascoded bias mirror, a larger CMFB share of the loads and new
device lengths). The cases below were worked analytically from the requirements, the plan
and the list of changes. Nothing was simulated in that review. The measured figures beside the analytic results come from ``signoff sim`` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - Wide loop gain at slow_hot. With fixed tails the gm/ID of both pairs falls to 0.84 of
       typical, wcs rppd raises Rf to 1.26 kOhm and β falls to 0.166, and r falls from 0.77 to
       0.66. The analytic result is 13.6 dB against 18 dB. Bench ``loop`` measured 13.8 dB.
     - Open. The cross-coupled tail must track temperature so that r stays near 0.75, and
       about 2.5 dB more must come from output resistance.
     - ``loop_gain_wide`` and ``loop_gain_mismatch``, both in ``signoff/pending``.
   * - C2
     - high
     - Cancellation ratio at fast_cold on the nominal sample. Scaling the typical r by the
       gm/ID rise at -40 C and the lower Rf gives at least 0.83 against 0.8 before any
       mismatch. Bench ``xc`` measured 0.90 (wide) and 0.91 (narrow). With fixed tails the
       ratio between fast_cold and slow_hot is 1.27, so no single r meets both C1 and C2.
     - Open, same fix as C1.
     - ``cancellation_mismatch``, in ``signoff/pending``.
   * - C3
     - medium
     - HD3 at 5 MHz, wide, slow_cold. The cross-coupled tail grew to 1.55 mA, so the pair's
       third-harmonic current is about 8 µA a side and the analytic result is -42.0 dBc against
       -42 dBc. Bench ``hd3`` measured -45.9 dBc at slow_cold and -37.9 dBc at fast_hot.
     - Open. Running the pair at a larger current with a smaller width cuts its third
       harmonic at the same effective gm.
     - ``hd3_wide``, in ``signoff/pending``.
   * - C4
     - low
     - Narrow noise at 85 C. The 3.75 kOhm Thevenin resistance at each tap reaches the input
       through the cross-coupled gm and adds about 5.6 pA/√Hz differential, which the plan's
       budget divided away. The analytic total is 6.9 pA/√Hz against 14 pA/√Hz.
     - None needed now. Bench ``noise`` measured 6.9 pA/√Hz at typical and 7.1 pA/√Hz at
       slow_hot. A halved sense string would win back room for flicker noise.
     - ``noise_narrow``.

Review of the first cut's measurements
--------------------------------------

The first cut was run at the five corners with ``signoff sim`` on its schematic, and the
failing rows were worked analytically from those figures and the netlists. The fixes below were then built and measured. Figures in the last column
come from ``signoff sim signoff/adavir.toml`` with every row's own corners and samples, on
the extracted ``ota_core`` with the bias and bank schematics, nominal sample unless a row
names its 60 samples. The headroom figures come from ``signoff/headroom.toml`` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - Cancellation window. At a fixed tail current every gm follows 1/T while every gds stays
       within 10 %, so r fell to 0.65 at slow_hot (13.8 dB of loop gain) and rose to 0.90 at
       fast_cold. Counting the pair's own gds, 18 dB at slow_hot needs r ≥ 0.79, while the
       worst sample at fast_cold must stay at or below 0.8, so the window in r was empty.
     - The tap ratio carries the tracking. The inner sense-string segments are rsil
       (+3100 ppm/K) and the outer ones rppd, so k runs from 0.20 at fast_cold to 0.29 at
       slow_hot at 1 MHz while the bypass capacitors hold 1/4 at high frequency. The fixed
       loads moved to L = 1 µm and the input devices to L = 0.85 µm.
     - ``loop_gain_wide`` (18.7 to 21.7 dB), ``loop_gain_mismatch`` (18.4 dB worst of 60 at
       slow_hot), ``cancellation_mismatch`` (0.762 worst of 60 at fast_cold) and the project
       row that printed r at every corner in both ranges (0.755 to 0.795), all from benches
       ``loop`` and ``xc`` at the time of the fix. That row is now ``cancellation_range``, at
       both supplies.
   * - F2
     - high
     - HD3 at fast_hot, −37.9 dBc. Rf holds the summing nodes at the output common mode, so
       the input pair's VDS equals its VGS, 0.25 V at fast_hot and about 0.12 V at the negative
       output peak. The cross-coupled gates sit at the output common mode too.
     - A 47 µA sink on each summing node in the wide range, mirrored from ``nb`` and switched
       off in the narrow range, lowers the input common mode by about 50 mV. A 2.2 µA sink on
       each tap holds the cross-coupled gates 33 mV below the outputs, and the same drop in
       front of the error pair's reference keeps the outputs at ``vcm``. The cross-coupled
       devices run at 1.4 times the replica's density.
     - ``hd3_wide`` at every corner (−45.8 dBc at fast_hot, −54.4 dBc at fast_cold), and the
       project rows ``input_pair_headroom`` and ``xc_pair_headroom`` of bench ``op``, which
       print each pair's VDS less VDSAT at the negative output peak.
   * - F3
     - medium
     - The output common mode follows the replica's VGS, 0.58 V at fast_hot and 0.73 V at
       slow_cold against the specification's 0.66 V. No bench current or supply gives a better
       fixed level, because an rppd drop spreads ±10 %.
     - The tracking is kept, because it holds every tail at the same VDS. Bench ``op`` prints
       the output common mode at every corner, and the README gives its range.
     - ``output_cm_mv`` of bench ``op`` in ``signoff/headroom.toml`` (0.578 V at fast_hot to
       0.737 V at slow_cold, wide).
   * - F4
     - medium
     - The README's main command failed on a fresh machine, because only ``.ci/run`` installed
       scipy, and took about 9 minutes at two jobs because the typical table also ran the
       60-sample rows.
     - ``make`` installs its Python packages first, leaves the mismatch samples to the sign-off
       run, uses up to eight cores and prints the table that ``signoff sim`` writes.
     - ``.ci/run`` runs both README commands from a clean clone with an empty HOME.
   * - F5
     - low
     - The review text made claims about the people who did the review, where it should say
       what was done.
     - The text says what each review read, calculated or simulated, and nothing about people.
     - Reading this file.
   * - F6
     - medium
     - The plan kept the mismatch rows on the schematic after drawing, because extraction splits
       devices into fingers. The kit scales the threshold and mobility spread by the area of each
       instance, so fingers keep the spread of the whole device, and only the small fixed length
       error averages out.
     - Once ``ota_core`` is drawn, every row, the mismatch rows included, is judged on its
       extraction. The schematic figures from before the layout stay in the README with their
       run.
     - ``loop_gain_mismatch``, ``cancellation_mismatch``, ``latch_differential_mismatch`` and
       ``latch_common_mode_mismatch`` on the extraction, whose merged devices keep the kit's
       spread of the schematic's single instances.


Review of the signed-off design
-------------------------------

Project commit 9e063ca was run from a clean clone with an empty HOME (``.ci/run``, three
configurations SIGNOFF PASS). Its netlists, benches and extraction were then read, and
``signoff sim`` was run on the extracted core at the locked corners and at points between
them. The benches were found sound on those reads and runs. The rows named in the last
column for P1 to P4 are project rows of ``signoff/adavir.toml`` and ``signoff/headroom.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The cancellation ratio crosses the 0.8 latch guard inside the operating range. Bench
       ``xc`` on the extraction gives 0.849 (wide) and 0.841 (narrow) at ss, 1.32 V, 27 C, and
       0.809 at tt, 1.32 V, against 0.795 at worst over the locked corners, which pair the slow
       process with 1.08 V only. Start-up and overdrive still recover there, but the guard is
       6 % over, because the loads' VSD grows with the supply and their gds falls.
     - Judge r at both supplies at every corner and at 27 C for ss and ff, make the loads'
       conductance flatter against VSD and re-centre r.
     - ``cancellation_range``, ``cancellation_range_27c`` and the 60-sample
       ``cancellation_mismatch_worst_point`` (``xc``).
   * - P2
     - medium
     - The cross-coupled pair leaves saturation at fast_hot. ``xc_pair_headroom`` reads
       +4.76 mV because bench ``op`` subtracts a fixed 125 mV, while the hd3 transient at
       fast_hot on the schematic reaches −7.0 mV for M3A and M3B over the settled periods. This
       is the worst HD3 corner (−45.8 dBc).
     - Read the pair headroom as the transient minimum over the settled hd3 periods, and give
       the pair at least 20 mV through the tap level shift and the replica drop.
     - ``input_pair_swing_headroom`` and ``xc_pair_swing_headroom`` of ``signoff/headroom.toml``
       from the hd3 transient (``swing``), at every corner and both supplies.
   * - P3
     - medium
     - The narrow range's Ra (5.86 kΩ) hides a narrow loop gain of 9.1 dB at typical and
       6.3 dB at slow_hot. The narrow transimpedance moves −5.7 % and +4.2 % for a mixer of
       200 and 300 Ω a side, and the narrow ``function`` row spans −7.0 to +11.4 % over the
       corners. No row showed this.
     - Print the narrow loop gain at every corner, add a row on the narrow transimpedance at
       200 and 300 Ω, and re-size Ra once the narrow loop gain rises.
     - ``loop_gain_narrow`` (printed) and ``source_sensitivity_narrow`` (``source``).
   * - P4
     - medium
     - The wide loop gain has 0.1 dB of margin at ff, 1.08 V, 85 C (18.10 dB), outside the
       locked corners. Mismatch took slow_hot down by 0.32 dB, so a sample there would fall
       near 17.8 dB.
     - Judge the wide loop gain at both supplies at every corner and recover at least 1.5 dB at
       the worst point.
     - ``loop_gain_wide_range`` (``loop``).
   * - P5
     - low
     - The replica MR (40 µm / 0.75 µm) is commented as 1/60 of M1A, which has been
       2720 µm / 0.85 µm since the cancellation fix. Its VGS sits 8.7 to 10.7 mV from M1A's
       over the corners.
     - MR re-sized to M1A's length and 1/60 of its width (45.3 µm / 0.85 µm).
     - cells/bias.sch, replica MR. Bench ``op`` prints both VGS (``input_vgs_mv``,
       ``replica_vgs_mv``). On the schematic at typical, slow_cold and fast_hot they lie
       0.2 to 11 mV apart at 1.08 V. At 1.32 V the replica carries more current by design,
       because it is fed by a resistor from vdd, and they lie 8 to 23 mV apart.

Review of the revision after sign-off
-------------------------------------

The plan of the revision after sign-off was reviewed before design work, from the
specification, the plan, the kit notes and the landed build. The cases were worked by reading
and arithmetic, and nothing was simulated. The mid range's bandwidth and noise, r during range
changes, the third range's power and the CI time were found sound by the same arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - The negative Miller stage was sized as in its paper. From the typical wide stability run
       the output node holds about 27 pF, so 4.2 dB more loop gain at 15 MHz for −50 dBc at
       fast_hot needs about 12 pF of (G − 1)·Cn and 2.7 mW, which takes the power to 12.4 mW.
       Held to 0.4 mW, the stage adds about 0.9 dB.
     - Size the stage against the measured output capacitance within the power left under
       11 mW, compare it with cutting the output node's own capacitance, and take HD3 at
       fast_hot from the pairs' headroom first.
     - Built as cell ``negcap`` in ``ota_core``: an AC-coupled degenerated pair of gain near 2
       at 1.2 mW and Cn of 2 pF. Bench ``outcap`` reads about 9.5 pF at each output with the
       main loop open, so the stage takes about 1.5 pF off and adds about 1 dB at 15 MHz
       (schematic, typical). Cutting the fixed loads' drains gains about 0.3 dB at 15 MHz and
       costs about 0.75 dB at 1 MHz. The attempts are in ``doc/failures.md``.
     - ``loop_gain_wide_15mhz`` (``loop``) and ``output_capacitance`` (``outcap``, also over
       60 samples) at every point of the sweep, ``power``, ``hd3_wide``, both phase margins in
       every range, and ``make negcap`` with and without Cn. The planted fault
       ``tests/faults/negcap_same_side.patch`` must fail ``loop_gain_wide_15mhz``.
   * - Q2
     - high
     - The r window was narrower than the process spread. At 1.32 V r is 0.849 (ss), 0.809 (tt)
       and 0.755 (fast_cold), a ratio of 1.124 against the window's 1.114. Centred at 0.75 at
       tt, ff at 85 C falls to r = 0.702 and a loop gain of about 17.3 dB. Recovering 19.5 dB
       there would take 22 % off the output conductance and bw_wide at slow_hot down to about
       30.6 MHz.
     - Name each term of r in a conductance budget at every point, cut the process term, centre
       r on its worst point at 0.78, target 18.5 dB and keep bw_wide at 31 MHz or more with the
       summing node budgeted in picofarads.
     - ``cancellation_range`` (``xc``), ``loop_gain_wide_target`` (``loop``),
       ``bw_wide_target`` (``ac``) and the conductance budget (``budget``).
   * - Q3
     - high
     - Longer PMOS loads. Doubling L at the same W adds 35 to 41 mV of VDSAT against 54 to
       68 mV of load headroom at the slow corners. Doubling W as well quadruples MCA's gate
       capacitance on ``cmc`` and adds 18 to 35° of lag at the 35 MHz common-mode crossover,
       where ``phase_margin_common_mode`` has 19.4° of margin (narrow, fast_hot).
     - Keep the loads' VSD fixed or find VSD margin at the slow corners first, and show the
       common-mode phase margin at every point with the chosen loads.
     - ``load_headroom`` (``op``) and ``phase_margin_common_mode_range`` (``stability``).
   * - Q4
     - medium
     - The narrow ±5 % source-sensitivity target needs about 11 dB of narrow loop gain, and the
       revision's levers reach about 8.8 dB at ff, 85 C (−5.9 %).
     - Printed at every point and stated in the datasheet, not a target.
     - ``loop_gain_narrow`` and ``source_sensitivity_narrow``, both printed (``source``).
   * - Q5
     - medium
     - The locked and project points leave out sf and fs, measured at 18.50 and 18.55 dB
       (1.08 V, 85 C) against ff's 18.10 dB. The revision changes the PMOS loads and the NMOS
       pairs separately, which is what sets the skew corners apart.
     - Run sf and fs at both supplies and both temperature ends as a recorded make target
       outside CI, because CI keeps at most five corners.
     - ``make crossings``, which now carries sf and fs with both passive corners at −40, 27
       and 85 C, recorded in the datasheet.
   * - Q6
     - medium
     - The mid range (4 kOhm, 20 MHz) was found sound in this review by arithmetic: its
       bandwidth with Ca alone, its noise at 85 C, r during range changes and its power. Built,
       the third setting of the cross-coupled tail (152 µm of tail against 248 µm wide) left the
       pair 10.9 mV over VDSAT across the 2.5 MHz hd3 swing at fast_hot, 1.08 V (bench
       ``swing``, schematic), against 20 mV, because its VGS falls with the current.
     - A mid leg Rc through a transmission gate with Ca alone, a third setting of the
       cross-coupled tail and of the summing-node sinks chosen so that r and the input CM stay
       at their wide-range values, and a tap level shift half again larger in the mid range,
       which gave 32.1 mV there.
     - The ``*_mid`` rows of ``signoff/adavir.toml`` and ``signoff/headroom.toml`` at every
       point, the mismatch rows at fast_cold and at the worst point for r, and the range
       changes among all three ranges. The planted fault
       ``tests/faults/mid_switch_polarity.patch`` must fail ``function_mid_typical``.

Review of the operating-range revision
--------------------------------------

Project commit ec0296b was run from a clean clone with an empty HOME, and ``signoff sim`` was
run on its extracted core at the crossings that the kit allows and the locked corners do not
pair: slow MOS with the bcs passives, fast MOS with the wcs ones, each sheet resistance moved
alone, and temperatures between the ends. A four-phase passive mixer of kit switches drove the
TIA as a client. The bandwidth windows, HD3, both phase margins, the headroom rows, start-up
from a slow supply ramp and the missing-reference bench were found sound at those points.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - r crosses the 0.8 guard at slow MOS with fast passives: 0.801 narrow at ss with the bcs
       passives, 1.32 V, 27 C, and 9 of 60 wide samples above 0.8 there. The opposite
       crossing, ff with the wcs passives at 1.08 V, 85 C, has the least wide loop gain,
       18.21 dB, with 4 of 60 samples below 18 dB.
     - The cascoded input pair, with r centred well below the guard. The crossings enter the
       project's rows through the kit's sheet and capacitance parameters, and the rest run in
       a recorded sweep.
     - ``cancellation_crossing_slow``, ``cancellation_crossing_fast``,
       ``loop_gain_crossing_slow``, ``loop_gain_crossing_fast`` (``xc``, ``loop``), the
       60-sample ``cancellation_mismatch_worst_point`` at ff with the wcs passives, and
       ``make crossings``.
   * - X2
     - high
     - The tap ratio depended on unlike sheet resistances, which the kit draws independently
       (σ rsil 4.67 %, rppd 3.3 %, rhigh 8.33 %). At tt, 1.32 V, 27 C r was 0.803 with rhigh
       1σ low and 0.849 with rhigh alone at its bcs value.
     - No rhigh in the sense string. The inner legs stay rsil and rppd and the outer legs rppd,
       and r is centred low enough to hold each material alone at ±3σ.
     - ``cancellation_sheet_rppd``, ``cancellation_sheet_rsil``, ``cancellation_sheet_rhigh``
       and the matching ``loop_gain_sheet_*`` rows at typical (``xc``, ``loop``), and the sheet
       corners of ``make crossings``.
   * - X3
     - high
     - The output common mode was 0.767 V at typical and the summing nodes 0.693 V. The summing
       node is the source of the passive mixer's switches, so a high common mode takes their
       gate drive: a reference TIA in a four-phase mixer bench converted 3.3 dB less at
       0.693 V than at 0.66 V.
     - The stack replica sets the output common mode, 0.66 V at typical and flat over the
       supply, and the tail servo puts the summing nodes near 0.46 to 0.56 V.
     - ``output_common_mode`` at typical and ``input_common_mode`` at every corner and both
       supplies (``supply``), and bench ``op`` in ``signoff/headroom.toml``.
   * - X4
     - medium
     - The vdd-fed reference passed the supply to the output common mode at 0.56 V/V at 1 kHz.
     - The common-mode reference is a resistor string fed by PMOS mirrors at L = 4 um from the
       bias cell's own lines, referenced to vss, with 0.6 pF on ``vcm``.
     - ``supply_common_mode_rejection`` at every corner, both supplies and both ranges
       (``supply``), which also prints the supply-to-differential figures.
   * - X5
     - medium
     - Documents disagreed with the runs: the tap ratio was said to track temperature "but not
       process", the skew section had wcs and bcs inverted at ss and ff, a skew claim held at
       the temperature ends only, and ``signoff/pending`` said the 0.8 "holds at every point".
     - The datasheet, the sense-string notes, the crossing sweep's notes and the pending list
       were rewritten from the runs of this revision.
     - Reading the datasheet, ``cells/cmfb.sch``, ``sweeps/crossings.toml`` and
       ``signoff/pending``.
   * - X6
     - low
     - Schematic notes disagreed with their devices (xcpair M4B, M3A, bias MR, R2, cmfb R2A).
     - Every note was written anew with the redesign, from the operating point of bench
       ``op``.
     - Reading the cells.

Review of the revision after the crossed corners
------------------------------------------------

The plan's section for the cascoded input pair was reviewed before design work, by reading and
arithmetic, with one operating-point sweep of the landed schematic and a deck of single
diode-connected devices that read the kit's VDSAT, VGS and gm/ID. The cascode node's pole, the
r window with rsil inner and rppd outer legs, the cross-coupled pair's HD3 at a fraction of
its current, the sinks' noise and the power were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Y1
     - high
     - The stack does not fit at 85 C with a common mode that follows VGS. With margins of
       50 mV on the tail and the input device and 20 mV on the cascode, slow_hot is 39 mV
       short and fast_hot 120 mV, because the kit's VDSAT bottoms out near 139 mV at 85 C
       while VGS falls.
     - The replica sets ``vcm``, the tail target and the input device's drain target from one
       PTAT current over like resistors, so they follow VDSAT with temperature and not the
       resistor corner. The tails are four times the old W/L.
     - ``tail_headroom``, ``input_pair_swing_headroom``, ``cascode_swing_headroom``,
       ``xc_pair_swing_headroom`` at both supplies and 27 C (``op``, ``swing``) and
       ``output_common_mode`` (``supply``). A run of the same benches at the crossings, outside
       CI, leaves the tails and the input device short at ss with the bcs passives, which
       stands in ``signoff/pending``.
   * - Y2
     - medium
     - A fixed sink leaves the summing nodes highest at slow_cold, where the mixer's switches
       have the least overdrive.
     - A servo compares the OTA's tail with the replica's target and drives the sinks, so the
       summing nodes sit at the tail target plus VGS: about 0.55 V at slow_cold and 0.46 V at
       fast_hot. The wide-range switch in series with Rb is twice its old width.
     - ``input_common_mode`` at every corner and both supplies (``supply``).
   * - Y3
     - low
     - A cascode gate referenced to vss cannot see the shift, which differs by range, by the
       rppd corner and by the common-mode error.
     - The cascode gate is a replica of the cascode at its density on the input device's drain
       target, and the servo holds the tail at its target in either range, so the input
       device's VDS follows neither the range nor the resistor corner.
     - ``input_pair_swing_headroom`` and ``cascode_swing_headroom`` (``swing``), and the
       levels printed by bench ``op`` in both ranges.
   * - Y4
     - low
     - At a fifth of the current at the same width the cross-coupled pair loses about 82 mV of
       VGS at ff, 85 C, so its swing headroom at fast_hot falls to about −39 mV.
     - The pair runs near its old density at a quarter of its old width, and its tap level
       shift is PTAT, larger at 85 C.
     - ``xc_pair_swing_headroom`` at every point (``swing``) and ``tail_headroom`` for its
       tail at slow_cold (``op``).
