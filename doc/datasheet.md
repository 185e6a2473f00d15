# Adavir TIA datasheet

Adavir is a fully differential baseband transimpedance amplifier for one I or Q path of a current-mode passive-mixer receiver. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. The mixer's output current enters the two summing nodes, and the amplifier turns it into a differential output voltage through its own feedback network. The `wide` pin selects a wide channel (2 kOhm differential, 40 MHz) or a narrow one (8 kOhm, 5 MHz).

A one-stage OTA with an NMOS input pair, NMOS cascodes and PMOS loads holds the summing nodes at a virtual ground. The cascodes take the input devices' own conductance out of the output node, so the PMOS loads, the feedback network and the sense string set the loaded output resistance. A cross-coupled NMOS pair at the OTA outputs cancels 44 to 69 % of that conductance over the whole operating range, which sets the loop gain that a one-stage amplifier reaches against its own feedback resistors. Its gates are driven from taps on the common-mode sense string, whose inner legs are rsil so that the tap ratio rises with temperature as the pair's gm falls. A continuous-time CMFB loop with a resistive sense string and a differential error pair drives part of the PMOS loads.

The bias cell mirrors the reference current to every tail and holds the stack of tail, input device and cascode at their margins. One PTAT current, the VGS difference of two NMOS devices over an rppd and rsil resistor, feeds rppd strings that set the output common mode (`vcm`), the tail's drain target and the input device's drain target. Each of these is a ratio of like resistors, so it follows VDSAT with temperature and ignores the resistor corner, and it is referenced to vss, so it is flat over the supply. A replica of the cascode sets its gate. A small servo compares the OTA's tail with its target and drives the sinks on the summing nodes, so the summing nodes sit at the tail target plus VGS of the input device, in either range.

## Symbol and pins

```
                 ┌──────────────────────┐
      inp ──────►│                      ├──────► outp
      inn ──────►│      adavir_tia      ├──────► outn
     iref ──────►│                      │
     wide ──────►│                      │
                 └───────┬──────┬───────┘
                        vdd    vss
```

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | input, current | summing nodes, to the mixer outputs |
| `outp`, `outn` | output, voltage | differential output, common mode 0.66 V at typical, set by the bias cell's replica |
| `wide` | input, CMOS | high selects the wide channel, low the narrow one |
| `iref` | input, current | 50 µA reference current into the bias cell |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | |

The product top is the SPICE subcircuit `adavir_tia` (`spice/adavir_tia.spice`) with the port order `vdd vss iref wide inp inn outp outn`.

## Block diagram

