# Adavir TIA datasheet

Adavir is a fully differential baseband transimpedance amplifier for one I or Q path of a current-mode passive-mixer receiver. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. The mixer's output current enters the two summing nodes, and the amplifier turns it into a differential output voltage through its own feedback network. The `wide` pin selects a wide channel (2 kOhm differential, 40 MHz) or a narrow one (8 kOhm, 5 MHz).

A one-stage OTA with an NMOS input pair and PMOS loads holds the summing nodes at a virtual ground. A cross-coupled NMOS pair at the OTA outputs cancels about three quarters of the loaded output conductance, which sets the loop gain that a one-stage amplifier can reach against its own feedback resistors. Its gates are driven from taps at a quarter of the swing on the common-mode sense string, to keep its third harmonic low. The tap ratio tracks temperature (rsil inner segments, rppd outer ones), so the cancellation ratio stays between 0.75 and 0.8 over the corners. A continuous-time CMFB loop with a resistive sense string and a differential error pair drives part of the PMOS loads. A bias cell mirrors the reference current to every tail and sets the output common mode from a replica.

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
| `outp`, `outn` | output, voltage | differential output, common mode set by the bias cell |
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
          │          │ ota     NMOS pair, NMOS tail,          │
          │          │         PMOS loads (fixed + cmc)       │
          │          │ xcpair  NMOS pair, gates from the taps │
          │          │         of the opposite side           │
          │          │ cmfb    sense string with taps at 1/4, │
          │          │         NMOS error pair, cmo diode     │
          │          └───┬────────────────────────────────┬──┘
          └── 250 Ω ── inn ─── (mirror image) ─────────────┴──── outn ── 1 pF, 20 kΩ
                 bias: iref 50 µA → nb (tails, sinks), pb (fixed loads), vcm = replica VGS + drop
                 wide range only: 47 µA sink on each summing node
