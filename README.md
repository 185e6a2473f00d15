# Adavir

Adavir is a fully differential baseband transimpedance amplifier for one I or Q path of a current-mode passive-mixer receiver, in IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C. A one-stage OTA holds a virtual ground at the mixer output while it drives its own feedback network. A cross-coupled NMOS pair at the OTA output cancels most of the output conductance, which is what sets the loaded loop gain. The `wide` pin selects a wide channel (2 kOhm differential, 40 MHz) or a narrow one (8 kOhm, 5 MHz).

## Block diagram

```
             mixer model (bench)                    fbbank, one a side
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
                 bias: iref 50 µA → nb (tails, sinks), pb (fixed loads), vcm = replica VGS + 0.35 V
                 wide range only: 47 µA sink on each summing node
```

| Level | Kind | Contents |
|---|---|---|
| `ota`, `xcpair`, `cmfb`, `bias`, `fbbank` | xschem leaf cells in `cells/` | one block each |
| `ota_core` | xschem, `cells/ota_core.sch`, drawn by `layout/ota_core.tcl` | ota, xcpair and cmfb, the unit that is drawn |
| `tia_core` | SPICE, `spice/tia_core.spice` | ota_core, bias and two banks, every loop break as a port pair |
| `adavir_tia` | SPICE, `spice/adavir_tia.spice` | tia_core with each break pair joined, the product top |

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | input, current | summing nodes toward the mixer |
| `outp`, `outn` | output | differential output, common mode 0.66 V at typical |
| `wide` | input, CMOS | 1 selects the wide channel |
| `iref` | input, current | 50 µA reference into the bias cell |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Results at typical

`ota_core` is drawn in Magic and every figure below comes from its C-only extraction, with the bias cell and the two banks still on their schematics, at tt, 1.2 V and 27 C. The table is what `make` printed (`signoff sim` on each configuration at the typical corner, nominal sample).

| Row | Bench | Wide | Narrow | Limit |
|---|---|---|---|---|
| bw_wide, bw_narrow | ac | 40.1 MHz | 4.83 MHz | 30 to 55 MHz, 3.7 to 6.8 MHz |
| loop_gain_wide | loop | 21.0 dB | | at least 18 dB |
| hd3_wide | hd3 | -51.6 dBc | | -42 dBc or better |
| noise_narrow (85 C) | noise | | 7.0 pA/√Hz | at most 14 pA/√Hz |
| function_typical | tran | +2.3 % | +6.0 % | within ±15 % |
| power | power | 9.72 mW | 9.45 mW | at most 11 mW |
| phase_margin_differential | stability | 96 deg | 118 deg | at least 45 deg |
| phase_margin_common_mode | stability | 80 deg | 69 deg | at least 45 deg |
| startup_common_mode | startup | 3.4 mV | 11.5 mV | at most 30 mV |
| startup_differential | startup | below 0.001 mV | below 0.001 mV | at most 50 mV |
| cancellation_corners (project) | xc | 0.795 | 0.793 | at most 0.8 |

The power figure is the mean supply power from a transient and excludes the 50 µA reference current, which the testbench feeds from a separate source. The noise figure is from `.noise` with the mixer, load and reference resistors noiseless, and the kit's resistors make thermal noise in `.noise` (checked for rppd in the first cut, and for rsil by a scratch `.noise` run of one segment, 9.08 nV/√Hz against 8.98 nV/√Hz for 4kTR). The narrow loop gain (9.1 dB, bench `loop` at wide=0) is not a row. The curves below are drawn by `scripts/plots.py` (`make plots`) from the typical runs of benches `ac` and `stability` in the datasheet run (`make datasheet`), on the extracted core. The datasheet has the noise and HD3 curves as well.

![Transimpedance](doc/plots/transimpedance.png)
![Loop gain](doc/plots/loop_gain.png)

The full figures, with the operating conditions they hold under, are in the [datasheet](doc/datasheet.md).

## Results over corners

The datasheet, `doc/datasheet.md`, gives the operating conditions, every row over the corners with its margin, the headroom rows, the curves and the open items. The table below is written by `scripts/datasheet.py` (`make datasheet`) from the same run as the datasheet, which runs every row exactly as `signoff run` does, with each row's own corners and samples. A mismatch row gives the worst of its 60 fixed-seed samples. Blank cells are corners where the row is not judged.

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

