# Adavir TIA datasheet

Adavir is a fully differential baseband transimpedance amplifier for one I or Q path of a current-mode passive-mixer receiver. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. The mixer's output current enters the two summing nodes, and the amplifier turns it into a differential output voltage through its own feedback network. Two CMOS pins, `wide` and `mid`, select one of three ranges: a wide channel (2 kOhm differential, 40 MHz), a mid one (4 kOhm, 20 MHz) and a narrow one (8 kOhm, 5 MHz). A user who ties `mid` low keeps the two ranges of the specification.

A one-stage OTA with an NMOS input pair, NMOS cascodes and PMOS loads holds the summing nodes at a virtual ground. The cascodes take the input devices' own conductance out of the output node, so the PMOS loads, the feedback network and the sense string set the loaded output resistance. A cross-coupled NMOS pair at the OTA outputs cancels 44 to 69 % of that conductance over the whole operating range, which sets the loop gain that a one-stage amplifier reaches against its own feedback resistors. Its gates are driven from taps on the common-mode sense string, whose inner legs are rsil so that the tap ratio rises with temperature as the pair's gm falls. A continuous-time CMFB loop with a resistive sense string and a differential error pair drives part of the PMOS loads. A negative Miller stage at the outputs takes part of the output node's capacitance away as the loop sees it, so the wide loop gain is higher at 15 MHz, where the third harmonic of a 5 MHz tone lands. It follows "A 0.4–6 GHz Receiver for Cellular and WiFi Applications" (Section IV-E).

The bias cell mirrors the reference current to every tail and holds the stack of tail, input device and cascode at their margins. One PTAT current, the VGS difference of two NMOS devices over an rppd and rsil resistor, feeds rppd strings that set the output common mode (`vcm`), the tail's drain target and the input device's drain target. Each of these is a ratio of like resistors, so it follows VDSAT with temperature and ignores the resistor corner, and it is referenced to vss, so it is flat over the supply. A replica of the cascode sets its gate. A small servo compares the OTA's tail with its target and drives the sinks on the summing nodes, so the summing nodes sit at the tail target plus VGS of the input device, in every range. In the mid range the tap shift line carries half again as much, because the cross-coupled pair runs at less current there and needs the taps lower.

## Symbol and pins

```
                 ┌──────────────────────┐
      inp ──────►│                      ├──────► outp
      inn ──────►│      adavir_tia      ├──────► outn
     iref ──────►│                      │
     wide ──────►│                      │
      mid ──────►│                      │
                 └───────┬──────┬───────┘
                        vdd    vss
```

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | input, current | summing nodes, to the mixer outputs |
| `outp`, `outn` | output, voltage | differential output, common mode 0.66 V at typical, set by the bias cell's replica |
| `wide` | input, CMOS | high selects the wide channel, whatever `mid` is |
| `mid` | input, CMOS | high with `wide` low selects the mid channel, low with `wide` low the narrow one |
| `iref` | input, current | 50 µA reference current into the bias cell |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | |

The product top is the SPICE subcircuit `adavir_tia` (`spice/adavir_tia.spice`) with the port order `vdd vss iref wide mid inp inn outp outn`. The drawn macro of the same name carries every pin on Metal5 at its bottom edge, and its LEF abstract is `build/layout/adavir_tia.lef` (`make macro`). The xschem symbol `cells/adavir_tia.sym` includes the SPICE top, so a user's schematic places the TIA like any cell and includes the levels below it (the netlists of `ota_core`, `bias` and `fbbank` and `spice/tia_core.spice`), as `tests/cases/adavir_user.sch` does.

| `wide` | `mid` | Range | Transimpedance (differential) | Pole |
|---|---|---|---|---|
| 1 | 0 or 1 | wide | 2 kOhm | 40 MHz |
| 0 | 1 | mid | 4 kOhm | 20 MHz |
| 0 | 0 | narrow | 8 kOhm | 5 MHz |

The IP holds no synthesised logic. The range decode is a few static CMOS gates inside the cells that switch with the range (`fbbank`, `xcpair` and `bias`), each an inverter or a two-input NOR built from sg13_lv devices. The range-change rows of "Mode changes" drive these gates through every pair of ranges under a tone, on transistors.

## Block diagram

```
             mixer (bench)                          fbbank, one a side
   i_sig  ┌── 250 Ω ── inp ───────────┬──── Ra ─────────────┬──── outp ── 1 pF, 20 kΩ
   ──►    │   20 pF      │            ├── TG ── Rb (wide)   │
          │              │            ├── TG ── Rc (mid)    │
          │              │            ├──────── Ca          │
          │              │            └── TG ── Cb (narrow) │
          │          ┌───┴──────────── ota_core ───────────┴──┐
          │          │ ota     NMOS pair with NMOS cascodes,  │
          │          │         NMOS tail, PMOS loads          │
          │          │ xcpair  NMOS pair, gates from the taps │
          │          │         of the opposite side           │
          │          │ cmfb    sense string with taps,        │
          │          │         NMOS error pair, cmo diode     │
          │          │ negcap  AC-coupled NMOS pair of gain   │
          │          │         about 2, Cn to the other side  │
          │          └───┬──────┬───────────────────────────┬─┘
          └── 250 Ω ── inn ─── (mirror image) ─────────────┴──── outn ── 1 pF, 20 kΩ
                             tail │ ▲ vcas, vcm, np
                 bias: iref 50 µA → nb (tails), pb (fixed loads), one PTAT current →
                       stack replica (vcm, vcas, tail target), tap shift line np,
                       tail servo → summing-node sinks, switched with the range
```

| Block | Cell | Contents |
|---|---|---|
| OTA | `ota` | input pair M1A/M1B, cascodes M2A/M2B, tail M0, fixed loads MFA/MFB, CMFB-driven loads MCA/MCB |
| Cross-coupled pair | `xcpair` | M3A/M3B, tail M4A with the wide-only branch M4B and the mid-only branch M4C |
| CMFB | `cmfb` | sense string R1A, R2A, R5A, R5B, R2B, R1B with bypass C1A to C2B, error pair M5A/M5B, diode loads M7A/M7B, PTAT tap shift M8A to M8C |
| Negative Miller stage | `negcap` | degenerated NMOS pair MA/MB with tails MTA/MTB and rppd loads, gates AC-coupled from the outputs through CCA/CCB, Miller capacitors CNA/CNB (2 pF each) from each drain to the opposite output |
| Bias | `bias` | reference mirror, cascoded `pb` and `pk` lines, PTAT current, common-mode and stack targets, cascode replica MCR, tail servo M9A/M9B, summing-node sinks MSA to MSD with the mid sink share MSE/MSF |
| Feedback bank | `fbbank` | Ra and Ca always in the loop, Rb (wide), Rc (mid) and Cb (narrow) through transmission gates |

`ota`, `xcpair`, `cmfb` and `negcap` form `ota_core`. `ota_core`, `bias` and `fbbank` are each drawn by a short Magic script from the kit's device generators, and `layout/adavir_tia.py` places them with both banks, the second mirrored, into the macro `adavir_tia`.

Each drain of the negative Miller stage moves about twice as far as the output that drives its gate and in the opposite sense, which is in phase with the other output. The capacitor from that drain to the other output therefore carries a current of the wrong sign, and each output sees about -(G - 1) Cn for a stage gain G. The stage is sized for about -1.5 pF net at each output and about 1.2 mW, and its own pole must sit well above the loop's crossover. "Negative Miller capacitance" below gives the wide loop gain, HD3 and the net output capacitance with CNA and CNB in place and taken out.

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply `vdd` | 1.08 to 1.32 V at every process corner |
| Temperature | -40 to 85 C |
| Reference current `iref` | 50 µA into `iref`, fed from its own supply with 1 MOhm in parallel, so the figures for power exclude it |
| `wide` and `mid` levels | `vdd` for high and `vss` for low, each driven through 1 kOhm, with `mid` tied low where a row does not set it |
| `wide` and `mid` edges | static, except in bench `modeswitch`, which moves one pin once at a tone peak |
| Source | mixer model, 250 Ohm from each summing node to a floating common node and 20 pF from each summing node to `vss` |
| Load | 1 pF and 20 kOhm from each output to `vss` |
| Output swing | 0.5 Vppd for the linearity rows, at 5 MHz in the wide range and 2.5 MHz in the mid range |

The five corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). Resistors, capacitors and HBTs take the kit's wcs models at the slow corners and its bcs models at the fast ones. Mismatch rows use 60 fixed-seed samples of the kit's statistical models, untrimmed.

The locked corners pair the slow process with 1.08 V and the fast one with 1.32 V. The project's operating-range rows add the other supply at every corner, and 27 C beside the slow and fast process, because the cancellation ratio peaks between the temperature ends. The hot corners share the cold corners' process, resistor and capacitor models, so their 27 C points would repeat the same runs. Further project rows give the slow corners the bcs sheet resistances and capacitance and the fast corners the wcs ones, and move each sheet resistance alone to its 3 sigma value at typical, through the kit's own model parameters. The other crossings, with sf and fs, run outside CI (see "Crossings of MOS and passive corners").

Range switching while a signal is present, overdrive recovery and the behaviour with the reference current missing are project rows, not rows of the specification, and are given in "Mode changes" below. The mid range is the project's own as well. Most of its rows run at both supplies on every corner and at 27 C beside the slow and fast process, with the specification's windows scaled to the 20 MHz pole.

## Results over corners

Every figure in the tables of this section comes from transistors. `ota_core`, the bias cell and the bank are each their own C-only Magic extraction with the fingers of each device merged (`make extract`), so every row runs on the three extractions. The wiring between the blocks is in the macro alone, which its own rows judge (see "Macro"). The tables between the `generated` markers are written by `scripts/datasheet.py` (`make datasheet`, with `make crossings` and `make negcap` for their own tables) from the `spec/values.csv` and the logs that `signoff sim` leaves in each run folder, and are never edited by hand. Each table names the command and commit of its run. The runs at 36decef and earlier read an extraction of `ota_core` without the substrate strip across its tail array (see "Layout"). That strip moves every group above the tails up by 1.6 µm, leaves every device's size as it was, and adds 9 fF from `nb` and 0.7 fF from `tail` to `vss` (the two merged extractions compared device by device and by the capacitance between each pair of named nets). On the layout of commit 13b8f10, `signoff sim -j 8 signoff/adavir.toml loop --corner typical --samples 0` and the same command with bench `ac` give every typical loop-gain and bandwidth figure of the table below to its printed digit.

Each row is judged at the corners listed in its own entry, so a blank cell is a corner where the row is not judged. The rows of the behavioural model, of bench `source` and of the mode-change testbenches come from the same run but are given in their own sections further down. A mismatch row gives the worst of its 60 samples. Where a row has more than one point at a corner (both supplies, or 27 C as well), the cell gives the worst of them and names it in parentheses. The worst point column names the corner, supply and temperature of the value nearest the limit, and the margin is its distance to the limit in the row's unit. A negative margin is a missed row, and "incomplete" marks a row with a corner or point that left no figure.