```
             mixer (bench)                          fbbank, one a side
   i_sig  ┌── 250 Ω ── inp ───────────┬──── Ra ─────────────┬──── outp ── 1 pF, 20 kΩ
   ──►    │   20 pF      │            ├── TG ── Rb (wide)   │
          │              │            ├──────── Ca          │
          │              │            └── TG ── Cb (narrow) │
          │          ┌───┴──────────── ota_core ───────────┴──┐
          │          │ ota     NMOS pair with NMOS cascodes,  │
          │          │         NMOS tail, PMOS loads          │
          │          │ xcpair  NMOS pair, gates from the taps │
          │          │         of the opposite side           │
          │          │ cmfb    sense string with taps,        │
          │          │         NMOS error pair, cmo diode     │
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
| Cross-coupled pair | `xcpair` | M3A/M3B, tail M4A with the wide-only branch M4B |
| CMFB | `cmfb` | sense string R1A, R2A, R5A, R5B, R2B, R1B with bypass C1A to C2B, error pair M5A/M5B, diode loads M7A/M7B, PTAT tap shift M8A to M8C |
| Bias | `bias` | reference mirror, cascoded `pb` and `pk` lines, PTAT current, common-mode and stack targets, cascode replica MCR, tail servo M9A/M9B, summing-node sinks MSA to MSD |
| Feedback bank | `fbbank` | Ra and Ca always in the loop, Rb (wide) and Cb (narrow) through transmission gates |

`ota`, `xcpair` and `cmfb` form `ota_core`, which is drawn in Magic. The bias cell and the two banks are schematics in this revision.

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply `vdd` | 1.08 to 1.32 V at every process corner |
| Temperature | -40 to 85 C |
| Reference current `iref` | 50 µA into `iref`, fed from its own supply with 1 MOhm in parallel, so the figures for power exclude it |
| `wide` levels | `vdd` for the wide channel, `vss` for the narrow one, driven through 1 kOhm |
| `wide` edges | static, except in bench `modeswitch`, which toggles the pin once at a tone peak |
| Source | mixer model, 250 Ohm from each summing node to a floating common node and 20 pF from each summing node to `vss` |
| Load | 1 pF and 20 kOhm from each output to `vss` |
| Output swing | 0.5 Vppd at 5 MHz for the linearity row |

The five corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). Resistors, capacitors and HBTs take the kit's wcs models at the slow corners and its bcs models at the fast ones. Mismatch rows use 60 fixed-seed samples of the kit's statistical models, untrimmed.

The locked corners pair the slow process with 1.08 V and the fast one with 1.32 V. The project's operating-range rows add the other supply at every corner, and 27 C beside the slow and fast process, because the cancellation ratio peaks between the temperature ends. The hot corners share the cold corners' process, resistor and capacitor models, so their 27 C points would repeat the same runs. Further project rows give the slow corners the bcs sheet resistances and capacitance and the fast corners the wcs ones, and move each sheet resistance alone to its 3 sigma value at typical, through the kit's own model parameters. The other crossings, with sf and fs, run outside CI (see "Crossings of MOS and passive corners").

Range switching while a signal is present, overdrive recovery and the behaviour with the reference current missing are project rows, not rows of the specification, and are given in "Mode changes" below.

## Results over corners

Every figure in the tables of this section comes from transistors. `ota_core` is its C-only Magic extraction with the fingers of each device merged (`make extract`), and the bias cell and the banks are their xschem schematics. The tables between the `generated` markers are written by `scripts/datasheet.py` (`make datasheet`, and `make crossings` for the crossings table) from the `spec/values.csv` and the logs that `signoff sim` leaves in each run folder, and are never edited by hand. Each table names the command and commit of its run.

Each row is judged at the corners listed in its own entry, so a blank cell is a corner where the row is not judged. The rows of the behavioural model, of bench `source` and of the mode-change testbenches come from the same run but are given in their own sections further down. A mismatch row gives the worst of its 60 samples. Where a row has more than one point at a corner (both supplies, or 27 C as well), the cell gives the worst of them and names it in parentheses. The worst point column names the corner, supply and temperature of the value nearest the limit, and the margin is its distance to the limit in the row's unit. A negative margin is a missed row, and "incomplete" marks a row with a corner or point that left no figure.

<!-- BEGIN GENERATED corners by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| bw_wide (MHz) | wide | 40.6 | 43.2 | 33.3 | 49.5 | 38.4 | 30 to 55 | slow_hot, 1.08 V, 85 C | 3.34 |
| loop_gain_wide (dB) | wide | 20.3 | 20.4 | 18.6 | 22.4 | 19.8 | at least 18 | slow_hot, 1.08 V, 85 C | 0.574 |
| hd3_wide (dBc) | wide | -51.0 | -48.5 | -47.9 | -52.6 | -50.6 | at most -42 | slow_hot, 1.08 V, 85 C | 5.87 |
| bw_narrow (MHz) | narrow | 5.00 | 5.08 | 4.33 | 5.82 | 5.10 | 3.7 to 6.8 | slow_hot, 1.08 V, 85 C | 0.632 |
| noise_narrow (pA/rtHz) | narrow, 85 C | 6.90 |  | 7.23 |  | 6.54 | at most 14 | slow_hot, 1.08 V, 85 C | 6.77 |
| loop_gain_mismatch (dB, worst of 60 samples) | wide |  | 20.0 | 18.2 |  |  | at least 15 | slow_hot, 1.08 V, 85 C, sample 47 | 3.19 |
| cancellation_mismatch (worst of 60 samples) | wide |  |  |  | 0.781 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 5 | 0.0190 |
| cancellation_mismatch (worst of 60 samples) | narrow |  |  |  | 0.769 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 5 | 0.0309 |
| latch_differential_mismatch (mV, worst of 60 samples) | wide |  |  |  | 3.45 |  | at most 200 | fast_cold, 1.32 V, -40 C, sample 38 | 197 |
| latch_differential_mismatch (mV, worst of 60 samples) | narrow |  |  |  | 9.15 |  | at most 200 | fast_cold, 1.32 V, -40 C, sample 38 | 191 |
| latch_common_mode_mismatch (mV, worst of 60 samples) | wide |  |  |  | 12.8 |  | at most 50 | fast_cold, 1.32 V, -40 C, sample 52 | 37.2 |
| latch_common_mode_mismatch (mV, worst of 60 samples) | narrow |  |  |  | 19.8 |  | at most 50 | fast_cold, 1.32 V, -40 C, sample 52 | 30.2 |
| power (mW) | wide | 10.0 |  |  |  |  | at most 11 | typical, 1.2 V, 27 C | 1.00 |
| power (mW) | narrow | 9.72 |  |  |  |  | at most 11 | typical, 1.2 V, 27 C | 1.28 |
| function_typical (%) | wide | 1.41 |  |  |  |  | within ±15 | typical, 1.2 V, 27 C | 13.6 |
| function_typical (%) | narrow | 1.89 |  |  |  |  | within ±15 | typical, 1.2 V, 27 C | 13.1 |
| function (%) | wide | 1.41 | 12.1 | 11.0 | -7.60 | -8.71 | within ±25 | slow_cold, 1.08 V, -40 C | 12.9 |
| function (%) | narrow | 1.89 | 9.53 | 4.50 | -1.73 | -6.76 | within ±25 | slow_cold, 1.08 V, -40 C | 15.5 |
| phase_margin_differential (deg) | wide | 93.3 | 91.2 | 96.1 | 91.2 | 94.8 | at least 45 | slow_cold, 1.08 V, -40 C | 46.2 |
| phase_margin_differential (deg) | narrow | 121 | 107 | 121 | 121 | 138 | at least 45 | slow_cold, 1.08 V, -40 C | 61.6 |
| phase_margin_common_mode (deg) | wide | 80.8 | 86.7 | 87.5 | 76.4 | 75.9 | at least 45 | fast_hot, 1.32 V, 85 C | 30.9 |
| phase_margin_common_mode (deg) | narrow | 69.1 | 76.8 | 74.4 | 65.2 | 62.5 | at least 45 | fast_hot, 1.32 V, 85 C | 17.5 |
| startup_common_mode (mV) | wide | 6.92 | 11.6 | 5.56 | 9.62 | 2.79 | at most 30 | slow_cold, 1.08 V, -40 C | 18.4 |
| startup_common_mode (mV) | narrow | 15.4 | 17.1 | 14.9 | 16.5 | 13.8 | at most 30 | slow_cold, 1.08 V, -40 C | 12.9 |
| startup_differential (mV) | wide | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | fast_cold, 1.32 V, -40 C | 50.0 |
| startup_differential (mV) | narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | typical, 1.2 V, 27 C | 50.0 |
<!-- END GENERATED corners -->

In this run every binding row is met at every locked corner. The thinnest margins are the wide loop gain at slow_hot and the project's cancellation guard at typical.

Before the layout, the same command on the schematic with estimated wire loads (project commit e0ef42f, with the bank and tap capacitors of that time, Ca 2.36 pF, Cb 2.92 pF and C1 1.16 pF) gave bw_wide 33.1 to 51.1 MHz, bw_narrow 4.26 to 5.92 MHz, a wide loop gain of 18.7 to 21.6 dB, HD3 -45.5 dBc at fast_hot, r from 0.750 to 0.791, 18.4 dB as the least loop gain of 60 samples at slow_hot and 0.757 as the worst r of 60 samples at fast_cold. The drawn wiring (about 1.13 pF on each output) moved the bandwidth, so the capacitors were re-centred on the extraction (`doc/failures.md`).

### Operating range

These project rows hold the specification's limits, and the project's design-centre targets, at both supplies at every corner and at 27 C beside the slow and fast process. Each row names its worst point. The cancellation ratio also has a 60-sample row at its worst nominal point (slow_hot's models at 1.32 V), where the worst of 60 samples is 0.797.

The summing nodes hold about 38 pF each (20 pF of the mixer model and the input pair's gate), which sets the feedback factor above 5 MHz and the wide bandwidth at slow_hot. This revision did not resize the input pair, so that budget is unchanged but for the drains of the larger summing-node sinks (18.7 um against 14.4 um of width). The loop gain was won back from the OTA's own gain instead (larger sinks and tap level shift, fixed loads at L = 2 um), and the cancellation ratio was held by the vdd-referenced common mode and by the tap legs' mix of resistor kinds. `doc/failures.md` records each attempt.

<!-- BEGIN GENERATED range by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| cancellation_range | wide | 0.782 (1.32 V) | 0.776 (1.32 V) | 0.794 (1.32 V) | 0.776 (1.32 V) | 0.780 (1.32 V) | at most 0.8 | slow_hot, 1.32 V, 85 C | 0.00639 |
| cancellation_range | narrow | 0.766 (1.32 V) | 0.753 (1.32 V) | 0.774 (1.32 V) | 0.764 (1.32 V) | 0.774 (1.32 V) | at most 0.8 | fast_hot, 1.32 V, 85 C | 0.0256 |
| cancellation_range_27c | wide, 27 C |  | 0.792 (1.32 V) |  | 0.785 (1.32 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C | 0.00846 |
| cancellation_range_27c | narrow, 27 C |  | 0.770 (1.32 V) |  | 0.777 (1.32 V) |  | at most 0.8 | fast_cold, 1.32 V, 27 C | 0.0231 |
| cancellation_target | wide | 0.782 (1.32 V) | 0.776 (1.32 V) | 0.794 (1.32 V) | 0.776 (1.32 V) | 0.780 (1.32 V) | at most 0.78 | slow_hot, 1.32 V, 85 C | **-0.0136 (missed)** |
| cancellation_target | narrow | 0.766 (1.32 V) | 0.753 (1.32 V) | 0.774 (1.32 V) | 0.764 (1.32 V) | 0.774 (1.32 V) | at most 0.78 | fast_hot, 1.32 V, 85 C | 0.00556 |
| cancellation_target_27c | wide, 27 C |  | 0.792 (1.32 V) |  | 0.785 (1.32 V) |  | at most 0.78 | slow_cold, 1.32 V, 27 C | **-0.0115 (missed)** |
| cancellation_target_27c | narrow, 27 C |  | 0.770 (1.32 V) |  | 0.777 (1.32 V) |  | at most 0.78 | fast_cold, 1.32 V, 27 C | 0.00309 |
| loop_gain_wide_range (dB) | wide | 19.8 (1.08 V) | 20.4 (1.08 V) | 18.6 (1.08 V) | 21.4 (1.08 V) | 19.1 (1.08 V) | at least 18 | slow_hot, 1.08 V, 85 C | 0.574 |
| loop_gain_wide_range_27c (dB) | wide, 27 C |  | 19.6 (1.08 V) |  | 20.4 (1.08 V) |  | at least 18 | slow_cold, 1.08 V, 27 C | 1.63 |
| loop_gain_wide_target (dB) | wide | 19.8 (1.08 V) | 20.4 (1.08 V) | 18.6 (1.08 V) | 21.4 (1.08 V) | 19.1 (1.08 V) | at least 18.5 | slow_hot, 1.08 V, 85 C | 0.0736 |
| bw_wide_range (MHz) | wide | 40.3 (1.08 V) | 44.2 (1.32 V) | 33.3 (1.08 V) | 49.5 (1.32 V) | 38.1 (1.08 V) | 30 to 55 | slow_hot, 1.08 V, 85 C | 3.34 |
| bw_wide_range_27c (MHz) | wide, 27 C |  | 37.8 (1.08 V) |  | 43.4 (1.32 V) |  | 30 to 55 | slow_cold, 1.08 V, 27 C | 7.82 |
| bw_wide_target (MHz) | wide | 40.3 (1.08 V) | 43.2 (1.08 V) | 33.3 (1.08 V) | 48.8 (1.08 V) | 38.1 (1.08 V) | at least 31 | slow_hot, 1.08 V, 85 C | 2.34 |
| bw_narrow_range (MHz) | narrow | 4.97 (1.32 V) | 4.98 (1.32 V) | 4.25 (1.32 V) | 5.90 (1.08 V) | 5.10 (1.32 V) | 3.7 to 6.8 | slow_hot, 1.32 V, 85 C | 0.548 |
| bw_narrow_range_27c (MHz) | narrow, 27 C |  | 4.60 (1.32 V) |  | 5.49 (1.08 V) |  | 3.7 to 6.8 | slow_cold, 1.32 V, 27 C | 0.898 |
| hd3_wide_range (dBc) | wide | -49.5 (1.08 V) | -48.5 (1.08 V) | -47.9 (1.08 V) | -50.8 (1.08 V) | -47.8 (1.08 V) | at most -42 | fast_hot, 1.08 V, 85 C | 5.82 |
| hd3_wide_range_27c (dBc) | wide, 27 C |  | -48.0 (1.08 V) |  | -50.3 (1.08 V) |  | at most -42 | slow_cold, 1.08 V, 27 C | 6.04 |
| phase_margin_differential_range (deg) | wide | 93.2 (1.32 V) | 90.2 (1.32 V) | 95.4 (1.32 V) | 91.2 (1.32 V) | 94.8 (1.32 V) | at least 45 | slow_cold, 1.32 V, -40 C | 45.2 |
| phase_margin_differential_range (deg) | narrow | 121 (1.32 V) | 107 (1.08 V) | 120 (1.32 V) | 121 (1.32 V) | 138 (1.32 V) | at least 45 | slow_cold, 1.08 V, -40 C | 61.6 |
| phase_margin_common_mode_range (deg) | wide | 78.8 (1.32 V) | 81.1 (1.32 V) | 81.2 (1.32 V) | 76.4 (1.32 V) | 75.9 (1.32 V) | at least 45 | fast_hot, 1.32 V, 85 C | 30.9 |
| phase_margin_common_mode_range (deg) | narrow | 67.3 (1.32 V) | 71.7 (1.32 V) | 69.4 (1.32 V) | 65.2 (1.32 V) | 62.5 (1.32 V) | at least 45 | fast_hot, 1.32 V, 85 C | 17.5 |
| phase_margin_differential_range_27c (deg) | wide, 27 C |  | 92.7 (1.32 V) |  | 92.7 (1.32 V) |  | at least 45 | slow_cold, 1.32 V, 27 C | 47.7 |
| phase_margin_differential_range_27c (deg) | narrow, 27 C |  | 114 (1.08 V) |  | 129 (1.32 V) |  | at least 45 | slow_cold, 1.08 V, 27 C | 68.5 |
| phase_margin_common_mode_range_27c (deg) | wide, 27 C |  | 81.2 (1.32 V) |  | 76.0 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 31.0 |
| phase_margin_common_mode_range_27c (deg) | narrow, 27 C |  | 70.5 (1.32 V) |  | 63.6 (1.32 V) |  | at least 45 | fast_cold, 1.32 V, 27 C | 18.6 |
| cancellation_mismatch_worst_point (worst of 60 samples) | wide, 1.32 V |  |  | 0.797 |  |  | at most 0.8 | slow_hot, 1.32 V, 85 C, sample 48 | 0.00255 |
| startup_common_mode_range (mV) | wide | 8.24 (1.08 V) | 11.6 (1.08 V) | 5.56 (1.08 V) | 12.0 (1.08 V) | 5.30 (1.08 V) | at most 30 | fast_cold, 1.08 V, -40 C | 18.0 |
| startup_common_mode_range (mV) | narrow | 16.4 (1.08 V) | 17.1 (1.08 V) | 14.9 (1.08 V) | 18.6 (1.08 V) | 15.8 (1.08 V) | at most 30 | fast_cold, 1.08 V, -40 C | 11.4 |
| startup_common_mode_range_27c (mV) | wide, 27 C |  | 8.12 (1.08 V) |  | 8.11 (1.08 V) |  | at most 30 | slow_cold, 1.08 V, 27 C | 21.9 |
| startup_common_mode_range_27c (mV) | narrow, 27 C |  | 15.7 (1.08 V) |  | 16.7 (1.08 V) |  | at most 30 | fast_cold, 1.08 V, 27 C | 13.3 |
| startup_differential_range (mV) | wide | below 0.001 (1.32 V) | below 0.001 (1.32 V) | below 0.001 (1.08 V) | below 0.001 (1.32 V) | below 0.001 (1.08 V) | at most 50 | typical, 1.32 V, 27 C | 50.0 |
| startup_differential_range (mV) | narrow | below 0.001 (1.08 V) | below 0.001 (1.08 V) | below 0.001 (1.32 V) | below 0.001 (1.08 V) | below 0.001 (1.08 V) | at most 50 | fast_cold, 1.08 V, -40 C | 50.0 |
| startup_differential_range_27c (mV) | wide, 27 C |  | below 0.001 (1.32 V) |  | below 0.001 (1.08 V) |  | at most 50 | fast_cold, 1.08 V, 27 C | 50.0 |
| startup_differential_range_27c (mV) | narrow, 27 C |  | below 0.001 (1.08 V) |  | below 0.001 (1.32 V) |  | at most 50 | slow_cold, 1.08 V, 27 C | 50.0 |
<!-- END GENERATED range -->

### Narrow range against the mixer

The mixer's resistance is not held to 250 Ohm, and the narrow channel's loop gain is too low to hide a change in it. Bench `source` runs the transimpedance at 1 MHz with the mixer model at 250, 200 and 300 Ohm a side in one deck (the model's resistance is a parameter of the `mixer` subcircuit, 250 Ohm by default), and the narrow loop gain by Tian's method at the OTA gates with the mixer at 250 Ohm. It prints the change of |Zt| at 200 and at 300 Ohm against 250 Ohm, the larger of the two with its sign, |Zt| at 250 Ohm and the loop gain.

Holding the change within ±5 % needs about 11 dB of narrow loop gain, which this revision does not reach. Both rows are therefore stretch rows, printed and gating nothing, at both supplies at every corner and at 27 C beside the slow and fast process. The revision that holds the wide range over the supply took the narrow loop gain at slow_hot and 1.08 V from 6.3 to 5.9 dB. Ra was not re-sized, because the narrow transimpedance moved toward its nominal value (+1.9 % of 8 kOhm at typical, from +6.0 %, bench `tran`).

<!-- BEGIN GENERATED source by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| source_sensitivity_narrow (%) | narrow | -6.56 (1.08 V) | -6.38 (1.08 V) | -7.32 (1.08 V) | -5.62 (1.08 V) | -6.65 (1.08 V) | within ±5 | slow_hot, 1.08 V, 85 C | **-2.32 (missed)** |
| source_sensitivity_narrow_27c (%) | narrow, 27 C |  | -6.79 (1.08 V) |  | -6.02 (1.08 V) |  | within ±5 | slow_cold, 1.08 V, 27 C | **-1.79 (missed)** |
| loop_gain_narrow (dB) | narrow | 7.36 (1.08 V) | 7.67 (1.08 V) | 5.88 (1.08 V) | 9.28 (1.08 V) | 7.19 (1.08 V) | at least 11 | slow_hot, 1.08 V, 85 C | **-5.12 (missed)** |
| loop_gain_narrow_27c (dB) | narrow, 27 C |  | 6.89 (1.08 V) |  | 8.43 (1.08 V) |  | at least 11 | slow_cold, 1.08 V, 27 C | **-4.11 (missed)** |

| Corner, narrow range | Supply | Temperature | zt_200_pct | zt_300_pct | zt_worst_pct | zt_kohm | loop_gain_db |
|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | -6.56 | 4.91 | -6.56 | 8.06 | 7.36 |
| typical | 1.32 V | 27 C | -6.17 | 4.58 | -6.17 | 8.27 | 8.12 |
| slow_cold | 1.08 V | -40 C | -6.38 | 4.75 | -6.38 | 8.81 | 7.67 |
| slow_cold | 1.08 V | 27 C | -6.79 | 5.10 | -6.79 | 8.65 | 6.89 |
| slow_cold | 1.32 V | -40 C | -5.83 | 4.29 | -5.83 | 9.14 | 8.78 |
| slow_cold | 1.32 V | 27 C | -6.31 | 4.69 | -6.31 | 8.93 | 7.81 |
| slow_hot | 1.08 V | 85 C | -7.32 | 5.55 | -7.32 | 8.42 | 5.88 |
| slow_hot | 1.32 V | 85 C | -6.89 | 5.19 | -6.89 | 8.68 | 6.69 |
| fast_cold | 1.08 V | -40 C | -5.62 | 4.13 | -5.62 | 7.70 | 9.28 |
| fast_cold | 1.08 V | 27 C | -6.02 | 4.46 | -6.02 | 7.57 | 8.43 |
| fast_cold | 1.32 V | -40 C | -5.22 | 3.81 | -5.22 | 7.89 | 10.1 |
| fast_cold | 1.32 V | 27 C | -5.69 | 4.19 | -5.69 | 7.74 | 9.11 |
| fast_hot | 1.08 V | 85 C | -6.65 | 4.99 | -6.65 | 7.34 | 7.19 |
| fast_hot | 1.32 V | 85 C | -6.34 | 4.73 | -6.34 | 7.50 | 7.78 |
<!-- END GENERATED source -->

### Stretch rows

The stretch rows are printed and gate nothing. Both specification stretch rows are unmet in this revision. The narrow-range stretch rows are in the section above.

<!-- BEGIN GENERATED stretch by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| loop_gain_wide_stretch (dB) | wide | 20.3 |  |  |  |  | at least 24 | typical, 1.2 V, 27 C | **-3.70 (missed)** |
| hd3_wide_stretch (dBc) | wide | -51.0 | -48.5 | -47.9 | -52.6 | -50.6 | at most -50 | slow_hot, 1.08 V, 85 C | **-2.13 (missed)** |
<!-- END GENERATED stretch -->

### Power

Power is the mean supply power over a transient at typical, without the reference current.

<!-- BEGIN GENERATED power by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Range | Power (mW) | Limit (mW) | Margin (mW) |
|---|---|---|---|
| wide | 10.0 | at most 11 | 1.00 |
| narrow | 9.72 | at most 11 | 1.28 |
<!-- END GENERATED power -->

### Output common mode and headroom

The output common mode follows the VGS of a replica of the input device, fed by an 8 kOhm resistor from vdd through a switch that opens without a reference. Over process and temperature it follows the NMOS threshold, squeezed toward its centre, so every tail keeps its VDS. About half of a supply step reaches it, so the PMOS loads keep most of their VSD and their conductance, and with it the cancellation ratio, moves less with the supply. At typical it sits at 0.70 V at 1.08 V and 0.83 V at 1.32 V (0.767 V at 1.2 V, wide, from `signoff sim signoff/headroom.toml op --corner typical --at vdd=1.2 --samples 0`), above the 0.66 V that the specification names. The tails' headroom at slow_hot and 1.08 V sets its floor, and the supply tracking lifts it at the higher supplies, so this stands in `signoff/pending` as a figure not met. The device probes behind these rows need the schematic's device names, so they run on the schematic of `ota_core`, whose operating point the C-only extraction shares.

<!-- BEGIN GENERATED headroom by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/headroom.toml op swing budget --out build/datasheet_headroom` at commit 2ee860f, `ota_core` and `bias` and `fbbank` from the schematic.

