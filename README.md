# geoband

geoband is a sub-1 V current-mode (Banba) bandgap reference for the always-on domain of a low-power MCU on SKY130. It gives 0.6 V or 0.9 V, chosen by the RANGE pin, from a 1.62 to 1.98 V supply at about 2.5 uA, over -20 to 85 C, untrimmed. EN powers every block down. VREF drives the brown-out comparator and the ADC reference buffer, a MOS gate plus 2 pF.

Two pnp_05v5 branches at a 1:8 emitter ratio are each shunted by a res_xhigh_po string. A two-stage Miller OTA with an NMOS input pair holds the two branch voltages equal, and a cascoded PMOS mirror copies the branch current into the output string. A transmission gate picks the string's top (0.9 V) or its tap (0.6 V) and carries no DC current.

```
            VDD
   ┌─────────┬──────────┬──────────────┬──────────────┐
   │     mirror A     mirror B       mirror OUT      gb_cbias
   │    (cascoded, gate pg, cascode gate vcp)        (vcp, vbn from a pg copy)
   │         │va        │vb            │vtop
   │   R1A ┌─┴─┐  R1B ┌─┴─┐ R2        R3A
   │       │   Q1      │   └─Q2 x8     ├── vtap ── R3B ── VSS
   │       VSS         VSS             │
   │                                gb_sel ── VREF (top or tap by RANGE)
   │   gb_ota: inp = vb, inn = va, out = og ── pg
   │   gb_startup: kick on pg with a level, release on the R2 drop, latch, parks the OTA
   └── gb_ctl: EN and RANGE buffers (en, enb, rng, rngb)
```

## Results

Figures from the clean-clone run of `.ci/run` at commit 9084a12: every bench simulates the drawn core extracted (capacitance only, from layout/gb_core.tcl) with the other blocks as schematic transistors with junction areas. Figures are the worst over both ranges. signoff/pending holds every row that is not met, with its figure; doc/datasheet.rst has the rest and doc/crossings.rst the corners outside CI.

| figure | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|
| VREF error (%) | -0.30 | -0.28 | -0.56 | ±1 at tt, ±2.5 | met |
| VREF sigma over mean, 30 seeds (%) | 1.46 | | | 2 at tt | met |
| supply current (uA) | 2.55 | | | 4 at tt | met |
| power-down current (nA) | | | 0.62 | 50 at ff_hot | met |
| box TC (ppm/C) | 17.1 | 18.7 | 16.1 | 60 (30 stretch at tt) | met |
| box TC with the resistor body TC (ppm/C) | 44.3 | 44.5 | 43.2 | project rows 60 (30 stretch at tt) | met, stretch not met |
| PSRR at 1 kHz (dB) | 63.5 | 50.9 | 68.6 | 40 (55 stretch at tt) | met |
| loop phase margin (deg) | 85.6 | 89.0 | 78.6 | 55 | met |
| loop gain margin (dB) | 12.91 | 10.68 | 15.38 | project row 10 | met |
| vbn loop gain at crossover | 0.097 | 0.069 | 0.131 | project row 0.2 | met |
| start-up after a 10 us ramp (us) | 32.6 | 46.3 | 22.1 | 50 | met |
| start-up after EN (us) | 31.6 | 42.5 | 23.7 | 50 | met; 60 of 60 seeds at ss_cold within 44.1 us |
| start-up from the release latch balanced (us) | 19.2 | 18.3 | 22.0 | project row 50 | met |
| release current over Iop | 0.68 to 0.89 over all corners | | | project rows 0.5 to 0.9 | met |
| start-up current once released (nA) | 27.6 | 31.9 | 46.2 | project row 50 | met |
| string nodes or VREF outside VSS - 0.3 V to VDD + 0.3 V (mV) | 0 | 0 | 0 | project rows 0 | met in every run |
| overshoot after ramp, EN or pulse (%) | 2.44 | 1.82 | 3.48 | project rows 1 | not met |
| overshoot after the dips (%) | 2.83 | 1.78 | 4.12 | project rows 1 | not met; every dip recovered within 37.5 us |

## Fresh machine

```
make sim
make check
```

`make sim` builds the netlists and the core's layout, then prints VREF and the supply current at tt in both ranges. `make check` runs the unit tests, reads sweeps/sweeps.toml with `signoff validate`, and runs `signoff run` on each configuration in signoff/ (the whole reference in signoff/geoband.toml, the drawn core alone in signoff/gb_core.toml). CI runs `.ci/run`, which installs pytest and NumPy and then calls `make check`.

## Tools

The project needs ngspice 45, xschem, Magic, netgen and KLayout, Python 3 with NumPy, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` prints its verdict on the last line, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Bench times

Wall time of one run of each bench in the clean-clone CI run at 9084a12 (median over its corners and ranges). Eight runs went side by side, and three more simulations of a long sweep shared the eight cores, so a run alone is faster.

| bench | seconds | runs in CI |
|---|---|---|
| op | 165 | 6, and 60 mismatch seeds |
| pd | 36 | 2 |
| startup | 437 | 8 (two at ff_hot with -20 C) |
| start_seed | 151 | 60 mismatch seeds |
| start_x0 | 151 | 6 |
| start_latch | 78 | 6 |
| dip | 722 | 6 |
| psrr | 166 | 6 |
| loop | 173 | 6 |
| tc | 1246 | 6 |
| tc_body | 1592 | 6 |

The spec check took 6274 s and the whole `.ci/run` 110 minutes of wall time, with 558 minutes of CPU time in its own processes. The drawn core's configuration ended at SIGNOFF PASS. geoband's spec check met 54 of 70 items, and its misses were the rows on signoff/pending and five pending rows that the run had met (sigma, psrr, start_seeds, cold_fast_ramp_peak, dip12), which were then taken off the list. The clean-clone run at bd21d7c, whose devices and CI benches are those of 9084a12, ended at SIGNOFF OPEN after 76 minutes of wall time with nothing else running. Its spec check met 54 of 65 items, and every miss was a row on signoff/pending. reltol 1e-4 (doc/notes/solver_tolerance.rst) costs about 40 % more time points than the run at f683f2b, and tc and tc_body, twelve power-ups each on the extracted core, still set the wall time, which is far over the 30 minutes aimed at.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | the leaf blocks as xschem schematics (gb_core, gb_ota, gb_cbias, gb_startup, gb_ctl, gb_sel) and the hand-written top level cells/geoband.spice |
| layout/ | the Magic script that draws gb_core (`make layout`) and the script that plots it |
| benches/ | ngspice testbenches, the measurement code (gbmeasure.py), the command benches |
| signoff/ | the sign-off configurations (the reference, and the drawn core alone), the locked limits copy and the pending list |
| sweeps/ | the configuration of the long runs outside CI (make crossings, ramp1ms, descent, dipseeds), which includes signoff/geoband.toml (doc/crossings.rst) |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | datasheet, design review table, crossings record and design notes |