```

| Block | Cell | Contents |
|---|---|---|
| OTA | `ota` | input pair M1A/M1B, tail M0, fixed loads MFA/MFB, CMFB-driven loads MCA/MCB |
| Cross-coupled pair | `xcpair` | M3A/M3B, tail M4A with the wide-only branch M4B |
| CMFB | `cmfb` | sense string R1A, R2A, R2B, R1B with bypass C1A to C2B, error pair M5A/M5B, diode loads M7A/M7B |
| Bias | `bias` | reference mirror, cascoded `pb` branch, common-mode replica, wide-only summing-node sinks MSA/MSB |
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

The locked corners pair the slow process with 1.08 V and the fast one with 1.32 V. The project's operating-range rows add the other supply at every corner, and 27 C beside the slow and fast process, because the cancellation ratio peaks between the temperature ends. The hot corners share the cold corners' process, resistor and capacitor models, so their 27 C points would repeat the same runs. The skew corners sf and fs are run outside CI (see "Skew corners").

Range switching while a signal is present, overdrive recovery and the behaviour with the reference current missing are project rows, not rows of the specification, and are given in "Mode changes" below.

## Results over corners

Every figure in the tables of this section comes from transistors. `ota_core` is its C-only Magic extraction with the fingers of each device merged (`make extract`), and the bias cell and the banks are their xschem schematics. The tables between the `generated` markers are written by `scripts/datasheet.py` (`make datasheet`, and `make skew` for the skew table) from the `spec/values.csv` and the logs that `signoff sim` leaves in each run folder, and are never edited by hand. Each table names the command and commit of its run. Tables written before this revision name the command alone, and the narrow-range table comes from a run of bench `source` alone until the next `make datasheet`.

Each row is judged at the corners listed in its own entry, so a blank cell is a corner where the row is not judged. The rows of the behavioural model, of bench `source` and of the mode-change testbenches come from the same run but are given in their own sections further down. A mismatch row gives the worst of its 60 samples. Where a row has more than one point at a corner (both supplies, or 27 C as well), the cell gives the worst of them and names it in parentheses. The worst point column names the corner, supply and temperature of the value nearest the limit, and the margin is its distance to the limit in the row's unit. A negative margin is a missed row, and "incomplete" marks a row with a corner or point that left no figure.

<!-- BEGIN GENERATED corners by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 model modeswitch overdrive noref --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| bw_wide (MHz) | wide | 40.1 | 41.1 | 32.2 | 50.3 | 39.6 | 30 to 55 | 2.21 |
| loop_gain_wide (dB) | wide | 21.0 | 20.8 | 18.7 | 21.7 | 19.1 | at least 18 | 0.686 |
| hd3_wide (dBc) | wide | -51.6 | -47.1 | -47.5 | -54.4 | -45.8 | at most -42 | 3.76 |
| bw_narrow (MHz) | narrow | 4.83 | 4.82 | 4.18 | 5.93 | 5.24 | 3.7 to 6.8 | 0.475 |
| noise_narrow (pA/rtHz) | narrow, 85 C | 7.01 |  | 7.32 |  | 6.68 | at most 14 | 6.68 |
| loop_gain_mismatch (dB, worst of 60 samples) | wide |  | 20.3 | 18.4 |  |  | at least 15 | 3.37 |
| cancellation_mismatch (worst of 60 samples) | wide |  |  |  | 0.758 |  | at most 0.8 | 0.0424 |
| cancellation_mismatch (worst of 60 samples) | narrow |  |  |  | 0.762 |  | at most 0.8 | 0.0376 |
| latch_differential_mismatch (mV, worst of 60 samples) | wide |  |  |  | 3.05 |  | at most 200 | 197 |
| latch_differential_mismatch (mV, worst of 60 samples) | narrow |  |  |  | 7.21 |  | at most 200 | 193 |
| latch_common_mode_mismatch (mV, worst of 60 samples) | wide |  |  |  | 14.6 |  | at most 50 | 35.4 |
| latch_common_mode_mismatch (mV, worst of 60 samples) | narrow |  |  |  | 20.9 |  | at most 50 | 29.1 |
| power (mW) | wide | 9.72 |  |  |  |  | at most 11 | 1.28 |
| power (mW) | narrow | 9.45 |  |  |  |  | at most 11 | 1.55 |
| function_typical (%) | wide | 2.29 |  |  |  |  | within ±15 | 12.7 |
| function_typical (%) | narrow | 6.03 |  |  |  |  | within ±15 | 8.97 |
| function (%) | wide | 2.29 | 11.9 | 11.0 | -8.12 | -9.46 | within ±25 | 13.1 |
| function (%) | narrow | 6.03 | 11.4 | 6.12 | -1.62 | -6.99 | within ±25 | 13.6 |
| phase_margin_differential (deg) | wide | 96.2 | 96.8 | 101 | 93.8 | 97.0 | at least 45 | 48.8 |
| phase_margin_differential (deg) | narrow | 118 | 107 | 120 | 118 | 135 | at least 45 | 62.1 |
| phase_margin_common_mode (deg) | wide | 79.7 | 85.7 | 87.1 | 75.1 | 78.1 | at least 45 | 30.1 |
| phase_margin_common_mode (deg) | narrow | 68.7 | 76.6 | 75.6 | 64.5 | 64.4 | at least 45 | 19.4 |
| startup_common_mode (mV) | wide | 3.40 | 2.42 | 6.68 | 11.5 | 8.25 | at most 30 | 18.5 |
| startup_common_mode (mV) | narrow | 11.5 | 3.83 | 3.15 | 17.8 | 17.9 | at most 30 | 12.1 |
| startup_differential (mV) | wide | below 0.001 | below 0.001 | below 0.001 | 0 | below 0.001 | at most 50 | 50.0 |
| startup_differential (mV) | narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | 50.0 |
| cancellation_corners | wide | 0.795 | 0.777 | 0.789 | 0.755 | 0.757 | at most 0.8 | 0.00492 |
| cancellation_corners | narrow | 0.793 | 0.762 | 0.778 | 0.759 | 0.767 | at most 0.8 | 0.00699 |
<!-- END GENERATED corners -->

In this run every binding row is met at every locked corner. The thinnest margins are the wide loop gain at slow_hot and the project's cancellation guard at typical.

Before the layout, the same command on the schematic with estimated wire loads (project commit e0ef42f, with the bank and tap capacitors of that time, Ca 2.36 pF, Cb 2.92 pF and C1 1.16 pF) gave bw_wide 33.1 to 51.1 MHz, bw_narrow 4.26 to 5.92 MHz, a wide loop gain of 18.7 to 21.6 dB, HD3 -45.5 dBc at fast_hot, r from 0.750 to 0.791, 18.4 dB as the least loop gain of 60 samples at slow_hot and 0.757 as the worst r of 60 samples at fast_cold. The drawn wiring (about 1.13 pF on each output) moved the bandwidth, so the capacitors were re-centred on the extraction (`doc/failures.md`).

### Operating range

These project rows hold the specification's limits, and the project's design-centre targets, at both supplies at every corner and at 27 C beside the slow and fast process. Each row names its worst point. The cancellation ratio also has a 60-sample row at its worst nominal point (ss, wcs, 1.32 V, 27 C).

<!-- BEGIN GENERATED range by scripts/datasheet.py -->
Not filled yet. `make datasheet` has not been run since these rows were added.
<!-- END GENERATED range -->

### Narrow range against the mixer

The mixer's resistance is not held to 250 Ohm, and the narrow channel's loop gain is too low to hide a change in it. Bench `source` runs the transimpedance at 1 MHz with the mixer model at 250, 200 and 300 Ohm a side in one deck (the model's resistance is a parameter of the `mixer` subcircuit, 250 Ohm by default), and the narrow loop gain by Tian's method at the OTA gates with the mixer at 250 Ohm. It prints the change of |Zt| at 200 and at 300 Ohm against 250 Ohm, the larger of the two with its sign, |Zt| at 250 Ohm and the loop gain.

Holding the change within ±5 % needs about 11 dB of narrow loop gain, which this revision does not reach. Both rows are therefore stretch rows, printed and gating nothing, at both supplies at every corner and at 27 C beside the slow and fast process.

<!-- BEGIN GENERATED source by scripts/datasheet.py -->
From `signoff sim -j 2 signoff/adavir.toml source --out build/source_run` at commit 18f2dd5, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| source_sensitivity_narrow (%) | narrow | -6.28 (1.08 V) | -6.09 (1.08 V) | -7.09 (1.08 V) | -5.89 (1.08 V) | -6.92 (1.08 V) | within ±5 | slow_hot, 1.08 V, 85 C | **-2.09 (missed)** |
| source_sensitivity_narrow_27c (%) | narrow, 27 C |  | -6.41 (1.08 V) |  | -6.21 (1.08 V) |  | within ±5 | slow_cold, 1.08 V, 27 C | **-1.41 (missed)** |
| loop_gain_narrow (dB) | narrow | 7.91 (1.08 V) | 8.24 (1.08 V) | 6.31 (1.08 V) | 8.71 (1.08 V) | 6.67 (1.08 V) | at least 11 | slow_hot, 1.08 V, 85 C | **-4.69 (missed)** |
| loop_gain_narrow_27c (dB) | narrow, 27 C |  | 7.62 (1.08 V) |  | 8.08 (1.08 V) |  | at least 11 | slow_cold, 1.08 V, 27 C | **-3.38 (missed)** |

| Corner, narrow range | Supply | Temperature | zt_200_pct | zt_300_pct | zt_worst_pct | zt_kohm | loop_gain_db |
|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | -6.28 | 4.67 | -6.28 | 8.21 | 7.91 |
| typical | 1.32 V | 27 C | -5.33 | 3.90 | -5.33 | 8.73 | 9.87 |
| slow_cold | 1.08 V | -40 C | -6.09 | 4.51 | -6.09 | 8.98 | 8.24 |
| slow_cold | 1.08 V | 27 C | -6.41 | 4.78 | -6.41 | 8.87 | 7.62 |
| slow_cold | 1.32 V | -40 C | -4.49 | 3.23 | -4.49 | 9.90 | 11.7 |
| slow_cold | 1.32 V | 27 C | -4.90 | 3.55 | -4.90 | 9.76 | 10.8 |
| slow_hot | 1.08 V | 85 C | -7.09 | 5.36 | -7.09 | 8.55 | 6.31 |
| slow_hot | 1.32 V | 85 C | -5.73 | 4.22 | -5.73 | 9.37 | 8.95 |
| fast_cold | 1.08 V | -40 C | -5.89 | 4.35 | -5.89 | 7.56 | 8.71 |
| fast_cold | 1.08 V | 27 C | -6.21 | 4.61 | -6.21 | 7.48 | 8.08 |
| fast_cold | 1.32 V | -40 C | -5.21 | 3.80 | -5.21 | 7.89 | 10.2 |
| fast_cold | 1.32 V | 27 C | -5.57 | 4.10 | -5.57 | 7.79 | 9.37 |
| fast_hot | 1.08 V | 85 C | -6.92 | 5.22 | -6.92 | 7.20 | 6.67 |
| fast_hot | 1.32 V | 85 C | -6.36 | 4.74 | -6.36 | 7.49 | 7.77 |
<!-- END GENERATED source -->

### Stretch rows

The stretch rows are printed and gate nothing. Both specification stretch rows are unmet in this revision. The narrow-range stretch rows are in the section above.

<!-- BEGIN GENERATED stretch by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 model modeswitch overdrive noref --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| loop_gain_wide_stretch (dB) | wide | 21.0 |  |  |  |  | at least 24 | **-3.02 (missed)** |
| hd3_wide_stretch (dBc) | wide | -51.6 | -47.1 | -47.5 | -54.4 | -45.8 | at most -50 | **-4.24 (missed)** |
<!-- END GENERATED stretch -->

### Power

Power is the mean supply power over a transient at typical, without the reference current.

<!-- BEGIN GENERATED power by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 model modeswitch overdrive noref --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Range | Power (mW) | Limit (mW) | Margin (mW) |
|---|---|---|---|
| wide | 9.72 | at most 11 | 1.28 |
| narrow | 9.45 | at most 11 | 1.55 |
<!-- END GENERATED power -->

### Output common mode and headroom

The output common mode follows the VGS of the replica in the bias cell, so every tail keeps the same VDS over the corners. It sits at 0.66 V at typical, as the specification asks, and moves with the process and temperature at the other corners. The device probes behind these rows need the schematic's device names, so they run on the schematic of `ota_core`, whose operating point the C-only extraction shares.

<!-- BEGIN GENERATED headroom by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/headroom.toml op --out build/datasheet_headroom`, `ota_core` and `bias` and `fbbank` from the schematic.