| Output common mode (mV) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| wide, 1.08 V | 700 | 729 | 696 | 705 | 670 |
| wide, 1.32 V | 833 | 856 | 829 | 836 | 805 |
| narrow, 1.08 V | 708 | 734 | 705 | 711 | 681 |
| narrow, 1.32 V | 841 | 862 | 839 | 842 | 816 |

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| tail_headroom (mV) | wide | 109 (1.08 V) | 92.0 (1.08 V) | 51.7 (1.08 V) | 166 (1.08 V) | 122 (1.08 V) | at least 50 | slow_hot, 1.08 V, 85 C | 1.70 |
| tail_headroom (mV) | narrow | 116 (1.08 V) | 94.6 (1.08 V) | 60.7 (1.08 V) | 170 (1.08 V) | 137 (1.08 V) | at least 50 | slow_hot, 1.08 V, 85 C | 10.7 |
| load_headroom (mV) | wide | 75.2 (1.08 V) | 73.4 (1.08 V) | 55.9 (1.08 V) | 97.3 (1.08 V) | 84.3 (1.08 V) | at least 0 | slow_hot, 1.08 V, 85 C | 55.9 |
| load_headroom (mV) | narrow | 67.0 (1.08 V) | 67.9 (1.08 V) | 46.6 (1.08 V) | 90.8 (1.08 V) | 73.8 (1.08 V) | at least 0 | slow_hot, 1.08 V, 85 C | 46.6 |
| input_pair_swing_headroom (mV) | wide | 130 (1.08 V) | 237 (1.08 V) | 123 (1.08 V) | 145 (1.08 V) | 32.0 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 12.0 |
| input_pair_swing_headroom_27c (mV) | wide, 27 C |  | 178 (1.08 V) |  | 85.8 (1.08 V) |  | at least 20 | fast_cold, 1.08 V, 27 C | 65.8 |
| xc_pair_swing_headroom (mV) | wide | 124 (1.08 V) | 233 (1.08 V) | 117 (1.08 V) | 135 (1.08 V) | 21.7 (1.08 V) | at least 20 | fast_hot, 1.08 V, 85 C | 1.65 |
| xc_pair_swing_headroom_27c (mV) | wide, 27 C |  | 173 (1.08 V) |  | 76.0 (1.08 V) |  | at least 20 | fast_cold, 1.08 V, 27 C | 56.0 |
| conductance_budget | wide | 0.779 (1.32 V) | 0.773 (1.32 V) | 0.791 (1.32 V) | 0.772 (1.32 V) | 0.776 (1.32 V) | at most 0.8 | slow_hot, 1.32 V, 85 C | 0.00861 |
| conductance_budget | narrow | 0.763 (1.32 V) | 0.750 (1.32 V) | 0.772 (1.32 V) | 0.760 (1.32 V) | 0.771 (1.32 V) | at most 0.8 | slow_hot, 1.32 V, 85 C | 0.0281 |
| conductance_budget_27c | wide, 27 C |  | 0.789 (1.32 V) |  | 0.781 (1.32 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C | 0.0114 |
| conductance_budget_27c | narrow, 27 C |  | 0.767 (1.32 V) |  | 0.773 (1.32 V) |  | at most 0.8 | fast_cold, 1.32 V, 27 C | 0.0266 |
<!-- END GENERATED headroom -->

### Conductance budget

Bench `budget` of `signoff/headroom.toml` takes the gm and gds of every device at one output from the operating point, with the tap ratio of the sense string, and rebuilds the cancellation ratio from them. The table gives every figure it prints at every point, so each term of r can be followed over supply, temperature and process. Conductances are in mS (`_ms`) or µS (`_us`), the feedback resistance in kOhm, and `r_rebuilt` is the tap ratio times the cross-coupled gm over the summed output conductance. Its row `conductance_budget` is in the table above. On the schematic, `r_rebuilt` lies within 0.18 % of the ratio that bench `xc` measures by Tian's method at every corner, supply and 27 C point in both ranges (`signoff sim signoff/adavir.toml xc --schematic` against `signoff sim signoff/headroom.toml budget`, each at the five corners with `--samples 0`, commit 8504935 with the sense-string fix of bench `budget`). The extracted core's r, in the operating-range table above, is 0.24 to 0.50 % higher than the schematic's at the same points.

<!-- BEGIN GENERATED budget by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/headroom.toml op swing budget --out build/datasheet_headroom` at commit 2ee860f, `ota_core` and `bias` and `fbbank` from the schematic.

| Corner, wide range | Supply | Temperature | gm_input_ms | gds_input_us | gds_fixed_load_us | gds_cmfb_load_us | gm_cross_ms | gds_cross_us | gds_input_tail_us | gds_cross_tail_us | feedback_kohm | g_feedback_us | g_sense_us | g_load_us | g_out_us | tap_ratio | r_rebuilt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | 54.7 | 2321 | 193 | 303 | 12.9 | 561 | 2017 | 445 | 1.13 | 722 | 49.0 | 50.0 | 4199 | 0.248 | 0.761 |
| typical | 1.32 V | 27 C | 56.3 | 2425 | 140 | 245 | 13.2 | 584 | 1757 | 385 | 1.13 | 726 | 49.0 | 50.0 | 4220 | 0.248 | 0.779 |
| slow_cold | 1.08 V | -40 C | 65.3 | 2222 | 246 | 346 | 15.3 | 537 | 2394 | 528 | 1.25 | 669 | 41.7 | 50.0 | 4110 | 0.201 | 0.747 |
| slow_cold | 1.08 V | 27 C | 53.4 | 2178 | 199 | 306 | 12.6 | 524 | 2111 | 472 | 1.25 | 665 | 42.4 | 50.0 | 3965 | 0.242 | 0.768 |
| slow_cold | 1.32 V | -40 C | 67.5 | 2327 | 174 | 278 | 15.8 | 560 | 2103 | 462 | 1.23 | 676 | 41.7 | 50.0 | 4105 | 0.201 | 0.773 |
| slow_cold | 1.32 V | 27 C | 55.0 | 2279 | 142 | 246 | 12.9 | 546 | 1803 | 397 | 1.24 | 671 | 42.4 | 50.0 | 3976 | 0.243 | 0.789 |
| slow_hot | 1.08 V | 85 C | 45.4 | 2134 | 170 | 277 | 10.7 | 511 | 1985 | 457 | 1.26 | 661 | 42.7 | 50.0 | 3845 | 0.278 | 0.774 |
| slow_hot | 1.32 V | 85 C | 46.7 | 2231 | 121 | 221 | 11.0 | 532 | 1596 | 352 | 1.25 | 666 | 42.7 | 50.0 | 3864 | 0.278 | 0.791 |
| fast_cold | 1.08 V | -40 C | 69.0 | 2535 | 235 | 341 | 16.2 | 618 | 2274 | 497 | 1.01 | 792 | 57.7 | 50.0 | 4629 | 0.215 | 0.751 |
| fast_cold | 1.08 V | 27 C | 56.3 | 2455 | 187 | 300 | 13.3 | 596 | 1957 | 429 | 1.02 | 788 | 58.0 | 50.0 | 4434 | 0.256 | 0.765 |
| fast_cold | 1.32 V | -40 C | 71.2 | 2648 | 172 | 280 | 16.7 | 644 | 2019 | 441 | 1.01 | 795 | 57.7 | 50.0 | 4648 | 0.215 | 0.772 |
| fast_cold | 1.32 V | 27 C | 57.9 | 2563 | 138 | 245 | 13.6 | 621 | 1720 | 376 | 1.02 | 790 | 58.0 | 50.0 | 4464 | 0.256 | 0.781 |
| fast_hot | 1.08 V | 85 C | 47.8 | 2392 | 158 | 270 | 11.3 | 579 | 1744 | 384 | 1.03 | 782 | 57.8 | 50.0 | 4289 | 0.289 | 0.763 |
| fast_hot | 1.32 V | 85 C | 49.1 | 2494 | 117 | 220 | 11.6 | 602 | 1510 | 331 | 1.02 | 784 | 57.8 | 50.0 | 4325 | 0.290 | 0.776 |

| Corner, narrow range | Supply | Temperature | gm_input_ms | gds_input_us | gds_fixed_load_us | gds_cmfb_load_us | gm_cross_ms | gds_cross_us | gds_input_tail_us | gds_cross_tail_us | feedback_kohm | g_feedback_us | g_sense_us | g_load_us | g_out_us | tap_ratio | r_rebuilt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | 55.6 | 2573 | 199 | 288 | 11.5 | 508 | 1844 | 435 | 5.86 | 164 | 49.0 | 50.0 | 3830 | 0.248 | 0.746 |
| typical | 1.32 V | 27 C | 57.1 | 2684 | 143 | 232 | 11.9 | 530 | 1631 | 379 | 5.86 | 164 | 49.0 | 50.0 | 3852 | 0.248 | 0.763 |
| slow_cold | 1.08 V | -40 C | 66.5 | 2500 | 251 | 330 | 13.7 | 482 | 2184 | 519 | 6.38 | 151 | 41.7 | 50.0 | 3806 | 0.201 | 0.724 |
| slow_cold | 1.08 V | 27 C | 54.4 | 2439 | 205 | 293 | 11.2 | 474 | 1884 | 456 | 6.44 | 149 | 42.4 | 50.0 | 3653 | 0.242 | 0.747 |
| slow_cold | 1.32 V | -40 C | 68.5 | 2611 | 176 | 264 | 14.1 | 504 | 1943 | 456 | 6.38 | 151 | 41.7 | 50.0 | 3798 | 0.201 | 0.750 |
| slow_cold | 1.32 V | 27 C | 55.9 | 2545 | 145 | 233 | 11.6 | 495 | 1658 | 390 | 6.44 | 149 | 42.4 | 50.0 | 3661 | 0.243 | 0.767 |
| slow_hot | 1.08 V | 85 C | 46.2 | 2383 | 177 | 266 | 9.59 | 466 | 1680 | 425 | 6.51 | 148 | 42.7 | 50.0 | 3532 | 0.278 | 0.754 |
| slow_hot | 1.32 V | 85 C | 47.4 | 2485 | 124 | 210 | 9.85 | 486 | 1459 | 344 | 6.51 | 148 | 42.7 | 50.0 | 3546 | 0.278 | 0.772 |
| fast_cold | 1.08 V | -40 C | 69.9 | 2795 | 241 | 323 | 14.5 | 555 | 2120 | 490 | 5.23 | 182 | 57.7 | 50.0 | 4204 | 0.215 | 0.741 |
| fast_cold | 1.08 V | 27 C | 57.1 | 2694 | 193 | 284 | 11.9 | 539 | 1813 | 420 | 5.28 | 181 | 58.0 | 50.0 | 3999 | 0.256 | 0.759 |
| fast_cold | 1.32 V | -40 C | 72.1 | 2918 | 175 | 265 | 14.9 | 580 | 1895 | 435 | 5.23 | 182 | 57.7 | 50.0 | 4228 | 0.215 | 0.760 |
| fast_cold | 1.32 V | 27 C | 58.6 | 2809 | 141 | 231 | 12.2 | 562 | 1610 | 370 | 5.28 | 181 | 58.0 | 50.0 | 4033 | 0.256 | 0.773 |
| fast_hot | 1.08 V | 85 C | 48.5 | 2627 | 164 | 257 | 10.1 | 527 | 1599 | 373 | 5.33 | 179 | 57.8 | 50.0 | 3862 | 0.289 | 0.758 |
| fast_hot | 1.32 V | 85 C | 49.7 | 2731 | 120 | 207 | 10.4 | 549 | 1409 | 324 | 5.33 | 179 | 57.8 | 50.0 | 3894 | 0.290 | 0.771 |
<!-- END GENERATED budget -->

### Skew corners

The skew process corners sf and fs are run outside CI by `make skew`, at both supplies and both temperature ends, each with the kit's wcs and with its bcs resistor and capacitor models (corners `sf_wcs`, `sf_bcs`, `fs_wcs`, `fs_bcs` of `sweeps/skew.toml`). The wcs models give the highest cancellation ratio and the bcs models the lowest loop gain, and the typical models fall between them. The table is written by `make skew` alone, and `make datasheet` leaves it as it is.

In this run every skew point keeps r at most 0.788 and a wide loop gain of at least 18.3 dB (fs with the wcs models, 1.08 V, 85 C).

<!-- BEGIN GENERATED crossings by scripts/datasheet.py -->
From `signoff sim -j 8 sweeps/skew.toml xc loop --out build/skew` at commit 83c7620, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Corner | Supply | Temperature | cancellation_skew (wide) | cancellation_skew (narrow) | loop_gain_wide_skew (wide, dB) | Missed |
|---|---|---|---|---|---|---|
| sf_wcs | 1.08 V | -40 C | 0.743 | 0.718 | 20.1 | none |
| sf_wcs | 1.08 V | 85 C | 0.771 | 0.750 | 18.4 | none |
| sf_wcs | 1.32 V | -40 C | 0.768 | 0.742 | 21.3 | none |
| sf_wcs | 1.32 V | 85 C | 0.788 | 0.766 | 19.2 | none |
| sf_bcs | 1.08 V | -40 C | 0.761 | 0.758 | 21.7 | none |
| sf_bcs | 1.08 V | 85 C | 0.769 | 0.771 | 19.3 | none |
| sf_bcs | 1.32 V | -40 C | 0.786 | 0.783 | 22.9 | none |
| sf_bcs | 1.32 V | 85 C | 0.786 | 0.788 | 20.1 | none |
| fs_wcs | 1.08 V | -40 C | 0.741 | 0.711 | 20.0 | none |
| fs_wcs | 1.08 V | 85 C | 0.769 | 0.744 | 18.3 | none |
| fs_wcs | 1.32 V | -40 C | 0.761 | 0.730 | 21.0 | none |
| fs_wcs | 1.32 V | 85 C | 0.783 | 0.757 | 19.0 | none |
| fs_bcs | 1.08 V | -40 C | 0.760 | 0.751 | 21.6 | none |
| fs_bcs | 1.08 V | 85 C | 0.769 | 0.765 | 19.2 | none |
| fs_bcs | 1.32 V | -40 C | 0.781 | 0.772 | 22.6 | none |
| fs_bcs | 1.32 V | 85 C | 0.782 | 0.779 | 19.9 | none |

0 of 16 points miss a row (cancellation_skew at most 0.8, loop_gain_wide_skew at least 18).
<!-- END GENERATED crossings -->

### Linearity against output amplitude

Bench `hd3` takes an optional parameter `output_peak` (V peak differential, 0.25 V by default, which is the row's 0.5 Vppd) and sets its drive from an AC run for that output at each corner. The sweep below is run at typical and at the corner with the worst `hd3_wide` in the run above. Rows at other amplitudes are judged against the 0.5 Vppd limits by `signoff sim`, so its misses at 0.6 and 0.7 Vppd are expected, because the specification's row holds at 0.5 Vppd only.

<!-- BEGIN GENERATED hd3 by scripts/datasheet.py -->
From `signoff sim -j 8 sweeps/hd3_amplitude.toml hd3 --corner typical,slow_hot --samples 0 --at wide=1 --at output_peak=0.1,0.15,0.2,0.25,0.3,0.35 --out build/datasheet_hd3` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic. The worst `hd3_wide` corner of the run above is slow_hot.

| Output set (Vppd) | typical (dBc) | slow_hot (dBc) |
|---|---|---|
| 0.2 | -66.9 | -64.3 |
| 0.3 | -59.8 | -57.2 |
| 0.4 | -54.9 | -52.0 |
| 0.5 | -51.0 | -47.9 |
| 0.6 | -47.9 | -44.3 |
| 0.7 | -45.2 | -41.2 |
<!-- END GENERATED hd3 -->

### Area

The area of the drawn `ota_core` is the figure `ota_core.area_um2` that the LVS check of `signoff run signoff/ota_core.toml` writes under "figures" in `build/signoff/ota_core/report.json`. `make test` runs that check, and `make datasheet` takes the figure from the report when one is present. The runs of this datasheet do not include it, so the area is not tied to the runs above. The table below was filled from the report of `signoff run -j 3 signoff/ota_core.toml` at commit b70c6dd, whose layout the datasheet runs use. The longer fixed loads (L = 2 um) take the area from 95149 to 138883 µm².

<!-- BEGIN GENERATED area by scripts/datasheet.py -->
From the LVS check of `signoff run signoff/ota_core.toml` (`build/signoff/ota_core/report.json`), drawn layout.

| Block | Area (µm²) |
|---|---|
| ota_core | 138883 |
<!-- END GENERATED area -->

## Curves

The curves are drawn by `scripts/plots.py` (`make plots`) from the same runs as the tables, on the extracted core. The transimpedance and the loop gain come from benches `ac` and `stability` at typical, the noise from bench `noise` at the three 85 C corners, all in `build/datasheet_run`. The two-tone and range-switching pictures come from the typical runs of `make records` in `build/records/`, on the model and on the extracted core.

![Transimpedance, both ranges, typical](plots/transimpedance.png)

![Loop gain and phase, both ranges, typical](plots/loop_gain.png)

![Input-referred noise, narrow range, 85 C](plots/noise.png)

The noise is from `.noise` with the mixer, load and reference resistors noiseless, so the figure is the TIA's own. The kit's resistors make thermal noise in `.noise` (checked for rppd in the first cut, and for rsil by a scratch `.noise` run of one segment, 9.08 nV/√Hz against 8.98 nV/√Hz for 4kTR).

![HD3 against output amplitude, wide range](plots/hd3_amplitude.png)

The HD3 curve is drawn from the amplitude sweep above, against the output amplitude that the bench measured.

![Layout of ota_core](plots/ota_core_layout.png)

![Mode changes at slow_hot, narrow range](plots/mode_changes.png)

The mode-change picture is drawn from the slow_hot runs of benches `modeswitch`, `overdrive` and `noref` in the narrow range of the datasheet run, where the settling times in "Mode changes" are longest.

![Two tones at the wide range, typical, model and extracted core](plots/two_tone.png)

![Range change under a 2 MHz tone, typical, model and extracted core](plots/range_switching.png)

The layout picture is drawn by `make layout-plot` from the GDS that `make layout` writes.

## Behavioural model

The Verilog-A model `model/adavir_tia.va` has the ports of `adavir_tia`. `make model` compiles it with OpenVAF into `build/model/adavir_tia.osdi`, which a deck loads with `pre_osdi` and instantiates as `N... vdd vss iref wide inp inn outp outn adavir_tia_model`. It reads the `wide` pin as a smoothly switched voltage.

Bench `model` (`python3 -m adavir.modelbench`) fits the parameters at each corner from simulations of the extracted `ota_core` with the bias cell and of `fbbank` alone in each range, and writes them to `adavir_tia_parameters.spice` in the run's folder. It then runs the model and the transistors in the fixture of the other testbenches and prints the wide-channel bandwidth of each and their difference. The specification's row `model_bandwidth` holds the difference to 8 %. The project row `model_bandwidth_window` holds the model's own wide bandwidth to the channel's 30 to 55 MHz, because the agreement row alone would pass a model that tracks a broken circuit.

In the table below, "transistors" is the extracted `ota_core` with the bias and bank schematics, and "Verilog-A model" is the model with the parameters fitted at the same corner.

<!-- BEGIN GENERATED model by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Figure | Netlist | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| wide bandwidth (MHz) | transistors | 40.6 | 43.2 | 33.3 | 49.5 | 38.4 |  |  |  |
| model_bandwidth (%) | model against transistors | 0.868 | 1.60 | 1.18 | 0.796 | 0.834 | at most 8 | slow_cold, 1.08 V, -40 C | 6.40 |
| model_bandwidth_window (MHz) | Verilog-A model | 40.3 | 42.5 | 33.0 | 49.1 | 38.1 | 30 to 55 | slow_hot, 1.08 V, 85 C | 2.95 |
<!-- END GENERATED model -->

The planted fault `tests/faults/bank_polarity.patch` swaps the polarity of the bank's range switches, so a high `wide` pin selects the narrow network. The model fitted from that bank lands at 1.75 to 4.27 MHz over the five corners in the wide range, so `model_bandwidth_window` fails. That figure is from the fault check of `signoff run signoff/adavir.toml` in a `.ci/run` on a clean clone at commit fa2284a, on the patched schematic of the bank and the extracted core. In the same run the CMFB fault took the output common mode 277 to 508 mV away from its reference after start-up, so `startup_common_mode` fails.

### Two-tone and range-switching records

`make records` runs these at one corner (typical unless `CORNER` says otherwise) and writes `doc/records.md`, which gives every figure with its run. The model's distortion is fitted at each corner to the third harmonic of the whole output side of `ota_core` (gates held, taps driving the pair, outputs swept differentially), so its HD3 at 5 MHz and 0.5 Vppd lands within 1.3 dB of the transistors' at every corner. The figures below are from `make records` at typical, at commit 30970ab plus the datasheet edits.

| Record | Verilog-A model | Extracted transistors |
|---|---|---|
| HD3, 5 MHz, 0.5 Vppd, wide (dBc) | -50.1 | -51.0 |
| IM3, 4.9 and 5.1 MHz, 0.5 Vppd in total, wide (dBc, lower / upper product) | -53.5 / -53.5 | -53.6 / -53.6 |
| OIP3, wide (dBV rms differential) | +5.6 | +5.7 |
| Gain step at a range change under a 2 MHz tone (dB, wide to narrow / narrow to wide) | +11.58 / -11.58 | +11.59 / -11.60 |
| Output CM excursion at the edge (mV) | 26.0 / 17.3 | 17.6 / 48.7 |
| Output CM back within 10 mV (us) | 0.015 / 0.001 | 0.009 / 0.034 |

The model's output common mode at a range edge does not follow the transistors'. It has no switch charge and no delay in the summing-node sinks, so it steps straight to its new level, while the transistors' common mode moves 48.7 mV at the narrow-to-wide edge and takes 0.034 us to come back within 10 mV. Use the transistors, or bench `modeswitch`, for common-mode transients at a range change.

## Mode changes

Three testbenches show that a range change, an overdriven input or a missing reference cannot leave the TIA latched or biased wrongly. They run at every corner in both ranges, on the extracted core with the bias and bank schematics.

- `modeswitch` toggles `wide` once at a peak of a 2 MHz tone (0.25 Vppd in the narrow range). The range in the table is the change it makes.
- `overdrive` drives a 1 us differential pulse of four times full scale.
- `noref` leaves `iref` held by 1 GOhm alone for 2 us, then the reference returns on a 0.5 us ramp.

Settling is counted to a 10 mV band that must hold for at least 0.5 us before the record ends, so an output that never settles prints no figure and its row fails. The limits of the settling rows are 1 us, and the supply current with the reference open is held to 1 % of the normal current. The second table gives figures that the testbenches print and no row judges.

<!-- BEGIN GENERATED modes by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop source hd3 model modeswitch overdrive noref --out build/datasheet_run` at commit 2ee860f, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| range_switch_offset (mV) | wide to narrow | below 0.001 | 0.00131 | 0.00200 | below 0.001 | below 0.001 | at most 50 | slow_hot, 1.08 V, 85 C | 50.0 |
| range_switch_offset (mV) | narrow to wide | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | typical, 1.2 V, 27 C | 50.0 |
| range_switch_gain (%) | wide to narrow | -3.64 | 3.83 | -2.76 | -5.83 | -11.7 | within ±25 | fast_hot, 1.32 V, 85 C | 13.3 |
| range_switch_gain (%) | narrow to wide | 1.45 | 12.4 | 11.1 | -7.57 | -8.80 | within ±25 | slow_cold, 1.08 V, -40 C | 12.6 |
| range_switch_common_mode (us) | wide to narrow | 0.00851 | 0.00797 | 0.0114 | 0.00605 | 0.00877 | at most 1 | slow_hot, 1.08 V, 85 C | 0.989 |
| range_switch_common_mode (us) | narrow to wide | 0.0344 | 0.0381 | 0.0448 | 0.0259 | 0.0336 | at most 1 | slow_hot, 1.08 V, 85 C | 0.955 |
| overdrive_recovery (us) | wide | 0.0298 | 0.112 | 0.0275 | 0.0361 | 0.0472 | at most 1 | slow_cold, 1.08 V, -40 C | 0.888 |
| overdrive_recovery (us) | narrow | 0.115 | 0.134 | 0.140 | 0.0974 | 0.103 | at most 1 | slow_hot, 1.08 V, 85 C | 0.860 |
| overdrive_latch (mV) | wide | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | fast_hot, 1.32 V, 85 C | 50.0 |
| overdrive_latch (mV) | narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | slow_hot, 1.08 V, 85 C | 50.0 |
| noref_supply (%) | wide | 0.0137 | below 0.001 | 0.0307 | 0.00914 | 0.279 | at most 1 | fast_hot, 1.32 V, 85 C | 0.721 |
| noref_supply (%) | narrow | 0.0140 | below 0.001 | 0.0315 | 0.00884 | 0.287 | at most 1 | fast_hot, 1.32 V, 85 C | 0.713 |
| noref_outputs (mV) | wide | 0.356 | 0.341 | 0.347 | 0.365 | 0.313 | at most 10 | fast_cold, 1.32 V, -40 C | 9.63 |
| noref_outputs (mV) | narrow | 0.406 | 0.405 | 0.406 | 0.402 | 0.349 | at most 10 | slow_hot, 1.08 V, 85 C | 9.59 |
| noref_restart (us) | wide | 0.413 | 0.341 | 0.480 | 0.337 | 0.478 | at most 1 | slow_hot, 1.08 V, 85 C | 0.520 |
| noref_restart (us) | narrow | 0.372 | 0.368 | 0.451 | 0.301 | 0.447 | at most 1 | slow_hot, 1.08 V, 85 C | 0.549 |

| Record | Bench | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| tone gain after the edge against before (dB) | modeswitch | wide to narrow | 11.6 | 11.4 | 10.9 | 12.2 | 11.8 |
| tone gain after the edge against before (dB) | modeswitch | narrow to wide | -11.6 | -11.4 | -10.9 | -12.2 | -11.8 |
| largest common-mode excursion after the edge (mV) | modeswitch | wide to narrow | 17.6 | 12.8 | 17.6 | 15.6 | 20.3 |
| largest common-mode excursion after the edge (mV) | modeswitch | narrow to wide | 48.7 | 43.4 | 45.3 | 50.1 | 46.7 |
| peak differential swing during the pulse (mV) | overdrive | wide | 722 | 810 | 707 | 735 | 627 |
| peak differential swing during the pulse (mV) | overdrive | narrow | 572 | 635 | 538 | 601 | 463 |
| output common mode while open (mV) | noref | wide | 8.92 | 0.271 | 15.9 | 6.59 | 64.7 |
| output common mode while open (mV) | noref | narrow | 8.81 | 0.264 | 15.9 | 5.97 | 64.5 |
<!-- END GENERATED modes -->

The offset and latch rows stay far below their 50 mV bound because the circuit is symmetric and these runs take the nominal sample. The output common mode while open rises with temperature and process speed, from leakage alone.

## Layout

`layout/ota_core.tcl` draws `ota_core` with the kit's Magic device generators from one table of device sizes. The input pair, the cross-coupled pair, the error pair and the CMFB diodes are common-centroid arrays with a dummy unit at each end of every row, the outputs, gates and taps run in mirrored channels on both sides, and every port is labelled on metal3. `make layout` writes the GDS into `build/layout/` and adds the EXTBlock layer that Magic leaves off the rppd and rhigh resistors, and the nSD layer that Magic leaves off rhigh (without it the extraction reads rhigh back as rppd, and the kit's DRC wants nSD on the same box as pSD). Its area is in "Area" above.