Every binding row is met at every corner. The stretch rows are not: the loop gain at typical is 21.0 dB against 24 dB, and HD3 is -45.8 dBc at fast_hot against -50 dBc (-51.6 dBc at typical). The thinnest margins are the wide loop gain at slow_hot (0.7 dB) and the cancellation ratio at typical (0.795 against the project's 0.8).

The output common mode follows the replica's VGS, so the outputs sit at 0.662 V at typical, 0.578 V at fast_hot and 0.737 V at slow_cold in the wide range (0.587 V to 0.743 V narrow), from bench `op` on the schematic. The tracking holds every tail at the same VDS over the corners, which a fixed level cannot.

Before the layout, the same command on the schematic with estimated wire loads (project commit e0ef42f) (and the bank and tap capacitors of that time, Ca 2.36 pF, Cb 2.92 pF and C1 1.16 pF) gave bw_wide 33.1 to 51.1 MHz, bw_narrow 4.26 to 5.92 MHz, a wide loop gain of 18.7 to 21.6 dB, HD3 -45.5 dBc at fast_hot, r from 0.750 to 0.791, 18.4 dB as the least loop gain of 60 samples at slow_hot and 0.757 as the worst r of 60 samples at fast_cold. The drawn wiring (about 1.13 pF on each output) moved the bandwidth, so the capacitors were re-centred on the extraction (`doc/failures.md`).

## Behavioural model

`model/adavir_tia.va` is a Verilog-A model with the ports of `adavir_tia`. `make model` compiles it into `build/model/adavir_tia.osdi`, which a deck loads with `pre_osdi` and instantiates as `N... vdd vss iref wide inp inn outp outn adavir_tia_model`. Bench `model` (`python3 -m adavir.modelbench`) fits its parameters at each corner from simulations of the extracted `ota_core` with the bias cell and of `fbbank` alone in each range, and writes them to `adavir_tia_parameters.spice` in the run's folder. It then runs the model and the transistors in the fixture of the other benches and prints the wide bandwidth of each and their difference.

| Corner | Model (MHz) | Transistors (MHz) | Difference (%) |
|---|---|---|---|
| typical | 39.8 | 40.1 | 0.77 |
| slow_cold | 40.7 | 41.1 | 1.03 |
| slow_hot | 31.9 | 32.2 | 0.93 |
| fast_cold | 49.9 | 50.3 | 0.82 |
| fast_hot | 39.3 | 39.6 | 0.91 |

These figures come from the datasheet's run (`make datasheet`, `signoff sim -j 8 signoff/adavir.toml ac tran power startup noise stability xc loop hd3 model modeswitch overdrive noref --out build/datasheet_run`) on the extracted core. The specification holds the difference to 8 % (`model_bandwidth`). The project row `model_bandwidth_window` holds the model's own wide bandwidth to 30 to 55 MHz, and the planted fault `tests/faults/bank_polarity.patch`, which swaps the bank's range polarity, moves it to 2.34 to 4.66 MHz over the five corners (the fault check of `signoff run signoff/adavir.toml` in the `.ci/run` of this revision).

The cross-coupled pair's compression in the model is fitted to the third harmonic of the whole output side of `ota_core` (gates held, taps driving the pair, outputs swept differentially), because the loads and the input devices' drains cancel part of the pair's own compression. `make records` (about 3 minutes, `CORNER=typical` unless given, never part of `make` or `make test`) runs the model's HD3 beside the transistors' at every corner, a two-tone test and a range change under a 2 MHz tone on the model and on the extracted core, and writes `doc/records.md`. At typical the model gives -50.7 dBc HD3 against the transistors' -51.6 dBc (within 1.4 dB at every corner), and IM3 of -54.1 dBc with an OIP3 of +5.9 dBV rms differential, the same as the transistors. The model's output common mode at a range edge steps straight to its new level and does not show the transistors' 0.22 us recovery, so it must not stand in for bench `modeswitch`.

![Two tones, model and extracted core](doc/plots/two_tone.png)

## Mode changes

Three benches show that a range change, an overdriven input or a missing reference cannot leave the TIA latched or biased wrongly. They run at every corner in both ranges, on the extracted core.

| Bench | Stimulus | Worst figure | Limit |
|---|---|---|---|
| `modeswitch` | `wide` toggled once at a peak of a 2 MHz tone (0.25 Vppd in the narrow range) | output common mode settled 0.25 us after the edge (slow_hot, narrow to wide) | 1 us |
| `overdrive` | 1 us differential pulse of four times full scale | recovered 0.15 us after the pulse (slow_hot, narrow) | 1 us |
| `noref` | `iref` held by 1 GOhm alone for 2 us, then the reference returns on a 0.5 us ramp | supply current while open 0.2 % of normal (fast_hot) | 1 % |
| `noref` | | restarted 0.66 us after the reference returns (slow_hot, narrow) | 1 us |

Settling is counted to a 10 mV band that must hold for at least 0.5 us before the record ends, so an output that never settles prints no figure and its row fails. The figures come from the same `build/datasheet_run` run. The datasheet gives every row at every corner and range, with the figures the benches print beside them.

## Layout

![ota_core](doc/plots/ota_core_layout.png)

`layout/ota_core.tcl` draws `ota_core` (95 149 µm², the area that `signoff run signoff/ota_core.toml` printed in the `.ci/run` of this revision) with the kit's Magic device generators from one table of device sizes. The input pair, the cross-coupled pair, the error pair and the CMFB diodes are common-centroid arrays with a dummy unit at each end of every row, the outputs, gates and taps run in mirrored channels on both sides, and every port is labelled on metal3. `make layout` writes the GDS into `build/layout/` and adds the EXTBlock layer that Magic leaves off the rppd resistors, and `make layout-plot` draws the picture above with KLayout.

Magic writes each finger as a device of its own, so `make extract` reads a flattened copy of the GDS and `layout/merge_fingers.py` joins the fingers of each device into one instance with `m`, with the junction areas kept. The kit scales the mismatch of an instance by m·W·L, so a merged device keeps the spread of the schematic's single instance. At typical this netlist gives the same bandwidth, cancellation ratio and HD3 as Magic's per-finger one to the last printed digit (`signoff sim signoff/adavir.toml ac xc hd3 --corner typical --samples 0` on both netlists), and it runs a transient many times faster.

## Commands

    make          # builds the netlists, the layout and its extraction, and prints the typical results (the main job)
    make test     # pytest, then signoff run on each configuration in signoff/ (what CI runs)

`make model` compiles the Verilog-A model, which `make` and `make test` also do. `make datasheet` runs every row at the five corners, the model and mode-change benches among them, then the headroom rows and the HD3 amplitude sweep, and writes the generated tables of `doc/datasheet.md` and of this file. It takes about 20 minutes at `JOBS=2` and keeps its runs in `build/datasheet_*`, so a second call only rewrites the tables. `make records` writes the model's records (see above). `make plots` redraws the curves from the datasheet and record runs, and `make layout-plot` draws the layout picture. `make` installs the Python packages it needs first. `.ci/run` installs the Debian and Python packages, then runs both commands with an empty HOME.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine image, together with xschem, ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints first.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/adavir.toml` | models | every row of the specification, on the extracted `ota_core` with the bias and bank schematics, at the five locked corners and with 60 fixed-seed samples where a row asks; the planted CMFB and bank-polarity faults |
| `signoff/ota_core.toml` | analog | DRC and LVS of the drawn core, the cancellation ratio of the core on its extraction at typical, slow_hot and fast_cold, and the planted layout fault |
| `signoff/headroom.toml` | models | VDS less VDSAT of the tails, loads and both pairs at every corner, on the schematic, because device operating points cannot be probed in an extraction and a C-only extraction has the schematic's operating point |

The limits in `signoff/adavir.limits.toml` are a copy of the locked file and are never edited here. Every row, the mismatch rows included, is judged on the extraction, because the kit draws the threshold and mobility spread of each instance from its own area and a device split into fingers keeps its spread. The project adds three planted faults. `tests/faults/cmfb_sense_side.patch` takes `cmo` from the sense side of the CMFB error pair in the schematic and the layout and must fail `startup_common_mode`. `tests/faults/ota_core_input_finger.patch` wires one input-pair finger's drain to the opposite output in the layout and must fail `lvs`. `tests/faults/bank_polarity.patch` swaps the range polarity of the bank and must fail `model_bandwidth_window`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols |
| `spice/` | the hand-written upper levels |
| `benches/` | ngspice testbenches, with the shared bench conditions and Tian's probe in `benches/include/` |
| `adavir/` | measurement package run after each bench (Tian's return ratio, phase margin, bandwidth, FFT, lock-in) |
| `tests/` | pytest tests, their input netlists in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the Magic script of `ota_core`, its extraction and the GDS fix-ups |
| `signoff/` | sign-off configurations, locked limits and the open items |
| `doc/` | design review, design failures and plots |
