Overshoot at release (open)
===========================

After the supply ramp and after EN, VREF overshoots its final value by up to 29 % at ff_hot and 18 % at tt with RANGE high, against the project's 1 % row. At ss_cold, and at tt with RANGE low, it stays under 1 % (``signoff sim signoff/geoband.toml startup --samples 0``). The start-up times themselves meet the specification with margin (16 to 32 us).

Cause, read from the waveforms:

- The pull on pg is a resistor, and the OTA's second stage M6 is the diode that turns it into a replica of the mirror. The pull current follows pg, which sits near VDD - 1.16 V at ss_cold and near VDD - 1.0 V at ff_hot, so the replica targets about 1 times the operating current at ss_cold and about 2 times at ff_hot.
- The comparator watches vtop, which lags the mirror current by the string's RC (about 1.5 MOhm and the 2 pF load with RANGE high, 3 us), so release comes at 1.0 to 1.6 times the operating current (release_iop).
- At release M6 still carries the whole pull current, so the core first falls back, then the loop recovers past its final value.

Attempts, each run at all three corners with the startup bench:

1. Two-phase release: the pull and the second-stage sink switched first, X released from og about 2 us later through an RC delay. The loop then holds only the sink's current, and the mirror overshot to 1.4 to 1.5 V. Dropped.
2. A pull three times weaker with the sink left on while parked. The cascode bias stayed near VDD at tt, because vbn follows pg weakly, and the core stalled at 0.07 V. Dropped.
3. The comparator's diode moved to the vtop side and its load made small (W 1, L 2), so it is fast and cannot be pulled into the wrong state by a high vtop. Kept: ss_cold went from 9 to 24 % down to under 1 %, and ff_hot from 113 % to 29 %.
4. The pull 40 % weaker (RK 240 um). tt and ff_hot fell to 0 to 15 %, but at ss_cold the replica reached only 0.68 of the operating current and the start-up never released. Dropped.

The spread of the replica's target over corners is the limit of a resistor pull. The next attempt is a pull whose current does not follow pg (a device biased from a VBE-referenced node once the PNPs conduct), together with a comparator on a node with no load capacitance.