Magic writes each finger as a device of its own, so `make extract` reads a flattened copy of the GDS and `layout/merge_fingers.py` joins the fingers of each device into one instance with `m`, with the junction areas kept. The kit scales the mismatch of an instance by m·W·L, so a merged device keeps the spread of the schematic's single instance, and every row, the mismatch rows included, is judged on the extraction. At typical this netlist gives the same bandwidth, cancellation ratio and HD3 as Magic's per-finger one to the last printed digit (`signoff sim signoff/adavir.toml ac xc hd3 --corner typical --samples 0` on both netlists), and it runs a transient many times faster.

## Planted faults

Each fault is a patch applied by `signoff run` to a copy of the project, and must turn a passing item into a failing one.

| Patch | Slip | Must fail |
|---|---|---|
| `tests/faults/cmfb_sense_side.patch` | `cmo` taken from the sense side of the CMFB error pair, in the schematic and the layout | `startup_common_mode` |
| `tests/faults/ota_core_input_finger.patch` | one input-pair finger's drain wired to the opposite output in the layout | `lvs` of `signoff/ota_core.toml` |
| `tests/faults/bank_polarity.patch` | range polarity of the bank swapped | `model_bandwidth_window` |

## Open items

Items that are not met or not built stand in `signoff/pending`. The list below is copied from it by `scripts/datasheet.py`. The stretch rows, the narrow range against the mixer and the skew corners above are printed as unmet where they miss, with their figures.

