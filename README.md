# Adavir

Adavir is a fully differential baseband transimpedance amplifier for one I or Q path of a current-mode passive-mixer receiver, in IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C. A one-stage OTA holds a virtual ground at the mixer output while it drives its own feedback network. NMOS cascodes on the input pair and a cross-coupled NMOS pair at the OTA output, which cancels about half of the remaining output conductance, set the loaded loop gain. A small auxiliary pair drives negative Miller capacitors at the outputs, which lifts the loop gain near 15 MHz, where the third harmonic of the wide channel's tone falls. Two CMOS pins select the channel: `wide` high gives the wide channel (2 kOhm differential, 40 MHz) whatever `mid` is, `mid` high with `wide` low the mid channel (4 kOhm, 20 MHz), and both low the narrow one (8 kOhm, 5 MHz). A user who ties `mid` low keeps the two channels of the specification.

## Block diagram

```
             mixer model (bench)                    fbbank, one a side
   i_sig  ┌── 250 Ω ── inp ───────────┬──── Ra ─────────────┬──── outp ── 1 pF, 20 kΩ
   ──►    │   20 pF      │            ├── TG ── Rb (wide)   │
          │              │            ├── TG ── Rc (mid)    │
          │              │            ├──────── Ca          │
          │              │            └── TG ── Cb (narrow) │
          │          ┌───┴──────────── ota_core ───────────┴──┐
          │          │ ota     NMOS pair with NMOS cascodes,  │
          │          │         NMOS tail, PMOS loads          │
          │          │         (fixed + cmc)                  │
          │          │ xcpair  NMOS pair, gates from the taps │
          │          │         of the opposite side           │
          │          │ cmfb    sense string with taps,        │
          │          │         NMOS error pair, cmo diode     │
          │          │ negcap  AC-coupled NMOS pair, gain ≈ 2,│
          │          │         2 pF to the opposite output    │
          │          └───┬──────┬───────────────────────────┬─┘
          └── 250 Ω ── inn ─── (mirror image) ─────────────┴──── outn ── 1 pF, 20 kΩ
                             tail │ ▲ vcas, vcm, np
                 bias: iref 50 µA → nb (tails), pb (fixed loads), one PTAT current →
                       stack replica (vcm, vcas, tail target), tap shift line np,
                       tail servo → summing-node sinks, switched with the range
```

| Level | Kind | Contents |
|---|---|---|
| `ota`, `xcpair`, `cmfb`, `negcap` | xschem leaf cells in `cells/` | one block each |
| `ota_core` | xschem, `cells/ota_core.sch`, drawn by `layout/ota_core.tcl` | ota, xcpair, cmfb and negcap |
| `bias` | xschem, `cells/bias.sch`, drawn by `layout/bias.tcl` | reference mirrors, stack replica, tail servo and summing-node sinks |
| `fbbank` | xschem, `cells/fbbank.sch`, drawn by `layout/fbbank.tcl` | one feedback bank, placed twice, the second mirrored |
| `tia_core` | SPICE, `spice/tia_core.spice` | ota_core, bias and two banks, every loop break as a port pair |
| `adavir_tia` | SPICE, `spice/adavir_tia.spice`, assembled by `layout/adavir_tia.py` | tia_core with each break pair joined, the product top and the macro |

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | input, current | summing nodes toward the mixer |
| `outp`, `outn` | output | differential output, common mode 0.66 V at typical, flat over the supply |
| `wide` | input, CMOS | 1 selects the wide channel |
| `mid` | input, CMOS | 1 selects the mid channel while `wide` is 0 |
| `iref` | input, current | 50 µA reference into the bias cell |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

The product top is the SPICE subcircuit `adavir_tia` with the port order `vdd vss iref wide mid inp inn outp outn`. The macro of the same name has these pins on Metal5 at its bottom edge, and `build/layout/adavir_tia.lef` is its LEF abstract. The xschem symbol `cells/adavir_tia.sym` places it in a user's schematic: it includes the SPICE top, and the schematic includes the levels below it, as `tests/cases/adavir_user.sch` does. The IP holds no synthesised logic: the range decode is a few inverters and NOR gates inside `fbbank`, `xcpair` and `bias`, and the range-change rows cover it.