<!-- BEGIN GENERATED corners by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| bw_wide (MHz) | wide | 41.4 | 34.4 | 31.8 | 54.3 | 47.8 | 30 to 55 | fast_cold, 1.32 V, -40 C | 0.695 |
| loop_gain_wide (dB) | wide | 23.9 | 25.2 | 20.2 | 26.7 | 22.7 | at least 18 | slow_hot, 1.08 V, 85 C | 2.19 |
| hd3_wide (dBc) | wide | -60.6 | -59.2 | -52.1 | -62.9 | -61.1 | at most -42 | slow_hot, 1.08 V, 85 C | 10.1 |
| bw_narrow (MHz) | narrow | 4.94 | 4.14 | 4.22 | 6.08 | 5.87 | 3.7 to 6.8 | slow_cold, 1.08 V, -40 C | 0.445 |
| noise_narrow (pA/rtHz) | narrow, 85 C | 4.22 |  | 4.10 |  | 4.35 | at most 14 | fast_hot, 1.32 V, 85 C | 9.65 |
| loop_gain_mismatch (dB, worst of 60 samples) | wide |  | 24.8 | 19.9 |  |  | at least 15 | slow_hot, 1.08 V, 85 C, sample 5 | 4.89 |
| cancellation_mismatch (worst of 60 samples) | wide |  |  |  | 0.613 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 37 | 0.187 |
| cancellation_mismatch (worst of 60 samples) | narrow |  |  |  | 0.600 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 37 | 0.200 |
| latch_differential_mismatch (mV, worst of 60 samples) | wide |  |  |  | 2.92 |  | at most 200 | fast_cold, 1.32 V, -40 C, sample 47 | 197 |
| latch_differential_mismatch (mV, worst of 60 samples) | narrow |  |  |  | 9.66 |  | at most 200 | fast_cold, 1.32 V, -40 C, sample 48 | 190 |
| latch_common_mode_mismatch (mV, worst of 60 samples) | wide |  |  |  | 23.2 |  | at most 50 | fast_cold, 1.32 V, -40 C, sample 5 | 26.8 |
| latch_common_mode_mismatch (mV, worst of 60 samples) | narrow |  |  |  | 32.7 |  | at most 50 | fast_cold, 1.32 V, -40 C, sample 5 | 17.3 |
| power (mW) | wide | 9.67 |  |  |  |  | at most 11 | typical, 1.2 V, 27 C | 1.33 |
| power (mW) | narrow | 9.12 |  |  |  |  | at most 11 | typical, 1.2 V, 27 C | 1.88 |
| function_typical (%) | wide | -0.235 |  |  |  |  | within ±15 | typical, 1.2 V, 27 C | 14.8 |
| function_typical (%) | narrow | 2.22 |  |  |  |  | within ±15 | typical, 1.2 V, 27 C | 12.8 |
| function (%) | wide | -0.235 | 14.9 | 8.27 | -9.33 | -10.6 | within ±25 | slow_cold, 1.08 V, -40 C | 10.1 |
| function (%) | narrow | 2.22 | 11.1 | 2.86 | -3.63 | -6.95 | within ±25 | slow_cold, 1.08 V, -40 C | 13.9 |
| phase_margin_differential (deg) | wide | 79.4 | 80.3 | 85.2 | 74.8 | 77.5 | at least 45 | fast_cold, 1.32 V, -40 C | 29.8 |
| phase_margin_differential (deg) | narrow | 89.4 | 83.2 | 90.4 | 88.3 | 94.7 | at least 45 | slow_cold, 1.08 V, -40 C | 38.2 |
| phase_margin_common_mode (deg) | wide | 72.7 | 74.5 | 80.5 | 66.7 | 70.7 | at least 45 | fast_cold, 1.32 V, -40 C | 21.7 |
| phase_margin_common_mode (deg) | narrow | 56.7 | 62.0 | 63.5 | 51.4 | 52.4 | at least 45 | fast_cold, 1.32 V, -40 C | 6.41 |
| startup_common_mode (mV) | wide | 6.82 | 11.8 | 2.46 | 15.2 | 0.215 | at most 30 | fast_cold, 1.32 V, -40 C | 14.8 |
| startup_common_mode (mV) | narrow | 19.2 | 17.9 | 13.1 | 24.0 | 19.4 | at most 30 | fast_cold, 1.32 V, -40 C | 6.04 |
| startup_differential (mV) | wide | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| startup_differential (mV) | narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_hot, 1.08 V, 85 C | 50.0 |
| output_common_mode (V) | wide | 0.661 |  |  |  |  | 0.64 to 0.68 | typical, 1.2 V, 27 C | 0.0186 |
| output_common_mode (V) | narrow | 0.659 |  |  |  |  | 0.64 to 0.68 | typical, 1.2 V, 27 C | 0.0185 |
| function_mid_typical (%) | mid | -4.25 |  |  |  |  | within ±15 | typical, 1.2 V, 27 C | 10.8 |
| noise_mid (pA/rtHz) | mid, 85 C | 5.45 |  | 5.19 |  | 5.69 | at most 14 | fast_hot, 1.32 V, 85 C | 8.31 |
| cancellation_mid_mismatch (worst of 60 samples) | mid |  |  |  | 0.603 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 45 | 0.197 |
| latch_differential_mid_mismatch (mV, worst of 60 samples) | mid |  |  |  | 5.15 |  | at most 200 | fast_cold, 1.32 V, -40 C, sample 48 | 195 |
| latch_common_mode_mid_mismatch (mV, worst of 60 samples) | mid |  |  |  | 30.6 |  | at most 50 | fast_cold, 1.32 V, -40 C, sample 5 | 19.4 |
| power_mid (mW) | mid | 9.32 |  |  |  |  | at most 11 | typical, 1.2 V, 27 C | 1.68 |
| output_common_mode_mid (V) | mid | 0.656 |  |  |  |  | 0.64 to 0.68 | typical, 1.2 V, 27 C | 0.0156 |
<!-- END GENERATED corners -->