| Output common mode (mV) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| wide | 662 | 737 | 691 | 633 | 578 |
| narrow | 670 | 743 | 700 | 639 | 587 |

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| tail_headroom (mV) | wide | 104 | 135 | 78.2 | 126 | 58.0 | at least 50 | 7.97 |
| tail_headroom (mV) | narrow | 119 | 149 | 94.7 | 140 | 76.1 | at least 50 | 26.1 |
| load_headroom (mV) | wide | 236 | 67.9 | 63.7 | 411 | 419 | at least 0 | 63.7 |
| load_headroom (mV) | narrow | 228 | 61.6 | 53.9 | 405 | 409 | at least 0 | 53.9 |
| input_pair_headroom (mV) | wide | 108 | 216 | 103 | 120 | 5.55 | at least 0 | 5.55 |
| xc_pair_headroom (mV) | wide | 102 | 203 | 97.6 | 113 | 4.76 | at least 0 | 4.76 |
<!-- END GENERATED headroom -->

### Conductance budget

Bench `budget` of `signoff/headroom.toml` takes the gm and gds of every device at one output from the operating point, with the tap ratio of the sense string, and rebuilds the cancellation ratio from them. The table gives every figure it prints at every point, so each term of r can be followed over supply, temperature and process. Conductances are in mS (`_ms`) or µS (`_us`), the feedback resistance in kOhm, and `r_rebuilt` is the tap ratio times the cross-coupled gm over the summed output conductance. Its row `conductance_budget` is in the table above.