## Results at typical

`ota_core`, the bias cell and the feedback bank are each drawn in Magic, and every figure below comes from their C-only extractions, at tt and 27 C, nominal sample. The figures are the typical column of the datasheet's run (`make datasheet`, `signoff sim -j 8 signoff/adavir.toml ... --out build/datasheet_run` at commit 36decef). That run read `ota_core` before a substrate strip was added across its tail array, and benches `loop` and `ac` at typical on the extraction of commit 13b8f10 give the same loop-gain and bandwidth figures to the printed digit. The mid-range rows and the 15 MHz loop gain run at 1.08 and 1.32 V and not at 1.2 V, so those cells give both. The power excludes the 50 µA reference current, which the testbench feeds from its own supply. The macro's own rows (bandwidth on its whole extraction) and the areas are in the datasheet.

| Row | Bench | Wide | Mid | Narrow | Limit |
|---|---|---|---|---|---|
| bandwidth | ac | 41.4 MHz | 19.4 / 19.7 MHz | 4.94 MHz | 30 to 55, 15 to 27.5, 3.7 to 6.8 MHz |
| loaded loop gain at 1 MHz | loop | 23.90 dB | 19.9 / 22.3 dB | | at least 18 dB (wide) |
| loaded loop gain at 15 MHz (project) | loop | 15.2 / 15.9 dB | | | at least 12 dB |
| HD3 at 0.5 Vppd (5 MHz wide, 2.5 MHz mid) | hd3 | -60.6 dBc | -55.1 / -58.2 dBc | | -42 dBc or better |
| input noise at 1 MHz, 85 C | noise | | 5.45 pA/√Hz | 4.22 pA/√Hz | at most 14 pA/√Hz |
| transimpedance against nominal | tran | -0.2 % | -4.2 % | +2.2 % | within ±15 % |
| power | power | 9.67 mW | 9.32 mW | 9.12 mW | at most 11 mW |
| phase margin, differential loop | stability | 79 deg | 91 / 89 deg | 89 deg | at least 45 deg |
| phase margin, common-mode loop | stability | 73 deg | 64 / 60 deg | 57 deg | at least 45 deg |
| start-up, common mode against its reference | startup | 6.8 mV | 11.5 / 15.2 mV | 19.2 mV | at most 30 mV |
| start-up, differential output | startup | below 0.001 mV | below 0.001 mV | below 0.001 mV | at most 50 mV |
| output common mode (project) | supply | 0.661 V | 0.656 V | 0.659 V | 0.64 to 0.68 V |
| supply to output common mode at 1 kHz, 1.08 / 1.32 V (project) | supply | 0.066 / 0.042 | 0.063 / 0.040 | 0.063 / 0.040 | at most 0.1 V/V |
| cancellation ratio at 1.08 / 1.32 V (project) | xc | 0.548 / 0.604 | 0.522 / 0.590 | 0.489 / 0.574 | at most 0.70 |
| net output capacitance, least from 1 to 200 MHz, 1.08 / 1.32 V (project) | outcap | 10.6 / 10.4 pF | 10.7 / 10.5 pF | 11.8 / 12.3 pF | at least 4.5 pF |

The [datasheet](doc/datasheet.md) gives the operating conditions, every row at every corner and over the operating range with its worst point, the headroom and conductance budget, the crossings of MOS and passive corners, the behavioural model, the mode changes, the curves and the open items.

## Commands

    make          # builds the netlists, the layouts, the macro and their extractions, and prints the typical results (the main job)
    make test     # pytest and signoff run on each configuration in signoff/ (what CI runs)

`make` installs the Python packages it needs first. `.ci/run` installs the Debian and Python packages, then runs `make test` with an empty HOME, which builds all that `make` builds before it tests. `make test` runs `signoff/adavir.toml` on every core and, beside it on two, pytest and the other configurations, whose log it prints after the main run. The longer runs are make targets of their own, never part of `make` or `make test`:

| Target | What it does |
|---|---|
| `make datasheet` | runs every row of `signoff/adavir.toml` with its own corners, points and samples, the headroom configuration and the HD3 amplitude sweep, and writes the generated tables of `doc/datasheet.md`; its runs stay in `build/datasheet_*`, so a second call only rewrites the tables |
| `make crossings` | runs benches `xc`, `loop`, `ac` and `hd3` at the process crossings and the sheet-resistance corners (`sweeps/crossings.toml`) and writes the crossings table of the datasheet |
| `make negcap` | runs benches `loop`, `hd3` and `outcap` at typical and at the worst HD3 points with the negative Miller capacitors and without them, on the schematic (`sweeps/negcap.toml`), and writes that table of the datasheet |
| `make records` | the model's two-tone, range-switching and HD3 records in `doc/records.md` (`CORNER=typical` unless given) |
| `make plots`, `make layout-plot` | redraw the curves from the datasheet and record runs, and the layout picture |

Each run folder keeps the command and the commit that made it, and the datasheet names both above every table.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine image, together with xschem, ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints first.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/adavir.toml` | models | every row of the specification, on the extractions of `ota_core`, `bias` and `fbbank`, at the five locked corners, at both supplies and at 27 C in the project's operating-range rows, at the crossings of MOS and passive corners, and with 60 fixed-seed samples where a row asks, in all three ranges, with the planted CMFB, bank-polarity, Miller-side and mid-switch faults |
| `signoff/ota_core.toml` | analog | DRC and LVS of the drawn core, the cancellation ratio of the core on its extraction at typical, slow_hot and fast_cold, and the planted layout fault |
| `signoff/bias.toml` | analog | DRC and LVS of the drawn bias cell, and `vcm`, the sink current and the supply current of the cell alone on its extraction at typical, slow_hot and fast_cold |
| `signoff/fbbank.toml` | analog | DRC and LVS of the drawn bank, its leg resistance and pole in each range on its extraction at typical, slow_hot and fast_cold, and the planted crossed-switch fault |
| `signoff/adavir_tia.toml` | analog | DRC, LVS and the LEF abstract of the macro, and the wide and narrow bandwidths on the extraction of the whole macro at typical |
| `signoff/headroom.toml` | models | VDS less VDSAT of the tails, loads, both pairs and the input cascodes in the wide and mid ranges, and the conductance budget of the cancellation ratio, on the schematic, because device operating points cannot be probed in an extraction and a C-only extraction has the schematic's operating point |

The kit's KLayout deck, which `signoff` runs for DRC, flags an N+Activ shape under the latch-up rule LU.b only where no substrate tie reaches any part of it. `tests/test_latchup.py` therefore checks every part of N+Activ in each drawn block and in the macro against the rule's 20 µm (`layout/latchup.py`), and `make test` runs it with pytest. The limits in `signoff/adavir.limits.toml` are a copy of the locked file and are never edited here. Every row, the mismatch rows included, is judged on the extraction. Stretch rows are printed and gate nothing. The planted faults are listed in the datasheet. `sweeps/crossings.toml` is not a sign-off configuration and CI does not run it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols |
| `spice/` | the hand-written upper levels |
| `benches/` | ngspice testbenches, with the shared bench conditions and Tian's probe in `benches/include/` |
| `adavir/` | measurement package run after each bench (Tian's return ratio, phase margin, bandwidth, FFT, lock-in) |
| `tests/` | pytest tests, their input netlists in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the Magic scripts of the drawn blocks and their shared row machinery, the macro's placement script and LEF writer, the extraction, the GDS fix-ups and the latch-up check |
| `signoff/` | sign-off configurations, locked limits and the open items |
| `sweeps/` | configurations of the sweeps outside CI (`make crossings`, `make negcap`, the HD3 amplitude sweep of `make datasheet`) |
| `scripts/` | the typical table, the datasheet's generated tables and the plots |
| `doc/` | datasheet, records, design review, design failures and plots |