In this run every binding row is met at every locked corner, on the three extractions. The thinnest margins are the wide bandwidth (54.3 MHz at fast_cold against 55 MHz, and 31.8 MHz at slow_hot against the project's 31 MHz) and the common-mode phase margin in the narrow range at fast_cold (51.4 deg).

### Operating range

These project rows hold the specification's limits, and the project's design-centre targets, at both supplies at every corner and at 27 C beside the slow and fast process. Each row names its worst point. The crossing rows give the slow corners the kit's bcs sheet resistances and capacitance and the fast corners its wcs ones (at -40, 27 and 85 C), and move each sheet resistance alone to its 3 sigma value at typical, by setting the kit's own model parameters (`rsh_rppd`, `rsh_rsil`, `rsh_rhigh`, `cap_carea`, `cap_cpara`) in the row's `at`. The cancellation ratio has a 60-sample row at its worst nominal point, ff MOS with the wcs passives, 1.32 V and -40 C, where the worst of 60 samples is 0.705 against 0.75 in the wide range. The mid range has its own 60-sample row there.

The cascodes cut the output conductance, so the cross-coupled pair cancels 44 to 69 % of it over the whole range, where the signed-off design needed 73 to 80 %. The summing nodes hold about 38 pF each (20 pF of the mixer model and the input pair's gate), which sets the feedback factor above 5 MHz and the wide bandwidth at slow_hot. `doc/failures.md` records each attempt of this revision.

<!-- BEGIN GENERATED range by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| cancellation_range | wide | 0.604 (1.32 V) | 0.649 (1.32 V) | 0.599 (1.32 V) | 0.600 (1.32 V) | 0.551 (1.32 V) | at most 0.8 | slow_cold, 1.32 V, -40 C | 0.151 |
| cancellation_range | narrow | 0.574 (1.32 V) | 0.617 (1.32 V) | 0.558 (1.32 V) | 0.586 (1.32 V) | 0.533 (1.32 V) | at most 0.8 | slow_cold, 1.32 V, -40 C | 0.183 |
| cancellation_range_27c | wide, 27 C |  | 0.628 (1.32 V) |  | 0.579 (1.32 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C | 0.172 |
| cancellation_range_27c | narrow, 27 C |  | 0.590 (1.32 V) |  | 0.560 (1.32 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C | 0.210 |
| cancellation_target | wide | 0.604 (1.32 V) | 0.649 (1.32 V) | 0.599 (1.32 V) | 0.600 (1.32 V) | 0.551 (1.32 V) | at most 0.7 | slow_cold, 1.32 V, -40 C | 0.0514 |
| cancellation_target | narrow | 0.574 (1.32 V) | 0.617 (1.32 V) | 0.558 (1.32 V) | 0.586 (1.32 V) | 0.533 (1.32 V) | at most 0.7 | slow_cold, 1.32 V, -40 C | 0.0828 |
| cancellation_target_27c | wide, 27 C |  | 0.628 (1.32 V) |  | 0.579 (1.32 V) |  | at most 0.7 | slow_cold, 1.32 V, 27 C | 0.0718 |
| cancellation_target_27c | narrow, 27 C |  | 0.590 (1.32 V) |  | 0.560 (1.32 V) |  | at most 0.7 | slow_cold, 1.32 V, 27 C | 0.110 |
| loop_gain_wide_range (dB) | wide | 22.7 (1.08 V) | 25.2 (1.08 V) | 20.2 (1.08 V) | 25.1 (1.08 V) | 20.5 (1.08 V) | at least 18 | slow_hot, 1.08 V, 85 C | 2.19 |
| loop_gain_wide_range_27c (dB) | wide, 27 C |  | 22.7 (1.08 V) |  | 22.8 (1.08 V) |  | at least 18 | slow_cold, 1.08 V, 27 C | 4.71 |
| loop_gain_wide_target (dB) | wide | 22.7 (1.08 V) | 25.2 (1.08 V) | 20.2 (1.08 V) | 25.1 (1.08 V) | 20.5 (1.08 V) | at least 19.5 | slow_hot, 1.08 V, 85 C | 0.693 |
| bw_wide_range (MHz) | wide | 40.7 (1.08 V) | 34.4 (1.08 V) | 31.8 (1.08 V) | 54.3 (1.32 V) | 47.8 (1.32 V) | 30 to 55 | fast_cold, 1.32 V, -40 C | 0.695 |
| bw_wide_range_27c (MHz) | wide, 27 C |  | 33.4 (1.08 V) |  | 50.9 (1.32 V) |  | 30 to 55 | slow_cold, 1.08 V, 27 C | 3.36 |
| bw_wide_target (MHz) | wide | 40.7 (1.08 V) | 34.4 (1.08 V) | 31.8 (1.08 V) | 53.1 (1.08 V) | 46.4 (1.08 V) | at least 31 | slow_hot, 1.08 V, 85 C | 0.844 |
| bw_narrow_range (MHz) | narrow | 4.89 (1.32 V) | 4.14 (1.32 V) | 4.04 (1.32 V) | 6.15 (1.08 V) | 6.07 (1.08 V) | 3.7 to 6.8 | slow_hot, 1.32 V, 85 C | 0.338 |
| bw_narrow_range_27c (MHz) | narrow, 27 C |  | 4.08 (1.32 V) |  | 6.09 (1.08 V) |  | 3.7 to 6.8 | slow_cold, 1.32 V, 27 C | 0.384 |
| hd3_wide_range (dBc) | wide | -58.0 (1.08 V) | -59.2 (1.08 V) | -52.1 (1.08 V) | -61.0 (1.08 V) | -53.6 (1.08 V) | at most -42 | slow_hot, 1.08 V, 85 C | 10.1 |
| hd3_wide_range_27c (dBc) | wide, 27 C |  | -57.3 (1.08 V) |  | -58.9 (1.08 V) |  | at most -42 | slow_cold, 1.08 V, 27 C | 15.3 |
| phase_margin_differential_range (deg) | wide | 78.7 (1.32 V) | 78.4 (1.32 V) | 82.3 (1.32 V) | 74.8 (1.32 V) | 77.5 (1.32 V) | at least 45 | fast_cold, 1.32 V, -40 C | 29.8 |
| phase_margin_differential_range (deg) | narrow | 88.7 (1.08 V) | 83.2 (1.08 V) | 90.4 (1.08 V) | 87.0 (1.08 V) | 94.7 (1.32 V) | at least 45 | slow_cold, 1.08 V, -40 C | 38.2 |
| phase_margin_common_mode_range (deg) | wide | 70.8 (1.32 V) | 71.4 (1.32 V) | 74.8 (1.32 V) | 66.7 (1.32 V) | 70.7 (1.32 V) | at least 45 | fast_cold, 1.32 V, -40 C | 21.7 |
| phase_margin_common_mode_range (deg) | narrow | 55.1 (1.32 V) | 58.0 (1.32 V) | 58.8 (1.32 V) | 51.4 (1.32 V) | 52.4 (1.32 V) | at least 45 | fast_cold, 1.32 V, -40 C | 6.41 |
| phase_margin_differential_range_27c (deg) | wide, 27 C |  | 80.4 (1.32 V) |  | 76.1 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 31.1 |
| phase_margin_differential_range_27c (deg) | narrow, 27 C |  | 86.0 (1.08 V) |  | 91.7 (1.32 V) |  | at least 45 | slow_cold, 1.08 V, 27 C | 41.0 |
| phase_margin_common_mode_range_27c (deg) | wide, 27 C |  | 72.9 (1.32 V) |  | 68.5 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 23.5 |
| phase_margin_common_mode_range_27c (deg) | narrow, 27 C |  | 58.2 (1.32 V) |  | 51.8 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 6.77 |
| cancellation_mismatch_worst_point (worst of 60 samples) | wide, 1.32 V, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 0.705 |  | at most 0.75 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98, sample 37 | 0.0454 |
| startup_common_mode_range (mV) | wide | 8.47 (1.32 V) | 14.6 (1.32 V) | 2.48 (1.32 V) | 15.2 (1.32 V) | 4.97 (1.08 V) | at most 30 | fast_cold, 1.32 V, -40 C | 14.8 |
| startup_common_mode_range (mV) | narrow | 20.8 (1.32 V) | 20.7 (1.32 V) | 18.0 (1.32 V) | 24.0 (1.32 V) | 19.4 (1.32 V) | at most 30 | fast_cold, 1.32 V, -40 C | 6.04 |
| startup_common_mode_range_27c (mV) | wide, 27 C |  | 8.79 (1.32 V) |  | 7.70 (1.32 V) |  | at most 30 | slow_cold, 1.32 V, 27 C | 21.2 |
| startup_common_mode_range_27c (mV) | narrow, 27 C |  | 19.4 (1.32 V) |  | 21.7 (1.32 V) |  | at most 30 | fast_cold, 1.32 V, 27 C | 8.35 |
| startup_differential_range (mV) | wide | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | at most 50 | slow_cold, 1.32 V, -40 C | 50.0 |
| startup_differential_range (mV) | narrow | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.08 V) | at most 50 | slow_hot, 1.32 V, 85 C | 50.0 |
| startup_differential_range_27c (mV) | wide, 27 C |  | below 0.001 (1.32 V) |  | below 0.001 (1.32 V) |  | at most 50 | slow_cold, 1.32 V, 27 C | 50.0 |
| startup_differential_range_27c (mV) | narrow, 27 C |  | below 0.001 (1.32 V) |  | below 0.001 (1.32 V) |  | at most 50 | slow_cold, 1.32 V, 27 C | 50.0 |
| cancellation_crossing_slow | wide, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 |  | 0.560 (1.32 V, -40 C) |  |  |  | at most 0.7 | slow_cold, 1.32 V, -40 C, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 | 0.140 |
| cancellation_crossing_slow | narrow, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 |  | 0.552 (1.32 V, -40 C) |  |  |  | at most 0.7 | slow_cold, 1.32 V, -40 C, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 | 0.148 |
| cancellation_crossing_fast | wide, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 0.690 (1.32 V, -40 C) |  | at most 0.7 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 | 0.00986 |
| cancellation_crossing_fast | narrow, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 0.651 (1.32 V, -40 C) |  | at most 0.7 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 | 0.0493 |
| cancellation_sheet_rppd | wide | 0.608 (1.32 V, rsh_rppd=234.0) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rppd=234.0 | 0.0917 |
| cancellation_sheet_rppd | narrow | 0.591 (1.32 V, rsh_rppd=234.0) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rppd=234.0 | 0.109 |
| cancellation_sheet_rsil | wide | 0.650 (1.32 V, rsh_rsil=7.98) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rsil=7.98 | 0.0501 |
| cancellation_sheet_rsil | narrow | 0.620 (1.32 V, rsh_rsil=7.98) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rsil=7.98 | 0.0800 |
| cancellation_sheet_rhigh | wide | 0.605 (1.32 V, rsh_rhigh=1700.0) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rhigh=1700.0 | 0.0952 |
| cancellation_sheet_rhigh | narrow | 0.575 (1.32 V, rsh_rhigh=1700.0) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rhigh=1700.0 | 0.125 |
| loop_gain_crossing_slow (dB) | wide, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 |  | 20.2 (1.08 V, 85 C) |  |  |  | at least 19.5 | slow_cold, 1.08 V, 85 C, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 | 0.685 |
| loop_gain_crossing_fast (dB) | wide, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 20.2 (1.08 V, 85 C) |  | at least 19.5 | fast_cold, 1.08 V, 85 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 | 0.687 |
| loop_gain_sheet_rppd (dB) | wide | 21.7 (1.08 V, rsh_rppd=286.0) |  |  |  |  | at least 19.5 | typical, 1.08 V, 27 C, rsh_rppd=286.0 | 2.25 |
| loop_gain_sheet_rsil (dB) | wide | 21.7 (1.08 V, rsh_rsil=6.02) |  |  |  |  | at least 19.5 | typical, 1.08 V, 27 C, rsh_rsil=6.02 | 2.16 |
| loop_gain_sheet_rhigh (dB) | wide | 22.7 (1.08 V, rsh_rhigh=1020.0) |  |  |  |  | at least 19.5 | typical, 1.08 V, 27 C, rsh_rhigh=1020.0 | 3.17 |
| input_common_mode (V) | wide | 0.510 (1.32 V) | 0.563 (1.32 V) | 0.542 (1.32 V) | 0.477 (1.32 V) | 0.457 (1.32 V) | at most 0.6 | slow_cold, 1.32 V, -40 C | 0.0372 |
| input_common_mode (V) | narrow | 0.511 (1.32 V) | 0.563 (1.32 V) | 0.543 (1.32 V) | 0.478 (1.32 V) | 0.459 (1.32 V) | at most 0.6 | slow_cold, 1.32 V, -40 C | 0.0371 |
| input_common_mode_27c (V) | wide, 27 C |  | 0.554 (1.32 V) |  | 0.468 (1.32 V) |  | at most 0.6 | slow_cold, 1.32 V, 27 C | 0.0464 |
| input_common_mode_27c (V) | narrow, 27 C |  | 0.554 (1.32 V) |  | 0.469 (1.32 V) |  | at most 0.6 | slow_cold, 1.32 V, 27 C | 0.0456 |
| supply_common_mode_rejection (V/V) | wide | 0.0662 (1.08 V) | 0.0570 (1.08 V) | 0.0933 (1.08 V) | 0.0514 (1.08 V) | 0.0780 (1.08 V) | at most 0.1 | slow_hot, 1.08 V, 85 C | 0.00673 |
| supply_common_mode_rejection (V/V) | narrow | 0.0632 (1.08 V) | 0.0550 (1.08 V) | 0.0868 (1.08 V) | 0.0490 (1.08 V) | 0.0722 (1.08 V) | at most 0.1 | slow_hot, 1.08 V, 85 C | 0.0132 |
| bw_mid (MHz) | mid | 19.4 (1.08 V) | 16.0 (1.08 V) | 15.4 (1.08 V) | 25.4 (1.32 V) | 23.3 (1.32 V) | 15 to 27.5 | slow_hot, 1.08 V, 85 C | 0.437 |
| bw_mid_27c (MHz) | mid, 27 C |  | 15.8 (1.08 V) |  | 24.3 (1.32 V) |  | 15 to 27.5 | slow_cold, 1.08 V, 27 C | 0.844 |
| function_mid (%) | mid | -4.91 (1.08 V) | 10.0 (1.08 V) | 4.82 (1.32 V) | -13.0 (1.08 V) | -16.2 (1.08 V) | within ±25 | fast_hot, 1.08 V, 85 C | 8.80 |
| function_mid_27c (%) | mid, 27 C |  | 5.99 (1.32 V) |  | -14.5 (1.08 V) |  | within ±25 | fast_cold, 1.08 V, 27 C | 10.5 |
| hd3_mid (dBc) | mid | -55.1 (1.08 V) | -55.3 (1.08 V) | -50.0 (1.08 V) | -57.5 (1.08 V) | -51.6 (1.08 V) | at most -42 | slow_hot, 1.08 V, 85 C | 7.96 |
| hd3_mid_27c (dBc) | mid, 27 C |  | -54.2 (1.08 V) |  | -56.2 (1.08 V) |  | at most -42 | slow_cold, 1.08 V, 27 C | 12.2 |
| phase_margin_differential_mid (deg) | mid | 88.9 (1.32 V) | 86.3 (1.32 V) | 92.0 (1.32 V) | 85.4 (1.32 V) | 89.6 (1.32 V) | at least 45 | fast_cold, 1.32 V, -40 C | 40.4 |
| phase_margin_differential_mid_27c (deg) | mid, 27 C |  | 89.2 (1.32 V) |  | 87.6 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 42.6 |
| phase_margin_common_mode_mid (deg) | mid | 60.4 (1.32 V) | 62.4 (1.32 V) | 64.1 (1.32 V) | 56.9 (1.32 V) | 58.7 (1.32 V) | at least 45 | fast_cold, 1.32 V, -40 C | 11.9 |
| phase_margin_common_mode_mid_27c (deg) | mid, 27 C |  | 63.1 (1.32 V) |  | 57.6 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 12.6 |
| startup_common_mode_mid (mV) | mid | 15.2 (1.32 V) | 17.8 (1.32 V) | 11.0 (1.32 V) | 20.0 (1.32 V) | 10.9 (1.32 V) | at most 30 | fast_cold, 1.32 V, -40 C | 10.0 |
| startup_differential_mid (mV) | mid | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.32 V) | at most 50 | slow_hot, 1.32 V, 85 C | 50.0 |
| cancellation_mid | mid | 0.590 (1.32 V) | 0.636 (1.32 V) | 0.581 (1.32 V) | 0.591 (1.32 V) | 0.542 (1.32 V) | at most 0.8 | slow_cold, 1.32 V, -40 C | 0.164 |
| cancellation_mid_target | mid | 0.590 (1.32 V) | 0.636 (1.32 V) | 0.581 (1.32 V) | 0.591 (1.32 V) | 0.542 (1.32 V) | at most 0.7 | slow_cold, 1.32 V, -40 C | 0.0641 |
| cancellation_mid_target_27c | mid, 27 C |  | 0.612 (1.32 V) |  | 0.568 (1.32 V) |  | at most 0.7 | slow_cold, 1.32 V, 27 C | 0.0883 |
| cancellation_mid_crossing_slow | mid, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 |  | 0.555 (1.32 V, -40 C) |  |  |  | at most 0.7 | slow_cold, 1.32 V, -40 C, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 | 0.145 |
| cancellation_mid_crossing_fast | mid, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 0.673 (1.32 V, -40 C) |  | at most 0.7 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 | 0.0265 |
| cancellation_mid_sheet_rppd | mid | 0.598 (1.32 V, rsh_rppd=234.0) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rppd=234.0 | 0.102 |
| cancellation_mid_sheet_rsil | mid | 0.636 (1.32 V, rsh_rsil=7.98) |  |  |  |  | at most 0.7 | typical, 1.32 V, 27 C, rsh_rsil=7.98 | 0.0644 |
| cancellation_mid_mismatch_worst_point (worst of 60 samples) | mid, 1.32 V, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 0.685 |  | at most 0.75 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98, sample 9 | 0.0650 |
| latch_differential_mid_worst_point (mV, worst of 60 samples) | mid, 1.32 V, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 6.24 |  | at most 200 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98, sample 48 | 194 |
| latch_common_mode_mid_worst_point (mV, worst of 60 samples) | mid, 1.32 V, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 34.1 |  | at most 50 | fast_cold, 1.32 V, -40 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98, sample 5 | 15.9 |
| input_common_mode_mid (V) | mid | 0.511 (1.32 V) | 0.563 (1.32 V) | 0.543 (1.32 V) | 0.477 (1.32 V) | 0.459 (1.32 V) | at most 0.6 | slow_cold, 1.32 V, -40 C | 0.0371 |
| supply_common_mode_rejection_mid (V/V) | mid | 0.0634 (1.08 V) | 0.0552 (1.08 V) | 0.0881 (1.08 V) | 0.0493 (1.08 V) | 0.0733 (1.08 V) | at most 0.1 | slow_hot, 1.08 V, 85 C | 0.0119 |
| loop_gain_wide_15mhz (dB) | wide | 15.2 (1.08 V) | 16.9 (1.08 V) | 12.9 (1.08 V) | 17.8 (1.08 V) | 13.9 (1.08 V) | at least 12 | slow_hot, 1.08 V, 85 C | 0.891 |
| loop_gain_wide_15mhz_27c (dB) | wide, 27 C |  | 14.8 (1.08 V) |  | 15.8 (1.08 V) |  | at least 12 | slow_cold, 1.08 V, 27 C | 2.81 |
| loop_gain_wide_15mhz_crossing_slow (dB) | wide, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 |  | 13.5 (1.08 V, 85 C) |  |  |  | at least 12 | slow_cold, 1.08 V, 85 C, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 | 1.51 |
| loop_gain_wide_15mhz_crossing_fast (dB) | wide, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 |  |  |  | 13.1 (1.08 V, 85 C) |  | at least 12 | fast_cold, 1.08 V, 85 C, cap_carea=1.65e-15, cap_cpara=1.1, rsh_rhigh=1700.0, rsh_rppd=286.0, rsh_rsil=7.98 | 1.13 |
| loop_gain_wide_15mhz_sheet_rppd (dB) | wide | 14.8 (1.08 V, rsh_rppd=286.0) |  |  |  |  | at least 12 | typical, 1.08 V, 27 C, rsh_rppd=286.0 | 2.75 |
| loop_gain_wide_15mhz_sheet_rsil (dB) | wide | 15.1 (1.08 V, rsh_rsil=6.02) |  |  |  |  | at least 12 | typical, 1.08 V, 27 C, rsh_rsil=6.02 | 3.14 |
| output_capacitance (pF) | wide | 10.4 (1.32 V) | 10.1 (1.32 V) | 10.7 (1.32 V) | 10.1 (1.32 V) | 10.4 (1.32 V) | at least 4.5 | fast_cold, 1.32 V, -40 C | 5.57 |
| output_capacitance (pF) | narrow | 11.8 (1.08 V) | 11.2 (1.08 V) | 11.9 (1.08 V) | 11.6 (1.08 V) | 12.1 (1.08 V) | at least 4.5 | slow_cold, 1.08 V, -40 C | 6.67 |
| output_capacitance_mid (pF) | mid | 10.5 (1.32 V) | 10.2 (1.32 V) | 10.9 (1.32 V) | 10.2 (1.32 V) | 10.5 (1.32 V) | at least 4.5 | fast_cold, 1.32 V, -40 C | 5.69 |
| output_capacitance_27c (pF) | wide, 27 C |  | 10.5 (1.32 V) |  | 10.3 (1.32 V) |  | at least 4.5 | fast_cold, 1.32 V, 27 C | 5.75 |
| output_capacitance_crossing (pF) | wide, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 |  | 10.2 (1.32 V, -40 C) |  |  |  | at least 4.5 | slow_cold, 1.32 V, -40 C, cap_carea=1.35e-15, cap_cpara=0.9, rsh_rhigh=1020.0, rsh_rppd=234.0, rsh_rsil=6.02 | 5.65 |
| output_capacitance_mismatch (pF, worst of 60 samples) | wide, 1.32 V |  |  |  | 10.1 |  | at least 4.5 | fast_cold, 1.32 V, -40 C, sample 45 | 5.56 |
<!-- END GENERATED range -->

### Narrow range against the mixer

The mixer's resistance is not held to 250 Ohm, and the narrow channel's loop gain must hide a change in it. Bench `source` runs the transimpedance at 1 MHz with the mixer model at 250, 200 and 300 Ohm a side in one deck (the model's resistance is a parameter of the `mixer` subcircuit, 250 Ohm by default), and the narrow loop gain by Tian's method at the OTA gates with the mixer at 250 Ohm. It prints the change of |Zt| at 200 and at 300 Ohm against 250 Ohm, the larger of the two with its sign, |Zt| at 250 Ohm and the loop gain.

Holding the change within ±5 % needs about 11 dB of narrow loop gain. The cascoded OTA reaches it at every point, so both stretch rows are met, at both supplies at every corner and at 27 C beside the slow and fast process. Ra was re-sized for the higher loop gain (4.75 kOhm a side, from 5.86 kOhm).

<!-- BEGIN GENERATED source by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| source_sensitivity_narrow (%) | narrow | -3.46 (1.08 V) | -2.81 (1.08 V) | -4.55 (1.08 V) | -2.58 (1.08 V) | -4.10 (1.08 V) | within ±5 | slow_hot, 1.08 V, 85 C | 0.446 |
| source_sensitivity_narrow_27c (%) | narrow, 27 C |  | -3.59 (1.08 V) |  | -3.27 (1.08 V) |  | within ±5 | slow_cold, 1.08 V, 27 C | 1.41 |
| loop_gain_narrow (dB) | narrow | 15.2 (1.08 V) | 17.4 (1.08 V) | 12.1 (1.08 V) | 18.2 (1.08 V) | 13.3 (1.08 V) | at least 11 | slow_hot, 1.08 V, 85 C | 1.15 |
| loop_gain_narrow_27c (dB) | narrow, 27 C |  | 14.8 (1.08 V) |  | 15.7 (1.08 V) |  | at least 11 | slow_cold, 1.08 V, 27 C | 3.80 |

| Corner, narrow range | Supply | Temperature | zt_200_pct | zt_300_pct | zt_worst_pct | zt_kohm | loop_gain_db |
|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | -3.46 | 2.45 | -3.46 | 7.97 | 15.2 |
| typical | 1.32 V | 27 C | -2.63 | 1.83 | -2.63 | 8.33 | 18.0 |
| slow_cold | 1.08 V | -40 C | -2.81 | 1.96 | -2.81 | 8.91 | 17.4 |
| slow_cold | 1.08 V | 27 C | -3.59 | 2.55 | -3.59 | 8.63 | 14.8 |
| slow_cold | 1.32 V | -40 C | -2.14 | 1.48 | -2.14 | 9.23 | 20.1 |
| slow_cold | 1.32 V | 27 C | -2.69 | 1.88 | -2.69 | 9.05 | 17.8 |
| slow_hot | 1.08 V | 85 C | -4.55 | 3.29 | -4.55 | 8.25 | 12.1 |
| slow_hot | 1.32 V | 85 C | -3.31 | 2.34 | -3.31 | 8.85 | 15.7 |
| fast_cold | 1.08 V | -40 C | -2.58 | 1.80 | -2.58 | 7.50 | 18.2 |
| fast_cold | 1.08 V | 27 C | -3.27 | 2.31 | -3.27 | 7.30 | 15.7 |
| fast_cold | 1.32 V | -40 C | -2.02 | 1.39 | -2.02 | 7.72 | 20.6 |
| fast_cold | 1.32 V | 27 C | -2.52 | 1.75 | -2.52 | 7.59 | 18.4 |
| fast_hot | 1.08 V | 85 C | -4.10 | 2.93 | -4.10 | 7.04 | 13.3 |
| fast_hot | 1.32 V | 85 C | -3.06 | 2.15 | -3.06 | 7.45 | 16.5 |
<!-- END GENERATED source -->

### Stretch rows

The stretch rows are printed and gate nothing. HD3 meets its -50 dBc at every corner. The wide loop gain at typical stays just short of its 24 dB.

<!-- BEGIN GENERATED stretch by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| loop_gain_wide_stretch (dB) | wide | 23.9 |  |  |  |  | at least 24 | typical, 1.2 V, 27 C | **-0.0957 (missed)** |
| hd3_wide_stretch (dBc) | wide | -60.6 | -59.2 | -52.1 | -62.9 | -61.1 | at most -50 | slow_hot, 1.08 V, 85 C | 2.11 |
| loop_gain_mid (dB) | mid | 19.9 (1.08 V) | 22.2 (1.08 V) | 17.2 (1.08 V) | 22.6 (1.08 V) | 17.9 (1.08 V) | at least 11 | slow_hot, 1.08 V, 85 C | 6.16 |
<!-- END GENERATED stretch -->

### Power

Power is the mean supply power over a transient at typical in each range, without the reference current. It includes the negative Miller stage, which spends most of the power that the smaller cross-coupled tail freed.

<!-- BEGIN GENERATED power by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Range | Power (mW) | Limit (mW) | Margin (mW) |
|---|---|---|---|
| wide | 9.67 | at most 11 | 1.33 |
| mid | 9.32 | at most 11 | 1.68 |
| narrow | 9.12 | at most 11 | 1.88 |
<!-- END GENERATED power -->

### Output common mode and headroom

The output common mode is `vcm`, which the bias cell sets from one PTAT current through an rppd string, referenced to vss. It rises about 1 mV/K with the stack of tail, input device and cascode, whose VDSAT is proportional to absolute temperature in this kit, and it is flat over the supply and over the resistor corner. It sits at 0.66 V at typical and 1.2 V in every range (rows `output_common_mode` and `output_common_mode_mid`), 0.58 to 0.61 V at the cold corners and 0.70 to 0.73 V at the hot ones, at both supplies (bench `op` of the headroom run below). A PTAT current switched on in the wide range lifts `vcm` 15 mV there, because the CMFB needs more current from its loads when the sinks draw through Rf. In the mid range the tap shift line carries half again as much, and a copy returns the reference's share of it to `vcm`, so the cross-coupled pair keeps its headroom at its smaller tail. The summing nodes sit at the tail target plus VGS of the input device, 0.45 to 0.56 V (row `input_common_mode`), which leaves the mixer's switches their overdrive.

The rows below read each tail's VDS less VDSAT at the operating point, the loads' VSD less VDSAT at the positive peak of a 0.5 Vppd output, and the input devices, cascodes and cross-coupled devices over the settled periods of the hd3 tone. The device probes behind these rows need the schematic's device names, so they run on the schematic of `ota_core`, whose operating point the C-only extraction shares.

<!-- BEGIN GENERATED headroom by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/headroom.toml op swing budget --out build/datasheet_headroom` at commit 36decef, `ota_core` and `bias` and `fbbank` from the schematic.

| Output common mode (mV) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| wide, 1.08 V | 655 | 596 | 712 | 584 | 698 |
| wide, 1.32 V | 669 | 609 | 729 | 595 | 713 |
| mid, 1.08 V | 649 | 591 | 707 | 577 | 693 |
| mid, 1.32 V | 663 | 603 | 723 | 588 | 708 |
| narrow, 1.08 V | 653 | 589 | 711 | 579 | 701 |
| narrow, 1.32 V | 666 | 601 | 727 | 590 | 716 |

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| tail_headroom (mV) | wide | 62.0 (1.08 V) | 62.4 (1.08 V) | 56.2 (1.08 V) | 65.1 (1.08 V) | 56.8 (1.08 V) | at least 50 | slow_hot, 1.08 V, 85 C | 6.15 |
| tail_headroom (mV) | narrow | 62.9 (1.08 V) | 66.4 (1.08 V) | 57.3 (1.08 V) | 65.6 (1.08 V) | 58.0 (1.08 V) | at least 50 | slow_hot, 1.08 V, 85 C | 7.32 |
| load_headroom (mV) | wide | 124 (1.08 V) | 220 (1.08 V) | 40.1 (1.08 V) | 229 (1.08 V) | 51.0 (1.08 V) | at least 0 | slow_hot, 1.08 V, 85 C | 40.1 |
| load_headroom (mV) | narrow | 133 (1.08 V) | 231 (1.08 V) | 47.8 (1.08 V) | 239 (1.08 V) | 57.0 (1.08 V) | at least 0 | slow_hot, 1.08 V, 85 C | 47.8 |
| input_pair_swing_headroom (mV) | wide | 33.5 (1.08 V) | 44.4 (1.08 V) | 32.8 (1.08 V) | 33.6 (1.08 V) | 24.8 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 4.83 |
| input_pair_swing_headroom_27c (mV) | wide, 27 C |  | 38.1 (1.08 V) |  | 28.8 (1.08 V) |  | at least 20 | fast_cold, 1.08 V, 27 C | 8.80 |
| cascode_swing_headroom (mV) | wide | 40.0 (1.08 V) | 46.3 (1.08 V) | 39.2 (1.08 V) | 39.1 (1.08 V) | 26.2 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 6.16 |
| cascode_swing_headroom_27c (mV) | wide, 27 C |  | 45.5 (1.08 V) |  | 34.6 (1.08 V) |  | at least 20 | fast_cold, 1.08 V, 27 C | 14.6 |
| xc_pair_swing_headroom (mV) | wide | 100 (1.08 V) | 179 (1.08 V) | 99.7 (1.08 V) | 105 (1.08 V) | 25.7 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 5.73 |
| xc_pair_swing_headroom_27c (mV) | wide, 27 C |  | 138 (1.08 V) |  | 64.2 (1.08 V) |  | at least 20 | fast_cold, 1.08 V, 27 C | 44.2 |
| tail_headroom_mid (mV) | mid | 62.8 (1.08 V) | 61.5 (1.08 V) | 57.1 (1.08 V) | 65.5 (1.08 V) | 58.0 (1.08 V) | at least 50 | slow_hot, 1.08 V, 85 C | 7.12 |
| load_headroom_mid (mV) | mid | 134 (1.08 V) | 228 (1.08 V) | 49.4 (1.08 V) | 239 (1.08 V) | 61.5 (1.08 V) | at least 0 | slow_hot, 1.08 V, 85 C | 49.4 |
| input_pair_swing_headroom_mid (mV) | mid | 33.1 (1.08 V) | 44.7 (1.08 V) | 32.3 (1.08 V) | 33.6 (1.08 V) | 24.3 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 4.35 |
| cascode_swing_headroom_mid (mV) | mid | 34.6 (1.08 V) | 41.5 (1.08 V) | 34.9 (1.08 V) | 32.9 (1.08 V) | 21.6 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 1.64 |
| xc_pair_swing_headroom_mid (mV) | mid | 106 (1.08 V) | 184 (1.08 V) | 105 (1.08 V) | 111 (1.08 V) | 31.9 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 11.9 |
| conductance_budget | wide | 0.607 (1.32 V) | 0.650 (1.32 V) | 0.602 (1.32 V) | 0.601 (1.32 V) | 0.554 (1.32 V) | at most 0.8 | slow_cold, 1.32 V, -40 C | 0.150 |
| conductance_budget | narrow | 0.584 (1.32 V) | 0.629 (1.32 V) | 0.569 (1.32 V) | 0.594 (1.32 V) | 0.542 (1.32 V) | at most 0.8 | slow_cold, 1.32 V, -40 C | 0.171 |
| conductance_budget_27c | wide, 27 C |  | 0.631 (1.32 V) |  | 0.581 (1.32 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C | 0.169 |
| conductance_budget_27c | narrow, 27 C |  | 0.602 (1.32 V) |  | 0.568 (1.32 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C | 0.198 |
<!-- END GENERATED headroom -->

### Conductance budget

Bench `budget` of `signoff/headroom.toml` takes the gm and gds of every device at one output from the operating point, with the tap ratio of the sense string, and rebuilds the cancellation ratio from them. The NMOS side enters as the conductance into the cascode's drain with the input device's gate held, gds of the cascode times gds of the input device over the sum of the cascode's gm, gmb and both gds. The table gives every figure it prints at every point, so each term of r can be followed over supply, temperature and process. Conductances are in mS (`_ms`) or µS (`_us`), the feedback resistance in kOhm, and `r_rebuilt` is the tap ratio times the cross-coupled gm over the summed output conductance. Its row `conductance_budget` is in the table above. On the schematic at slow_cold and 1.32 V, `r_rebuilt` is 0.650 where bench `xc` measures 0.649 by Tian's method (`signoff sim` of both configurations at the five corners with `--samples 0`, while designing this revision).

<!-- BEGIN GENERATED budget by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/headroom.toml op swing budget --out build/datasheet_headroom` at commit 36decef, `ota_core` and `bias` and `fbbank` from the schematic.

| Corner, wide range | Supply | Temperature | gm_input_ms | gds_input_us | gm_cascode_ms | gds_cascode_us | g_stack_us | gds_fixed_load_us | gds_cmfb_load_us | gm_cross_ms | gds_cross_us | gds_input_tail_us | gds_cross_tail_us | feedback_kohm | g_feedback_us | g_sense_us | g_load_us | g_out_us | tap_ratio | r_rebuilt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | 52.7 | 2783 | 63.2 | 4147 | 151 | 122 | 237 | 3.28 | 145 | 4241 | 98.9 | 1.09 | 748 | 49.9 | 50.0 | 1503 | 0.252 | 0.549 |
| typical | 1.32 V | 27 C | 53.0 | 2781 | 63.5 | 4143 | 150 | 77.4 | 144 | 3.30 | 146 | 4237 | 98.4 | 1.08 | 754 | 49.9 | 50.0 | 1371 | 0.252 | 0.607 |
| slow_cold | 1.08 V | -40 C | 60.7 | 2826 | 72.2 | 4037 | 132 | 128 | 192 | 3.63 | 132 | 4523 | 113 | 1.23 | 676 | 47.3 | 50.0 | 1358 | 0.227 | 0.606 |
| slow_cold | 1.08 V | 27 C | 51.3 | 2726 | 62.2 | 4083 | 148 | 121 | 227 | 3.14 | 135 | 4187 | 100 | 1.21 | 684 | 45.1 | 50.0 | 1410 | 0.257 | 0.572 |
| slow_cold | 1.32 V | -40 C | 61.0 | 2836 | 72.6 | 4044 | 132 | 86.0 | 126 | 3.66 | 134 | 4527 | 113 | 1.18 | 702 | 47.3 | 50.0 | 1277 | 0.227 | 0.650 |
| slow_cold | 1.32 V | 27 C | 51.6 | 2725 | 62.6 | 4083 | 147 | 76.3 | 137 | 3.17 | 136 | 4182 | 99.4 | 1.18 | 698 | 45.1 | 50.0 | 1289 | 0.257 | 0.631 |
| slow_hot | 1.08 V | 85 C | 44.7 | 2640 | 55.0 | 4095 | 160 | 124 | 280 | 2.78 | 135 | 3948 | 88.6 | 1.21 | 684 | 43.2 | 50.0 | 1477 | 0.280 | 0.526 |
| slow_hot | 1.32 V | 85 C | 44.9 | 2626 | 55.3 | 4088 | 158 | 71.8 | 149 | 2.80 | 137 | 3931 | 87.9 | 1.19 | 692 | 43.2 | 50.0 | 1302 | 0.280 | 0.602 |
| fast_cold | 1.08 V | -40 C | 64.4 | 2950 | 75.3 | 4135 | 136 | 132 | 210 | 3.98 | 154 | 4676 | 113 | 0.969 | 820 | 58.5 | 50.0 | 1560 | 0.218 | 0.555 |
| fast_cold | 1.08 V | 27 C | 54.4 | 2836 | 64.9 | 4156 | 150 | 122 | 245 | 3.42 | 154 | 4291 | 97.8 | 0.974 | 817 | 55.9 | 50.0 | 1594 | 0.246 | 0.527 |
| fast_cold | 1.32 V | -40 C | 64.8 | 2956 | 75.7 | 4139 | 135 | 89.2 | 138 | 4.01 | 155 | 4682 | 113 | 0.963 | 825 | 58.5 | 50.0 | 1451 | 0.218 | 0.601 |
| fast_cold | 1.32 V | 27 C | 54.7 | 2832 | 65.3 | 4150 | 149 | 77.8 | 150 | 3.45 | 155 | 4287 | 97.4 | 0.970 | 820 | 55.9 | 50.0 | 1457 | 0.246 | 0.581 |
| fast_hot | 1.08 V | 85 C | 47.2 | 2739 | 57.5 | 4157 | 162 | 122 | 299 | 3.01 | 154 | 4010 | 85.6 | 0.983 | 811 | 53.6 | 50.0 | 1651 | 0.268 | 0.488 |
| fast_hot | 1.32 V | 85 C | 47.5 | 2727 | 57.8 | 4141 | 160 | 72.5 | 163 | 3.03 | 155 | 3997 | 85.0 | 0.979 | 813 | 53.6 | 50.0 | 1467 | 0.268 | 0.554 |

| Corner, narrow range | Supply | Temperature | gm_input_ms | gds_input_us | gm_cascode_ms | gds_cascode_us | g_stack_us | gds_fixed_load_us | gds_cmfb_load_us | gm_cross_ms | gds_cross_us | gds_input_tail_us | gds_cross_tail_us | feedback_kohm | g_feedback_us | g_sense_us | g_load_us | g_out_us | tap_ratio | r_rebuilt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | 52.8 | 2792 | 63.2 | 4161 | 152 | 121 | 206 | 1.68 | 78.2 | 4236 | 96.1 | 4.75 | 200 | 49.9 | 50.0 | 857 | 0.252 | 0.495 |
| typical | 1.32 V | 27 C | 53.1 | 2789 | 63.6 | 4159 | 151 | 77.0 | 126 | 1.70 | 79.0 | 4232 | 95.7 | 4.75 | 200 | 49.9 | 50.0 | 732 | 0.252 | 0.584 |
| slow_cold | 1.08 V | -40 C | 60.7 | 2827 | 72.2 | 4066 | 133 | 126 | 174 | 1.87 | 67.8 | 4523 | 112 | 5.18 | 184 | 47.3 | 50.0 | 782 | 0.227 | 0.543 |
| slow_cold | 1.08 V | 27 C | 51.4 | 2734 | 62.2 | 4103 | 149 | 120 | 200 | 1.62 | 72.8 | 4183 | 97.3 | 5.22 | 183 | 45.1 | 50.0 | 819 | 0.257 | 0.507 |
| slow_cold | 1.32 V | -40 C | 61.0 | 2838 | 72.6 | 4075 | 133 | 85.1 | 114 | 1.89 | 68.6 | 4527 | 111 | 5.18 | 184 | 47.3 | 50.0 | 683 | 0.227 | 0.629 |
| slow_cold | 1.32 V | 27 C | 51.7 | 2732 | 62.6 | 4105 | 148 | 75.7 | 122 | 1.63 | 73.6 | 4178 | 96.8 | 5.22 | 183 | 45.1 | 50.0 | 696 | 0.257 | 0.602 |
| slow_hot | 1.08 V | 85 C | 44.7 | 2652 | 55.1 | 4100 | 161 | 123 | 242 | 1.44 | 76.3 | 3939 | 85.3 | 5.28 | 181 | 43.2 | 50.0 | 876 | 0.280 | 0.459 |
| slow_hot | 1.32 V | 85 C | 44.9 | 2636 | 55.4 | 4095 | 159 | 71.7 | 131 | 1.45 | 77.1 | 3922 | 84.6 | 5.28 | 181 | 43.2 | 50.0 | 712 | 0.280 | 0.569 |
| fast_cold | 1.08 V | -40 C | 64.4 | 2957 | 75.3 | 4157 | 137 | 130 | 183 | 2.05 | 79.1 | 4674 | 111 | 4.24 | 223 | 58.5 | 50.0 | 861 | 0.218 | 0.518 |
| fast_cold | 1.08 V | 27 C | 54.4 | 2847 | 65.0 | 4163 | 151 | 121 | 210 | 1.76 | 83.0 | 4285 | 95.0 | 4.28 | 221 | 55.9 | 50.0 | 892 | 0.246 | 0.484 |
| fast_cold | 1.32 V | -40 C | 64.8 | 2962 | 75.7 | 4163 | 136 | 88.6 | 121 | 2.07 | 79.9 | 4680 | 111 | 4.24 | 223 | 58.5 | 50.0 | 757 | 0.218 | 0.594 |
| fast_cold | 1.32 V | 27 C | 54.7 | 2842 | 65.3 | 4161 | 150 | 77.6 | 129 | 1.77 | 83.8 | 4282 | 94.6 | 4.28 | 221 | 55.9 | 50.0 | 767 | 0.246 | 0.568 |
| fast_hot | 1.08 V | 85 C | 47.3 | 2751 | 57.5 | 4144 | 162 | 123 | 252 | 1.57 | 86.6 | 4001 | 82.3 | 4.33 | 219 | 53.6 | 50.0 | 946 | 0.268 | 0.444 |
| fast_hot | 1.32 V | 85 C | 47.5 | 2738 | 57.8 | 4132 | 160 | 72.8 | 139 | 1.58 | 87.4 | 3988 | 81.8 | 4.33 | 219 | 53.6 | 50.0 | 781 | 0.268 | 0.542 |
<!-- END GENERATED budget -->

### Crossings of MOS and passive corners

`make crossings` runs benches `xc`, `loop`, `ac` and `hd3` outside CI on the extractions of `ota_core`, `bias` and `fbbank` at ss with the bcs passives, ff with the wcs ones, and sf and fs with both (corners of `sweeps/crossings.toml`), at both supplies and at -40, 27 and 85 C, and at typical with each sheet resistance alone at its 3 sigma value, at both supplies and 27 C. The inner legs of the sense string are rsil, whose wcs sheet moves more than the rppd outer legs, so ff with the wcs passives gives the highest r and ss with the bcs ones the least loop gain. The table is written by `make crossings` alone, and `make datasheet` leaves it as it is. It names the worst point of every figure and every point that misses a limit or a target.

The headroom rows of `signoff/headroom.toml` were run once at the same corners, on the schematic, outside CI. They miss at ss with the bcs passives (the cross-coupled tail 27.1 mV at -40 C and the input device 16.5 mV over the hd3 swing at 85 C, both at 1.08 V) and with rppd alone at -3 sigma (the cascode 18.9 mV at 1.08 V). These figures stand in `signoff/pending`, and `doc/failures.md` gives the cause.

<!-- BEGIN GENERATED crossings by scripts/datasheet.py -->
From `signoff sim -j 8 sweeps/crossings.toml xc loop ac hd3 --out build/crossings` at commit 2e5d39c, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Figure | Range | Worst | Corner | Supply | Temperature | Limit | Margin | Target | Margin to target |
|---|---|---|---|---|---|---|---|---|---|
| xc.ratio | wide | 0.690 | ff_wcs | 1.32 V | -40 C | at most 0.8 | 0.110 | at most 0.7 | 0.00986 |
| xc.ratio | narrow | 0.651 | ff_wcs | 1.32 V | -40 C | at most 0.8 | 0.149 | at most 0.7 | 0.0493 |
| loop.gain_db (dB) | wide | 20.1 | sf_wcs | 1.08 V | 85 C | at least 18 | 2.13 | at least 19.5 | 0.627 |
| ac.bw_mhz (MHz) | wide | 54.1 | fs_bcs | 1.32 V | -40 C | 30 to 55 | 0.910 |  |  |
| ac.bw_mhz (MHz) | narrow | 4.04 | fs_wcs | 1.32 V | 85 C | 3.7 to 6.8 | 0.342 |  |  |
| hd3.hd3_dbc (dBc) | wide | -47.7 | ff_wcs | 1.08 V | 85 C | at most -42 | 5.65 | at most -45 | 2.65 |
| xc.ratio | mid | 0.673 | ff_wcs | 1.32 V | -40 C | at most 0.8 | 0.127 | at most 0.7 | 0.0265 |
| ac.bw_mhz (MHz) | mid | 15.6 | fs_wcs | 1.08 V | 85 C | 15 to 27.5 | 0.624 |  |  |
| hd3.hd3_dbc (dBc) | mid | -46.2 | ff_wcs | 1.08 V | 85 C | at most -42 | 4.17 |  |  |
| loop.gain_15m_db (dB) | wide | 13.0 | sf_wcs | 1.08 V | 85 C | at least 12 | 0.968 |  |  |

0 of 48 points miss a limit and 0 miss a target.
<!-- END GENERATED crossings -->

### Linearity against output amplitude

Bench `hd3` takes an optional parameter `output_peak` (V peak differential, 0.25 V by default, which is the row's 0.5 Vppd) and sets its drive from an AC run for that output at each corner. The sweep below is run at typical and at the corner with the worst `hd3_wide` in the run above. Rows at other amplitudes are judged against the 0.5 Vppd limits by `signoff sim`, so its misses at 0.6 and 0.7 Vppd are expected, because the specification's row holds at 0.5 Vppd only.

<!-- BEGIN GENERATED hd3 by scripts/datasheet.py -->
From `signoff sim -j 8 sweeps/hd3_amplitude.toml hd3 --corner typical,slow_hot --samples 0 --at wide=1 --at output_peak=0.1,0.15,0.2,0.25,0.3,0.35 --out build/datasheet_hd3` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction. The worst `hd3_wide` corner of the run above is slow_hot.

| Output set (Vppd) | typical (dBc) | slow_hot (dBc) |
|---|---|---|
| 0.2 | -76.6 | -69.5 |
| 0.3 | -69.6 | -62.1 |
| 0.4 | -64.6 | -56.7 |
| 0.5 | -60.6 | -52.1 |
| 0.6 | -57.3 | -48.0 |
| 0.7 | -54.4 | -44.3 |
<!-- END GENERATED hd3 -->

### Negative Miller capacitance

`make negcap` runs benches `loop`, `hd3` and `outcap` of `sweeps/negcap.toml` twice on the schematic, outside CI. The first run takes the netlists as built, and the second takes copies in which CNA and CNB are taken out of `ota_core`. The auxiliary pair and its coupling capacitors stay in both, so the difference is the Miller term alone. The corners are typical, ff with the wcs passives at 1.08 V and 85 C (`ff_wcs_hot`, the worst `hd3_wide` point of the crossing sweep) and slow_hot (the worst `hd3_wide` corner of the locked ones). Bench `outcap` opens the main loop at the OTA gates, drives the outputs differentially and reads the net capacitance of each output as the loop sees it, the negative term included. The table is written by `make negcap` alone, and `make datasheet` leaves it as it is.

<!-- BEGIN GENERATED negcap by scripts/datasheet.py -->
With Cn, from `signoff sim -j 8 sweeps/negcap.toml loop hd3 outcap --schematic --samples 0 --out build/negcap/with` at commit c75c40b, `ota_core` and `bias` and `fbbank` from the schematic. Without Cn, from `signoff sim -j 8 sweeps/negcap.toml loop hd3 outcap --schematic --samples 0 -D netlists=build/negcap/netlists --out build/negcap/without` at commit c75c40b with uncommitted changes, `ota_core` and `bias` and `fbbank` from the schematic, with CNA and CNB taken out of the netlist of `ota_core`. The difference is the figure with Cn less the figure without.

| Figure | Corner | Supply | Temperature | With Cn | Without Cn | Difference |
|---|---|---|---|---|---|---|
| wide loop gain at 1 MHz (dB) | typical | 1.2 V | 27 C | 23.8 | 23.9 | -0.108 |
| wide loop gain at 1 MHz (dB) | ff_wcs_hot | 1.08 V | 85 C | 20.1 | 20.2 | -0.0795 |
| wide loop gain at 1 MHz (dB) | slow_hot | 1.08 V | 85 C | 20.1 | 20.2 | -0.0866 |
| wide loop gain at 15 MHz (dB) | typical | 1.2 V | 27 C | 17.7 | 16.7 | +0.983 |
| wide loop gain at 15 MHz (dB) | ff_wcs_hot | 1.08 V | 85 C | 14.9 | 14.0 | +0.831 |
| wide loop gain at 15 MHz (dB) | slow_hot | 1.08 V | 85 C | 14.8 | 13.9 | +0.914 |
| HD3 of the 5 MHz tone at 0.5 Vppd (dBc) | typical | 1.2 V | 27 C | -60.8 | -60.4 | -0.315 |
| HD3 of the 5 MHz tone at 0.5 Vppd (dBc) | ff_wcs_hot | 1.08 V | 85 C | -47.3 | -47.3 | -0.0528 |
| HD3 of the 5 MHz tone at 0.5 Vppd (dBc) | slow_hot | 1.08 V | 85 C | -51.8 | -51.8 | -0.00530 |
| net output capacitance at 15 MHz (pF) | typical | 1.2 V | 27 C | 8.06 | 9.69 | -1.63 |
| net output capacitance at 15 MHz (pF) | ff_wcs_hot | 1.08 V | 85 C | 8.80 | 10.5 | -1.65 |
| net output capacitance at 15 MHz (pF) | slow_hot | 1.08 V | 85 C | 8.58 | 10.3 | -1.68 |
<!-- END GENERATED negcap -->

### Macro

`layout/adavir_tia.py` reads the flat layouts of `ota_core`, `bias` and `fbbank`, places the core at the centre with a bank on each side (the left one mirrored, so the two summing nodes and outputs are mirror images) and the bias cell below the core, and joins them with straight wires. Each net leaves the Metal3 channel line of its block in Metal4 and runs in a Metal5 trunk in the gap beside the core. The script refuses a wire that comes within 0.5 µm of another net's metal on its own layer. Every pin stands on Metal5 at the bottom edge. `signoff run signoff/adavir_tia.toml` checks DRC, LVS against every level of the SPICE top in one netlist, the LEF abstract, and the wide and narrow bandwidths on the extraction of the whole macro at typical. The loop-gain benches stay on the extractions of the blocks, because the macro joins every loop-break pair.

On the macro's extraction at typical the bandwidth is 41.1 MHz in the wide range and 4.92 MHz in the narrow one, against 41.4 and 4.94 MHz on the block extractions alone (`signoff run -j 4 signoff/adavir_tia.toml` on the layout of commit 13b8f10, and the same figures in the `.ci/run` of 2e5d39c).

![Layout of the macro adavir_tia](plots/adavir_tia_layout.png)

### Area

Each area below is the figure `CELL.area_um2` that the LVS check of `signoff run signoff/CELL.toml` writes under "figures" in `build/signoff/CELL/report.json`. `make test` runs those checks, and `make datasheet` takes the figures from the reports that are present. The macro's area is its bounding box, which holds the blocks, the gaps for the trunks and the pin row.

<!-- BEGIN GENERATED area by scripts/datasheet.py -->
From the LVS checks of `signoff run` (`build/signoff/adavir_tia/report.json`, `build/signoff/ota_core/report.json`, `build/signoff/bias/report.json`, `build/signoff/fbbank/report.json`), drawn layout.

| Block | Area (µm²) |
|---|---|
| adavir_tia | 658952 |
| ota_core | 162140 |
| bias | 86173 |
| fbbank | 25460 |
<!-- END GENERATED area -->

## Curves

The curves are drawn by `scripts/plots.py` (`make plots`) from the same runs as the tables, on the three extractions. The transimpedance and the loop gain come from benches `ac` and `stability` at typical in each range, the noise from bench `noise` at the three 85 C corners, all in `build/datasheet_run`. The mid rows of these benches run at both supplies and not at 1.2 V, so the mid curves are drawn at 1.08 V, as their legend and title say. The two-tone and range-switching pictures come from the typical runs of `make records` in `build/records/`, on the model and on the extracted core.

![Transimpedance, all three ranges, typical](plots/transimpedance.png)

![Loop gain and phase, all three ranges, typical](plots/loop_gain.png)

![Input-referred noise, narrow range, 85 C](plots/noise.png)

The noise is from `.noise` with the mixer, load and reference resistors noiseless, so the figure is the TIA's own. The kit's resistors make thermal noise in `.noise` (checked for rppd in the first cut, and for rsil by a scratch `.noise` run of one segment, 9.08 nV/√Hz against 8.98 nV/√Hz for 4kTR).

![HD3 against output amplitude, wide range](plots/hd3_amplitude.png)

The HD3 curve is drawn from the amplitude sweep above, against the output amplitude that the bench measured.

![Layout of ota_core](plots/ota_core_layout.png)

![Mode changes at slow_hot, narrow range](plots/mode_changes.png)

The mode-change picture is drawn from the slow_hot runs of benches `modeswitch`, `overdrive` and `noref` in the narrow range of the datasheet run.

![Two tones at the wide range, typical, model and extracted blocks](plots/two_tone.png)

![Range change under a 2 MHz tone, typical, model and extracted blocks](plots/range_switching.png)

The layout pictures are drawn by `make layout-plot` from the GDS files that `make layout` and `make macro` write.

## Behavioural model

The Verilog-A model `model/adavir_tia.va` has the ports of `adavir_tia`. `make model` compiles it with OpenVAF into `build/model/adavir_tia.osdi`, which a deck loads with `pre_osdi` and instantiates as `N... vdd vss iref wide mid inp inn outp outn adavir_tia_model`. It reads the `wide` and `mid` pins as smoothly switched voltages.

Bench `model` (`python3 -m adavir.modelbench`) fits the parameters at each corner from simulations of the extracted `ota_core` with the extracted bias cell and of the extracted `fbbank` alone in each range, and writes them to `adavir_tia_parameters.spice` in the run's folder. The negative Miller stage is fitted from a run of the cell `negcap` alone (its auxiliary gain, pole and Cn, about -1.5 pF net at each output) and its admittance is taken out of the `ota_core` runs before the output capacitance is fitted, so it is not counted twice. The merged extraction of `ota_core` is flat and holds no `negcap` subcircuit, so that one block run takes the schematic of `negcap`, and the bench says so in its log. It then runs the model and the transistors in the fixture of the other testbenches, in the range that the row's pins select (wide where a row sets none), and prints the bandwidth of each and their difference. The specification's row `model_bandwidth` holds the difference to 8 % in the wide range, and the project rows `model_bandwidth_mid` and `model_bandwidth_narrow` hold it to the same 8 % in the other two. The project row `model_bandwidth_window` holds the model's own wide bandwidth to the channel's 30 to 55 MHz, because the agreement row alone would pass a model that tracks a broken circuit.

In the table below, "transistors" is the extracted `ota_core`, bias cell and banks, and "Verilog-A model" is the model with the parameters fitted at the same corner.

<!-- BEGIN GENERATED model by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Figure | Netlist | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| wide bandwidth (MHz) | transistors | 41.4 | 34.4 | 31.8 | 54.3 | 47.8 |  |  |  |
| mid bandwidth (MHz) | transistors | 19.6 | 16.0 | 15.4 | 25.4 | 23.3 |  |  |  |
| narrow bandwidth (MHz) | transistors | 4.94 | 4.14 | 4.22 | 6.08 | 5.87 |  |  |  |
| model_bandwidth (%) | model against transistors, wide | 1.06 | 2.41 | 0.762 | 1.97 | 2.56 | at most 8 | fast_hot, 1.32 V, 85 C | 5.44 |
| model_bandwidth_window (MHz) | Verilog-A model, wide | 41.0 | 33.6 | 31.6 | 53.2 | 46.6 | 30 to 55 | slow_hot, 1.08 V, 85 C | 1.60 |
| model_bandwidth_mid (%) | model against transistors, mid | 0.358 | 1.02 | 0.242 | 0.135 | 0.318 | at most 8 | slow_cold, 1.08 V, -40 C | 6.98 |
| model_bandwidth_narrow (%) | model against transistors, narrow | 0.614 | 6.39 | 1.68 | 0.361 | 0.540 | at most 8 | slow_cold, 1.08 V, -40 C | 1.61 |
<!-- END GENERATED model -->

The planted fault `tests/faults/bank_polarity.patch` swaps the polarity of the bank's range switches, so a high `wide` pin selects the narrow network. The model fitted from that bank lands at 3.8 to 5.7 MHz over the five corners in the wide range, so `model_bandwidth_window` fails. In the same check the CMFB fault took the output common mode 263 to 698 mV away from its reference after start-up, so `startup_common_mode` fails. Both figures are from `signoff run signoff/adavir.toml --only faults` on the tree of commit d78ea4b, on the patched schematics with the bank still undrawn and the extracted core, with Ca at 3.60 pF. Since the bank is drawn, the patch swaps the switches in its layout as well.

### Two-tone and range-switching records

`make records` runs these at one corner (typical unless `CORNER` says otherwise) and writes `doc/records.md`, which gives every figure with its run. The model's distortion is fitted at each corner to the third harmonic of the whole output side of `ota_core` (gates held, taps driving the pair, outputs swept differentially), so its HD3 at 5 MHz and 0.5 Vppd lands within 0.8 dB of the transistors' at every corner. The figures below are from `make records` at typical, at commit e64cea4, on the extractions of `ota_core`, `bias` and `fbbank`.

| Record | Verilog-A model | Extracted transistors |
|---|---|---|
| HD3, 5 MHz, 0.5 Vppd, wide (dBc) | -60.4 | -60.6 |
| IM3, 4.9 and 5.1 MHz, 0.5 Vppd in total, wide (dBc, lower / upper product) | -64.1 / -64.0 | -63.9 / -63.9 |
| OIP3, wide (dBV rms differential) | +10.9 | +10.9 |

| Range change under a 2 MHz tone | Gain step, model / transistors (dB) | CM excursion, model / transistors (mV) | CM back within 10 mV, model / transistors (us) |
|---|---|---|---|
| wide to mid | +5.64 / +5.64 | 27.9 / 55.7 | 0.016 / 0.180 |
| wide to narrow | +11.82 / +11.77 | 44.2 / 36.9 | 0.020 / 0.056 |
| mid to wide | -5.64 / -5.64 | 26.4 / 31.8 | 0.016 / 0.294 |
| mid to narrow | +6.18 / +6.13 | 21.4 / 28.0 | 0.018 / 0.247 |
| narrow to wide | -11.82 / -11.77 | 42.7 / 11.1 | 0.019 / 0.014 |
| narrow to mid | -6.18 / -6.14 | 33.1 / 20.1 | 0.017 / 0.190 |

The model carries the common-mode loop's speed and the current step of the switched cross-coupled tail legs, both fitted from block runs, so its common-mode excursion at a range edge lies within a factor of 2 of the transistors' on five of the six edges. Its settling does not follow: when a switched leg connects, its gate starts at vss and takes charge from `nb` and from the sink gate, so the transistors' sinks drop out for 100 to 200 ns, while the model blends its parameters smoothly and settles in about 20 ns, against 14 to 294 ns for the transistors. Use the transistors, or bench `modeswitch`, for common-mode transients at a range change.

## Mode changes

Three testbenches show that a range change, an overdriven input or a missing reference cannot leave the TIA latched or biased wrongly. They run at every corner in every range, on the extractions of `ota_core`, `bias` and `fbbank`.

- `modeswitch` moves one range pin once at a peak of a 2 MHz tone (0.25 Vppd in the narrow range), and its rows cover all six changes between the three ranges. A row sets the levels before the edge (`wide`, `mid`) and, where needed, after it (`wide_to`, `mid_to`). By default `wide` toggles and `mid` holds. The range in the table is the change it makes.
- `overdrive` drives a 1 us differential pulse of four times full scale.
- `noref` leaves `iref` held by 1 GOhm alone for 2 us, then the reference returns on a 0.5 us ramp.

Settling is counted to a 10 mV band that must hold for at least 0.5 us before the record ends, so an output that never settles prints no figure and its row fails. The limits of the settling rows are 1 us, and the supply current with the reference open is held to 1 % of the normal current. The second table gives figures that the testbenches print and no row judges.

<!-- BEGIN GENERATED modes by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 36decef, `ota_core` and `bias` and `fbbank` from the C-only extraction.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| range_switch_offset (mV) | wide to narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | fast_hot, 1.32 V, 85 C | 50.0 |
| range_switch_offset (mV) | narrow to wide | below 0.001 | 0.00419 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| range_switch_gain (%) | wide to narrow | -3.33 | 2.94 | -4.47 | -7.25 | -10.7 | within ±25 | fast_hot, 1.32 V, 85 C | 14.3 |
| range_switch_gain (%) | narrow to wide | -0.269 | 14.6 | 8.23 | -9.34 | -10.6 | within ±25 | slow_cold, 1.08 V, -40 C | 10.4 |
| range_switch_common_mode (us) | wide to narrow | 0.0561 | 0.0429 | 0.0366 | 0.0491 | 0.0615 | at most 1 | fast_hot, 1.32 V, 85 C | 0.939 |
| range_switch_common_mode (us) | narrow to wide | 0.0141 | 0.0121 | 0.0701 | 0.0220 | 0.0171 | at most 1 | slow_hot, 1.08 V, 85 C | 0.930 |
| overdrive_recovery (us) | wide | 0.0265 | 0.0251 | 0.0309 | 0.0210 | 0.0287 | at most 1 | slow_hot, 1.08 V, 85 C | 0.969 |
| overdrive_recovery (us) | narrow | 0.126 | 0.147 | 0.135 | 0.102 | 0.102 | at most 1 | slow_cold, 1.08 V, -40 C | 0.853 |
| overdrive_latch (mV) | wide | 0.00302 | 0.0127 | 0.00655 | below 0.001 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| overdrive_latch (mV) | narrow | 0.0113 | 0.0442 | 0.0214 | 0.00294 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| noref_supply (%) | wide | 0.0173 | below 0.001 | 0.0472 | 0.00628 | 0.500 | at most 1 | fast_hot, 1.32 V, 85 C | 0.500 |
| noref_supply (%) | narrow | 0.0183 | 0.00219 | 0.0497 | 0.00645 | 0.521 | at most 1 | fast_hot, 1.32 V, 85 C | 0.479 |
| noref_outputs (mV) | wide | 0.298 | 0.298 | 0.300 | 0.277 | 0.285 | at most 10 | slow_hot, 1.08 V, 85 C | 9.70 |
| noref_outputs (mV) | narrow | 0.342 | 0.419 | 0.351 | 0.331 | 0.319 | at most 10 | slow_cold, 1.08 V, -40 C | 9.58 |
| noref_restart (us) | wide | 0.511 | 0.618 | 0.577 | 0.450 | 0.378 | at most 1 | slow_cold, 1.08 V, -40 C | 0.382 |
| noref_restart (us) | narrow | 0.531 | 0.609 | 0.607 | 0.470 | 0.380 | at most 1 | slow_cold, 1.08 V, -40 C | 0.391 |
| range_switch_offset_mid_wide (mV) | wide to mid | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_hot, 1.08 V, 85 C | 50.0 |
| range_switch_offset_mid_wide (mV) | mid to wide | below 0.001 | 0.00369 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| range_switch_offset_mid_narrow (mV) | mid to narrow | below 0.001 | below 0.001 | 0.00101 | below 0.001 | below 0.001 | at most 50 | slow_hot, 1.08 V, 85 C | 50.0 |
| range_switch_offset_narrow_mid (mV) | narrow to mid | below 0.001 | 0.00145 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| range_switch_gain_mid_wide (%) | wide to mid | -4.57 | 9.49 | 1.87 | -12.6 | -14.2 | within ±25 | fast_hot, 1.32 V, 85 C | 10.8 |
| range_switch_gain_mid_wide (%) | mid to wide | -0.269 | 14.5 | 8.23 | -9.34 | -10.6 | within ±25 | slow_cold, 1.08 V, -40 C | 10.5 |
| range_switch_gain_mid_narrow (%) | mid to narrow | -3.33 | 2.94 | -4.47 | -7.25 | -10.7 | within ±25 | fast_hot, 1.32 V, 85 C | 14.3 |
| range_switch_gain_narrow_mid (%) | narrow to mid | -4.57 | 9.49 | 1.87 | -12.6 | -14.2 | within ±25 | fast_hot, 1.32 V, 85 C | 10.8 |
| range_switch_common_mode_mid_wide (us) | wide to mid | 0.180 | 0.163 | 0.167 | 0.176 | 0.196 | at most 1 | fast_hot, 1.32 V, 85 C | 0.804 |
| range_switch_common_mode_mid_wide (us) | mid to wide | 0.294 | 0.255 | 0.321 | 0.266 | 0.288 | at most 1 | slow_hot, 1.08 V, 85 C | 0.679 |
| range_switch_common_mode_mid_narrow (us) | mid to narrow | 0.247 | 0.227 | 0.254 | 0.236 | 0.256 | at most 1 | fast_hot, 1.32 V, 85 C | 0.744 |
| range_switch_common_mode_narrow_mid (us) | narrow to mid | 0.190 | 0.171 | 0.171 | 0.187 | 0.206 | at most 1 | fast_hot, 1.32 V, 85 C | 0.794 |
| overdrive_recovery_mid (us) | mid | 0.0347 | 0.0445 | 0.0492 | 0.0281 | 0.0311 | at most 1 | slow_hot, 1.08 V, 85 C | 0.951 |
| overdrive_latch_mid (mV) | mid | 0.00505 | 0.0215 | 0.0106 | 0.00127 | below 0.001 | at most 50 | slow_cold, 1.08 V, -40 C | 50.0 |
| noref_supply_mid (%) | mid | 0.0182 | 0.00216 | 0.0493 | 0.00671 | 0.522 | at most 1 | fast_hot, 1.32 V, 85 C | 0.478 |
| noref_outputs_mid (mV) | mid | 0.273 | 0.487 | 0.279 | 0.266 | 0.258 | at most 10 | slow_cold, 1.08 V, -40 C | 9.51 |
| noref_restart_mid (us) | mid | 0.511 | 0.601 | 0.582 | 0.440 | 0.381 | at most 1 | slow_cold, 1.08 V, -40 C | 0.399 |

| Record | Bench | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| tone gain after the edge against before (dB) | modeswitch | wide to mid | 5.64 | 5.61 | 5.49 | 5.70 | 5.67 |
| tone gain after the edge against before (dB) | modeswitch | wide to narrow | 11.8 | 11.1 | 11.0 | 12.2 | 12.0 |
| tone gain after the edge against before (dB) | modeswitch | mid to wide | -5.64 | -5.63 | -5.49 | -5.70 | -5.67 |
| tone gain after the edge against before (dB) | modeswitch | mid to narrow | 6.13 | 5.49 | 5.46 | 6.54 | 6.37 |
| tone gain after the edge against before (dB) | modeswitch | narrow to wide | -11.8 | -11.1 | -11.0 | -12.2 | -12.0 |
| tone gain after the edge against before (dB) | modeswitch | narrow to mid | -6.14 | -5.49 | -5.47 | -6.54 | -6.37 |
| largest common-mode excursion after the edge (mV) | modeswitch | wide to mid | 55.7 | 46.5 | 55.1 | 54.5 | 61.6 |
| largest common-mode excursion after the edge (mV) | modeswitch | wide to narrow | 36.9 | 27.6 | 35.7 | 35.8 | 54.5 |
| largest common-mode excursion after the edge (mV) | modeswitch | mid to wide | 31.8 | 25.7 | 32.1 | 31.7 | 33.6 |
| largest common-mode excursion after the edge (mV) | modeswitch | mid to narrow | 28.0 | 22.1 | 24.8 | 30.4 | 36.7 |
| largest common-mode excursion after the edge (mV) | modeswitch | narrow to wide | 11.1 | 15.5 | 18.4 | 11.0 | 29.1 |
| largest common-mode excursion after the edge (mV) | modeswitch | narrow to mid | 20.1 | 17.3 | 20.4 | 25.0 | 27.3 |
| peak differential swing during the pulse (mV) | overdrive | wide | 813 | 814 | 742 | 778 | 777 |
| peak differential swing during the pulse (mV) | overdrive | mid | 771 | 771 | 686 | 731 | 724 |
| peak differential swing during the pulse (mV) | overdrive | narrow | 753 | 738 | 630 | 717 | 702 |
| output common mode while open (mV) | noref | wide | 7.85 | 0.175 | 16.0 | 1.98 | 46.8 |
| output common mode while open (mV) | noref | mid | 7.96 | 1.52 | 16.5 | 2.56 | 49.6 |
| output common mode while open (mV) | noref | narrow | 8.02 | 1.53 | 16.8 | 4.03 | 51.2 |
<!-- END GENERATED modes -->

The offset and latch rows stay far below their 50 mV bound because the circuit is symmetric and these runs take the nominal sample. The output common mode while open rises with temperature and process speed, from leakage alone.

## Layout

`layout/ota_core.tcl` draws `ota_core` with the kit's Magic device generators from one table of device sizes. The input pair, the cross-coupled pair, the error pair, the CMFB diodes and the negative Miller stage's pair and tails are common-centroid arrays with a dummy unit at each end of every row. The Miller and coupling capacitors of the two sides stand side by side, mirrored, so the output stubs to them match. Each input-pair row has a cascode row directly above it in the same ABBA order, with a group of cascode fingers centred over each group of input fingers, and the cascode nodes `cp` and `cn` rise in mirrored metal3 lines through the input block. The outputs, gates and taps run in mirrored channels on both sides, and every port is labelled on metal3. `make layout` writes the GDS into `build/layout/` and adds the EXTBlock layer that Magic leaves off the rppd resistors. Its area is in "Area" above.

`layout/bias.tcl` and `layout/fbbank.tcl` draw the bias cell and the bank from their own tables with the same row machinery (`layout/rows.tcl`). In the bias cell the summing-node sink pairs (MSA/MSB, MSC/MSD, MSE/MSF), the reference cascodes MN2/MN4 and MPA/MP5 are common-centroid pairs, the `nb` mirror (MN0, MN1, MN3, MA) and the PTAT mirror (MPT, MPN, MPM, MP3) are interleaved along their rows with dummies at the row ends, and the servo pair M9A/M9B stands mirrored, without dummies, in its own well on `es`. Each rppd and rsil group has a dummy piece at both ends, and the three MIM capacitors stand side by side. Devices whose finger width differs from their mirror's stand in rows of their own, so their matching rests on LVS sizes and the cell's own rows. In the bank, Ra and Rc are two pieces each and Rb one, between dummy pieces at both ends of the stack, and the PMOS halves of the range switches sit in wells of their own tied to `sum`. Ca and Cb stand side by side as two columns of three square pieces, which keeps the channels and the `sum` stubs short. The bank is one cell, and the macro places its second copy mirrored.

Every MOS array stands in a substrate ring (NMOS) or a well ring (PMOS). The PMOS arrays and the cascoded input rows get a tie strip across the array every few rows, and any other NMOS array gets a substrate strip wherever its rows would span more than 36 µm, which puts one strip across the middle of the tail array of `ota_core`. Every part of each diffusion then lies within 20 µm of a tie, as the latch-up rules LU.a and LU.b require. The kit's KLayout deck, which `signoff` runs, flags an N+Activ shape under LU.b only where no tie reaches any part of it, so it passes a long row that touches its ring at the ends. `layout/latchup.py` checks every part of N+Activ in PWell against the pSD-PWell ties sized by 20 µm, with the deck's octagonal sizing, and `tests/test_latchup.py` runs it on the GDS of each drawn block and of the macro. At commit 13b8f10 (`python3 layout/latchup.py` on the GDS of `make layout macro`) the farthest N+Activ lies 15.0 µm from a tie in `ota_core` and in the macro, 11.8 µm in the bias cell and 6.3 µm in the bank. The check covers LU.b alone. A scratch run of the same reading of LU.a on the same files found every part of P+Activ in NWell within 20 µm of an n tie.

Magic writes each finger as a device of its own, so `make extract` reads a flattened copy of the GDS and `layout/merge_fingers.py` joins the fingers of each device into one instance with `m`, with the junction areas kept. The kit scales the mismatch of an instance by m·W·L, so a merged device keeps the spread of the schematic's single instance, and every row, the mismatch rows included, is judged on the extraction. At typical this netlist gives the same bandwidth, cancellation ratio and HD3 as Magic's per-finger one to the last printed digit (`signoff sim signoff/adavir.toml ac xc hd3 --corner typical --samples 0` on both netlists), and it runs a transient many times faster.

## Planted faults

Each fault is a patch applied by `signoff run` to a copy of the project, and must turn a passing item into a failing one.

| Patch | Slip | Must fail |
|---|---|---|
| `tests/faults/cmfb_sense_side.patch` | `cmo` taken from the sense side of the CMFB error pair, in the schematic and the layout | `startup_common_mode` |
| `tests/faults/ota_core_input_finger.patch` | the drain of one input-pair unit wired to the other side's cascode node in the layout | `lvs` of `signoff/ota_core.toml` |
| `tests/faults/bank_polarity.patch` | range polarity of the bank swapped, in the schematic and the layout | `model_bandwidth_window` |
| `tests/faults/negcap_same_side.patch` | each Miller capacitor taken to the auxiliary drain of its own side, in the schematic and the layout, so it adds to the output's load | `loop_gain_wide_15mhz` |
| `tests/faults/mid_switch_polarity.patch` | the gates of the bank's mid-range transmission gate swapped, in the schematic and the layout, so Rc is open in the mid range | `function_mid_typical` |
| `tests/faults/fbbank_switch_crossed.patch` | the NMOS and PMOS gates of the bank's wide switch crossed in the layout alone | `lvs` of `signoff/fbbank.toml` |

## Open items

Items that are not met or not built stand in `signoff/pending`. The list below is copied from it by `scripts/datasheet.py`. The stretch rows, the narrow range against the mixer and the crossings above are printed as unmet where they miss, with their figures.

<!-- BEGIN GENERATED pending by scripts/datasheet.py -->
| Item | Reason |
|---|---|
| `stretch_rows` | loop_gain_wide_stretch 23.904 dB at typical against 24 dB (make datasheet run at commit 36decef, extractions of ota_core, bias and fbbank). The negative Miller stage lifts the loop gain above 5 MHz and not at 1 MHz, and one more finger on the cross-coupled tail would take r at the ff and wcs crossing above the 0.70 centre. The stretch HD3 row is met (-52.1 dBc at worst, slow_hot). |
| `headroom_crossings` | On the schematic at the corners of sweeps/crossings.toml (benches op and swing of signoff/headroom.toml, both supplies, -40, 27 and 85 C, run once outside CI), the cross-coupled tail keeps 27.1 mV over VDSAT at ss with the bcs passives, -40 C, 1.08 V, wide, and the OTA tail 43.0 mV there at 85 C, against 50 mV. The input device keeps 16.5 mV over the hd3 swing at ss with the bcs passives, 85 C, 1.08 V, against 20 mV. With rppd alone at -3 sigma at typical, 1.08 V, the OTA tail keeps 47.0 mV and the cascode 18.9 mV. The PTAT current of the stack targets cancels the resistor corner only to first order, because its VGS difference falls as the current rises. Every locked corner meets these rows in CI. They were not run at these corners for the mid range. |
| `hd3_stretch_crossings` | hd3_wide_stretch (-50 dBc) is met on every locked corner (-52.1 dBc at slow_hot, make datasheet at 36decef), but the crossing sweep gives -47.7 dBc at ff MOS with the wcs passives, 1.08 V, 85 C (make crossings at 2e5d39c, on the three extractions). make negcap gives -47.3 dBc there with and without the Miller capacitors, so HD3 at that point comes from the pairs' headroom at 1.08 V and 85 C, which one recorded attempt (the negative Miller stage) does not reach. |
<!-- END GENERATED pending -->