<!-- BEGIN GENERATED budget by scripts/datasheet.py -->
Not filled yet. Bench `budget` is not in this revision's runs.
<!-- END GENERATED budget -->

### Skew corners

The skew process corners sf and fs are run outside CI by `make skew`, at both supplies and both temperature ends, each with the kit's wcs and with its bcs resistor and capacitor models (corners `sf_wcs`, `sf_bcs`, `fs_wcs`, `fs_bcs` of `sweeps/skew.toml`). The wcs models give the highest cancellation ratio and the bcs models the lowest loop gain, and the typical models fall between them. The table is written by `make skew` alone, and `make datasheet` leaves it as it is.

In this run both skew corners put r above the 0.8 guard at 1.32 V with the wcs models, in both ranges, as the slow corner does at 1.32 V. The wide loop gain meets 18 dB at every point, with the least margin at 85 C and 1.08 V with the bcs models.

<!-- BEGIN GENERATED skew by scripts/datasheet.py -->
From `signoff sim -j 2 sweeps/skew.toml xc loop --out build/skew` at commit 2fc4e17, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Corner | Supply | Temperature | cancellation_skew (wide) | cancellation_skew (narrow) | loop_gain_wide_skew (wide, dB) | Missed |
|---|---|---|---|---|---|---|
| sf_wcs | 1.08 V | -40 C | 0.774 | 0.758 | 20.7 | none |
| sf_wcs | 1.08 V | 85 C | 0.787 | 0.775 | 18.6 | none |
| sf_wcs | 1.32 V | -40 C | 0.833 | 0.821 | 23.9 | cancellation_skew (wide); cancellation_skew (narrow) |
| sf_wcs | 1.32 V | 85 C | 0.830 | 0.822 | 20.9 | cancellation_skew (wide); cancellation_skew (narrow) |
| sf_bcs | 1.08 V | -40 C | 0.726 | 0.733 | 20.4 | none |
| sf_bcs | 1.08 V | 85 C | 0.737 | 0.750 | 18.2 | none |
| sf_bcs | 1.32 V | -40 C | 0.765 | 0.776 | 22.1 | none |
| sf_bcs | 1.32 V | 85 C | 0.765 | 0.782 | 19.4 | none |
| fs_wcs | 1.08 V | -40 C | 0.780 | 0.759 | 20.9 | none |
| fs_wcs | 1.08 V | 85 C | 0.791 | 0.776 | 18.8 | none |
| fs_wcs | 1.32 V | -40 C | 0.827 | 0.810 | 23.5 | cancellation_skew (wide); cancellation_skew (narrow) |
| fs_wcs | 1.32 V | 85 C | 0.826 | 0.814 | 20.7 | cancellation_skew (wide); cancellation_skew (narrow) |
| fs_bcs | 1.08 V | -40 C | 0.728 | 0.729 | 20.3 | none |
| fs_bcs | 1.08 V | 85 C | 0.738 | 0.746 | 18.1 | none |
| fs_bcs | 1.32 V | -40 C | 0.758 | 0.765 | 21.8 | none |
| fs_bcs | 1.32 V | 85 C | 0.760 | 0.772 | 19.2 | none |

