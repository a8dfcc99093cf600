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
   │   gb_startup: flags zero current and vtop below va, pulls pg, parks the OTA
   └── gb_ctl: EN and RANGE buffers (en, enb, rng, rngb)
```

## Results

First cut, schematic transistors with junction areas and estimated wire loads; nothing is drawn or extracted yet. Figures are the worst over both ranges. The pending list (signoff/pending) holds every row that is not met yet, with its figure.

| figure | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|
| VREF error (%) | -0.43 | -0.40 | -0.71 | ±1 at tt, ±2.5 | met |
| VREF sigma over mean, 30 seeds (%) | 1.10 | | | 2 at tt | met |
| supply current (uA) | 2.54 | | | 4 at tt | met |
| power-down current (nA) | | | 0.46 | 50 at ff_hot | met |
| box TC (ppm/C) | 19.1 | 20.4 | unsettled points | 60 (30 stretch) | met at tt and ss_cold |
| box TC with the resistor body TC (ppm/C) | 40.9 | 41.5 | unsettled points | project rows 60 (30 stretch) | met at tt and ss_cold |
| PSRR at 1 kHz (dB) | 55.3 | 52.5 | 57.3 | 40 (55 stretch at tt) | met |
| loop phase margin (deg) | 69.5 | 75.4 | 61.3 | 55 | met |
| start-up after a 10 us ramp (us) | 26.9 | 31.5 | 18.0 | 50 | met |
| start-up after EN (us) | 23.2 | 31.5 | 20.8 | 50 | met |
| overshoot after ramp or EN (%) | 18.5 | 0.4 | 29.2 | project rows 1 | met at ss_cold only |

Runs: `signoff run signoff/geoband.toml` (from `.ci/run` on a clean clone) for VREF, sigma, supply current, power-down current, PSRR, phase margin and tc_body; `signoff sim signoff/geoband.toml tc --samples 0` and `signoff sim signoff/geoband.toml startup --samples 0` (Gear integration) for the box TC, start-up and overshoot. doc/datasheet.rst has the rest.

## Fresh machine

```
make sim
make check
```

`make sim` builds the netlists and the core's layout, then prints VREF and the supply current at tt in both ranges. `make check` runs the unit tests and `signoff run` on each configuration in signoff/ (the whole reference in signoff/geoband.toml, the drawn core alone in signoff/gb_core.toml). CI runs `.ci/run`, which installs pytest and NumPy and then calls `make check`.

## Tools

The project needs ngspice 45, xschem, Magic, netgen and KLayout, Python 3 with NumPy, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` prints its verdict on the last line, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Bench times

Each bench was timed once at ss_cold with `signoff sim signoff/geoband.toml BENCH --corner ss_cold --samples 0 -j 2`, both ranges side by side, wall time on this machine:

| bench | seconds |
|---|---|
| op | 20 |
| pd | 6 |
| startup | 44 |
| dip | 77 |
| psrr | 11 |
| loop | 18 |
| tc | 266 |
| tc_body | 364 |

A whole `signoff run` also runs 30 mismatch seeds of op at tt and of startup at ss_cold in both ranges, and the planted fault. The first full `.ci/run` on a clean clone took about 31 minutes of wall time (the spec check 1789 s, the fault 55 s), with the verdict SIGNOFF OPEN.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | leaf schematics (xschem) and the hand-written top level cells/geoband.spice |
| benches/ | ngspice testbenches, the measurement code (gbmeasure.py), the command benches |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | datasheet, design review table and design notes |
