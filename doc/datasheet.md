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
| Supply `vdd` | 1.08 V (slow corners), 1.2 V (typical), 1.32 V (fast corners) |
| Temperature | -40 C and 85 C at the process corners, 27 C at typical |
| Reference current `iref` | 50 µA into `iref`, fed from its own supply with 1 MOhm in parallel, so the figures for power exclude it |
| `wide` levels | `vdd` for the wide channel, `vss` for the narrow one, driven through 1 kOhm |
| `wide` edges | held static in every testbench of this revision |
| Source | mixer model, 250 Ohm from each summing node to a floating common node and 20 pF from each summing node to `vss` |
| Load | 1 pF and 20 kOhm from each output to `vss` |
| Output swing | 0.5 Vppd at 5 MHz for the linearity row |

The five corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). Resistors, capacitors and HBTs take the kit's wcs models at the slow corners and its bcs models at the fast ones. Mismatch rows use 60 fixed-seed samples of the kit's statistical models, untrimmed.

Range switching while a signal is present, overdrive recovery and the behaviour with the reference current missing are not specified in this revision (see "Mode changes" below).

## Results over corners

Every figure in the tables of this section comes from transistors. `ota_core` is its C-only Magic extraction with the fingers of each device merged (`make extract`), and the bias cell and the banks are their xschem schematics. The tables between the `generated` markers are written by `scripts/datasheet.py` (`make datasheet`) from the `spec/values.csv` that `signoff sim` leaves in each run folder, and are never edited by hand.

Each row is judged at the corners listed in the specification's row, so a blank cell is a corner where the row is not judged. A mismatch row gives the worst of its 60 samples. The margin is the distance to the limit at the worst corner, in the row's unit, and a negative margin is a missed row.

<!-- BEGIN GENERATED corners by scripts/datasheet.py -->
From `signoff sim -j 2 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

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

Not in this run, because the bench does not exist yet: `model_bandwidth`.
<!-- END GENERATED corners -->

### Stretch rows

The stretch rows are printed and gate nothing. Both are unmet in this revision.

<!-- BEGIN GENERATED stretch by scripts/datasheet.py -->
From `signoff sim -j 2 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| loop_gain_wide_stretch (dB) | wide | 21.0 |  |  |  |  | at least 24 | **-3.02 (missed)** |
| hd3_wide_stretch (dBc) | wide | -51.6 | -47.1 | -47.5 | -54.4 | -45.8 | at most -50 | **-4.24 (missed)** |
<!-- END GENERATED stretch -->

### Power

Power is the mean supply power over a transient at typical, without the reference current.

<!-- BEGIN GENERATED power by scripts/datasheet.py -->
From `signoff sim -j 2 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 --out build/datasheet_run`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic.

| Range | Power (mW) | Limit (mW) | Margin (mW) |
|---|---|---|---|
| wide | 9.72 | at most 11 | 1.28 |
| narrow | 9.45 | at most 11 | 1.55 |
<!-- END GENERATED power -->

### Output common mode and headroom

The output common mode follows the VGS of the replica in the bias cell, so every tail keeps the same VDS over the corners. It sits at 0.66 V at typical, as the specification asks, and moves with the process and temperature at the other corners. The device probes behind these rows need the schematic's device names, so they run on the schematic of `ota_core`, whose operating point the C-only extraction shares.

<!-- BEGIN GENERATED headroom by scripts/datasheet.py -->
From `signoff sim -j 2 signoff/headroom.toml op --out build/datasheet_headroom`, `ota_core` and `bias` and `fbbank` from the schematic.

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

### Linearity against output amplitude

Bench `hd3` takes an optional parameter `output_peak` (V peak differential, 0.25 V by default, which is the row's 0.5 Vppd) and sets its drive from an AC run for that output at each corner. The sweep below is run at typical and at the corner with the worst `hd3_wide` in the run above. Rows at other amplitudes are judged against the 0.5 Vppd limits by `signoff sim`, so its misses at 0.6 and 0.7 Vppd are expected, because the specification's row holds at 0.5 Vppd only.

<!-- BEGIN GENERATED hd3 by scripts/datasheet.py -->
From `signoff sim -j 2 signoff/adavir.toml hd3 --corner typical,fast_hot --samples 0 --at wide=1 --at output_peak=0.1,0.15,0.2,0.25,0.3,0.35 --out build/datasheet_hd3`, `ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic. The worst `hd3_wide` corner of the run above is fast_hot.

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

The area of the drawn `ota_core` is the figure `ota_core.area_um2` of the LVS check in `signoff run signoff/ota_core.toml`, which `make test` runs. The runs of this datasheet do not include it. The last such run recorded in the project gave 95 149 µm² for the drawn layout. It was not repeated for this datasheet, so the figure is not tied to the runs above, and the table below is filled only when `make datasheet` finds that run's `build/signoff/ota_core/report.json`.

<!-- BEGIN GENERATED area by scripts/datasheet.py -->
No report of `signoff run signoff/ota_core.toml` was given to this build.
<!-- END GENERATED area -->

## Curves

The curves are drawn by `scripts/plots.py` (`make plots`) from the same runs as the tables, on the extracted core. The transimpedance and the loop gain come from benches `ac` and `stability` at typical, the noise from bench `noise` at the three 85 C corners, all in `build/datasheet_run`. The two-tone and range-switching records belong to the behavioural model and are left out of this revision.

![Transimpedance, both ranges, typical](plots/transimpedance.png)

![Loop gain and phase, both ranges, typical](plots/loop_gain.png)

![Input-referred noise, narrow range, 85 C](plots/noise.png)

![HD3 against output amplitude, wide range](plots/hd3_amplitude.png)

The HD3 curve is drawn from the amplitude sweep above, against the output amplitude that the bench measured.

![Layout of ota_core](plots/ota_core_layout.png)

The layout picture is drawn by `make layout-plot` from the GDS that `make layout` writes.

## Behavioural model

The Verilog-A model of the TIA is not yet built in this revision. When it lands, this section will give:

- its agreement with the extracted transistors on the wide-channel bandwidth (row `model_bandwidth`, at most 8 %), at every corner;
- the project row on the model's own wide bandwidth;
- the planted bank-polarity fault and the figure of the model that it moves;
- the two-tone and range-switching records, which are too long for the transistors.

No figure of the model appears in this datasheet until then.

## Mode changes

The mode-change testbenches are not yet built in this revision. When they land, this section will give their project rows at every corner:

- range switching with a tone present, from the narrow channel to the wide one and back;
- recovery from input overdrive;
- the state of the outputs with the reference current missing.

Until then the `wide` pin is specified as a static level only.

## Open items

Items that are not met or not built stand in `signoff/pending`. The list below is copied from it by `scripts/datasheet.py`. None of them has a best figure yet, because each waits for the behavioural model. The stretch rows above are the only rows printed as unmet, with their figures.

<!-- BEGIN GENERATED pending by scripts/datasheet.py -->
| Item | Reason |
|---|---|
| `adavir:spec:model_bandwidth` | no Verilog-A model yet, so bench model does not exist |
| `verilog_a_model` | the OpenVAF model with parameters from block simulations, its two-tone and range-switching records and the datasheet |
| `fault_bank_polarity` | planted circuit fault that swaps the bank polarity and must move the model's bandwidth; needs the model |
<!-- END GENERATED pending -->