4 of 16 points miss a row (cancellation_skew at most 0.8, loop_gain_wide_skew at least 18).
<!-- END GENERATED skew -->

### Linearity against output amplitude

Bench `hd3` takes an optional parameter `output_peak` (V peak differential, 0.25 V by default, which is the row's 0.5 Vppd) and sets its drive from an AC run for that output at each corner. The sweep below is run at typical and at the corner with the worst `hd3_wide` in the run above. Rows at other amplitudes are judged against the 0.5 Vppd limits by `signoff sim`, so its misses at 0.6 and 0.7 Vppd are expected, because the specification's row holds at 0.5 Vppd only.

<!-- BEGIN GENERATED hd3 by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml hd3 --corner typical,fast_hot --samples 0 --at wide=1 --at output_peak=0.1,0.15,0.2,0.25,0.3,0.35 --out build/datasheet_hd3`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic. The worst `hd3_wide` corner of the run above is fast_hot.

| Output set (Vppd) | typical (dBc) | fast_hot (dBc) |
|---|---|---|
| 0.2 | -67.4 | -66.5 |
| 0.3 | -60.4 | -58.5 |
| 0.4 | -55.4 | -51.9 |
| 0.5 | -51.6 | -45.8 |
| 0.6 | -48.5 | -39.9 |
| 0.7 | -45.7 | -34.7 |
<!-- END GENERATED hd3 -->

### Area

The area of the drawn `ota_core` is the figure `ota_core.area_um2` that the LVS check of `signoff run signoff/ota_core.toml` writes under "figures" in `build/signoff/ota_core/report.json`. `make test` runs that check, and `make datasheet` takes the figure from the report when one is present. The runs of this datasheet do not include it, so the area is not tied to the runs above. The table below was filled from a copy of the report that the last CI run left.

<!-- BEGIN GENERATED area by scripts/datasheet.py -->
From the LVS check of `signoff run signoff/ota_core.toml` (`build/signoff/ota_core/report.json`), drawn layout.

| Block | Area (µm²) |
|---|---|
| ota_core | 95149 |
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
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 model modeswitch overdrive noref --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Figure | Netlist | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| wide bandwidth (MHz) | transistors | 40.1 | 41.1 | 32.2 | 50.3 | 39.6 |  |  |
| model_bandwidth (%) | model against transistors | 0.767 | 1.03 | 0.932 | 0.823 | 0.914 | at most 8 | 6.97 |
| model_bandwidth_window (MHz) | Verilog-A model | 39.8 | 40.7 | 31.9 | 49.9 | 39.3 | 30 to 55 | 1.91 |
<!-- END GENERATED model -->

The planted fault `tests/faults/bank_polarity.patch` swaps the polarity of the bank's range switches, so a high `wide` pin selects the narrow network. The model fitted from that bank lands at 2.34 to 4.66 MHz over the five corners in the wide range, so `model_bandwidth_window` fails. That figure is from the fault check of `signoff run signoff/adavir.toml` in the `.ci/run` of this revision, on the patched schematic of the bank and the extracted core.

### Two-tone and range-switching records

`make records` runs these at one corner (typical unless `CORNER` says otherwise) and writes `doc/records.md`, which gives every figure with its run. The model's distortion is fitted at each corner to the third harmonic of the whole output side of `ota_core` (gates held, taps driving the pair, outputs swept differentially), so its HD3 at 5 MHz and 0.5 Vppd lands within 1.4 dB of the transistors' at every corner. The figures below are from `make records` at typical.

| Record | Verilog-A model | Extracted transistors |
|---|---|---|
| HD3, 5 MHz, 0.5 Vppd, wide (dBc) | -50.7 | -51.6 |
| IM3, 4.9 and 5.1 MHz, 0.5 Vppd in total, wide (dBc, lower / upper product) | -54.1 / -54.1 | -54.1 / -54.2 |
| OIP3, wide (dBV rms differential) | +5.9 | +5.9 |
| Gain step at a range change under a 2 MHz tone (dB, wide to narrow / narrow to wide) | +11.83 / -11.83 | +11.84 / -11.84 |
| Output CM excursion at the edge (mV) | 22.3 / 16.0 | 14.7 / 40.9 |
| Output CM back within 10 mV (us) | 0.010 / 0.001 | 0.007 / 0.220 |

The model's output common mode at a range edge does not follow the transistors'. It has no switch charge and no delay in the summing-node sinks, so it steps straight to its new level, while the transistors' common mode dips by about 18 mV after the narrow-to-wide edge and takes 0.22 us to settle. Use the transistors, or bench `modeswitch`, for common-mode transients at a range change.

## Mode changes

Three testbenches show that a range change, an overdriven input or a missing reference cannot leave the TIA latched or biased wrongly. They run at every corner in both ranges, on the extracted core with the bias and bank schematics.

- `modeswitch` toggles `wide` once at a peak of a 2 MHz tone (0.25 Vppd in the narrow range). The range in the table is the change it makes.
- `overdrive` drives a 1 us differential pulse of four times full scale.
- `noref` leaves `iref` held by 1 GOhm alone for 2 us, then the reference returns on a 0.5 us ramp.

Settling is counted to a 10 mV band that must hold for at least 0.5 us before the record ends, so an output that never settles prints no figure and its row fails. The limits of the settling rows are 1 us, and the supply current with the reference open is held to 1 % of the normal current. The second table gives figures that the testbenches print and no row judges.

<!-- BEGIN GENERATED modes by scripts/datasheet.py -->
From `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 model modeswitch overdrive noref --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| range_switch_offset (mV) | wide to narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | 50.0 |
| range_switch_offset (mV) | narrow to wide | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | 50.0 |
| range_switch_gain (%) | wide to narrow | -0.0848 | 4.92 | -1.78 | -5.56 | -11.8 | within ±25 | 13.2 |
| range_switch_gain (%) | narrow to wide | 2.31 | 12.2 | 11.0 | -8.09 | -9.54 | within ±25 | 12.8 |
| range_switch_common_mode (us) | wide to narrow | 0.00693 | 0.00656 | 0.00895 | 0.00518 | 0.00722 | at most 1 | 0.991 |
| range_switch_common_mode (us) | narrow to wide | 0.220 | 0.202 | 0.255 | 0.184 | 0.235 | at most 1 | 0.745 |
| overdrive_recovery (us) | wide | 0.0508 | 0.147 | 0.124 | 0.0417 | 0.0519 | at most 1 | 0.853 |
| overdrive_recovery (us) | narrow | 0.115 | 0.149 | 0.151 | 0.0955 | 0.0989 | at most 1 | 0.849 |
| overdrive_latch (mV) | wide | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | 50.0 |
| overdrive_latch (mV) | narrow | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | at most 50 | 50.0 |
| noref_supply (%) | wide | 0.0100 | below 0.001 | 0.0252 | 0.00672 | 0.191 | at most 1 | 0.809 |
| noref_supply (%) | narrow | 0.0102 | below 0.001 | 0.0259 | 0.00652 | 0.196 | at most 1 | 0.804 |
| noref_outputs (mV) | wide | 0.409 | 0.391 | 0.398 | 0.419 | 0.353 | at most 10 | 9.58 |
| noref_outputs (mV) | narrow | 0.459 | 0.455 | 0.458 | 0.456 | 0.389 | at most 10 | 9.54 |
| noref_restart (us) | wide | 0.486 | 0.428 | 0.584 | 0.371 | 0.519 | at most 1 | 0.416 |
| noref_restart (us) | narrow | 0.557 | 0.515 | 0.660 | 0.444 | 0.583 | at most 1 | 0.340 |

| Record | Bench | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| tone gain after the edge against before (dB) | modeswitch | wide to narrow | 11.8 | 11.5 | 11.0 | 12.3 | 11.8 |
| tone gain after the edge against before (dB) | modeswitch | narrow to wide | -11.8 | -11.5 | -11.0 | -12.3 | -11.8 |
| largest common-mode excursion after the edge (mV) | modeswitch | wide to narrow | 14.7 | 13.2 | 15.8 | 15.2 | 15.6 |
| largest common-mode excursion after the edge (mV) | modeswitch | narrow to wide | 40.9 | 34.4 | 37.7 | 42.0 | 39.8 |
| peak differential swing during the pulse (mV) | overdrive | wide | 714 | 786 | 687 | 702 | 575 |
| peak differential swing during the pulse (mV) | overdrive | narrow | 571 | 626 | 537 | 576 | 426 |
| output common mode while open (mV) | noref | wide | 6.62 | 0.230 | 13.1 | 5.44 | 37.3 |
| output common mode while open (mV) | noref | narrow | 6.54 | 0.224 | 13.1 | 4.94 | 37.2 |
<!-- END GENERATED modes -->

The offset and latch rows stay far below their 50 mV bound because the circuit is symmetric and these runs take the nominal sample. The output common mode while open rises with temperature and process speed, from leakage alone.

## Layout

`layout/ota_core.tcl` draws `ota_core` with the kit's Magic device generators from one table of device sizes. The input pair, the cross-coupled pair, the error pair and the CMFB diodes are common-centroid arrays with a dummy unit at each end of every row, the outputs, gates and taps run in mirrored channels on both sides, and every port is labelled on metal3. `make layout` writes the GDS into `build/layout/` and adds the EXTBlock layer that Magic leaves off the rppd resistors. Its area is in "Area" above.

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
| `stretch_rows` | loop_gain_wide_stretch 21.0 dB at typical against 24 dB; hd3_wide_stretch -45.8 dBc at fast_hot against -50 dBc (make datasheet run, extracted core) |
<!-- END GENERATED pending -->