<!-- BEGIN GENERATED pending by scripts/datasheet.py -->
| Item | Reason |
|---|---|
| `adavir:spec:cancellation_target` | r is 0.794 at worst (slow_hot, 1.32 V, wide) against the 0.78 centre; the specification's 0.8 holds at every point and over 60 samples there (0.797). Three attempts in doc/failures.md ("Cancellation ratio and loop gain over the supply range"): the half of the supply term that the vdd-referenced vcm leaves cannot be centred lower without the loop gain at slow_hot, 1.08 V falling below 18.5 dB (make datasheet run, extracted core) |
| `adavir:spec:cancellation_target_27c` | r is 0.792 at slow_cold's models, 27 C, 1.32 V, wide, against 0.78; same cause and attempts as cancellation_target |
| `stretch_rows` | loop_gain_wide_stretch 20.3 dB at typical against 24 dB; hd3_wide_stretch -47.9 dBc at slow_hot against -50 dBc (make datasheet run, extracted core) |
| `narrow_source_rows` | loop_gain_narrow 5.9 dB at slow_hot, 1.08 V against the 11 dB that would hold the narrow transimpedance within 5 % of its 250 Ohm value; source_sensitivity_narrow -7.3 % at the same point for a 200 Ohm mixer (make datasheet run, extracted core) |
| `output_common_mode` | the outputs sit at 0.70 V (1.08 V), 0.77 V (1.2 V) and 0.83 V (1.32 V) at typical against the 0.66 V that the specification's description of the OTA names; the tails' headroom at slow_hot, 1.08 V sets the floor and the vdd-referenced half of vcm lifts it with the supply (make datasheet run, bench op on the schematic) |
| `later_extensions` | the specification's third range and negative Miller capacitance at the OTA output are not built |
<!-- END GENERATED pending -->
