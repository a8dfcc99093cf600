geoband datasheet
=================

geoband is a current-mode (Banba) bandgap reference for the always-on domain of a low-power MCU on SKY130. It gives 0.6 V or 0.9 V, chosen by RANGE, from a 1.62 to 1.98 V supply, over -20 to 85 C, untrimmed. EN powers every block down and pulls VREF to VSS through the string.

This is the first cut. Every figure below comes from schematic transistors with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification judges on extracted transistors are shown here on schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - EN
     - input
     - high: on. low: every block parked, VREF at VSS
   * - RANGE
     - input
     - high: VREF = 0.9 V. low: VREF = 0.6 V
   * - VREF
     - output
     - drives a MOS gate plus 2 pF, no DC load

Operation
---------

Q1 and eight parallel Q2 units (pnp_05v5_W3p40L3p40) carry the PTAT current, and each branch is shunted by 107 units of res_xhigh_po_1p41 (about 2.14 MOhm), so the mirror carries ``I = VBE1/R1 + dVBE/R2`` with R2 of 10 units. The OTA (nfet_01v8 pair W 40 L 4, two stages, Miller capacitor with a nulling resistor) holds the branch voltages equal. The cascoded PMOS mirror (W 30 L 10, cascodes W 20 L 1) copies I into 78 units, whose top is 0.9 V and whose tap at 52 units is 0.6 V. gb_sel connects the top or the tap to VREF through a transmission gate that carries no DC current.

With EN low, pg and the OTA's first stage sit at VDD, vbn and vcp at VSS, and the start-up holds its pull off. When EN rises (or the supply ramps with EN high) the start-up flags zero current, pulls the mirror gate through a resistor with the OTA's second stage as a diode, and releases when vtop passes va, which happens near the operating current.

Electrical characteristics
--------------------------

Runs: ``signoff run signoff/geoband.toml`` for the static, mismatch and small-signal rows, and ``signoff sim signoff/geoband.toml BENCH --samples 0`` with Gear integration for the start-up, dip and tc benches; schematic transistors, corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), both ranges. The limit is the specification's unless it says project row.

.. list-table::
   :header-rows: 1

   * - parameter
     - worst
     - where
     - limit
   * - VREF error at tt
     - -0.43 %
     - tt, RANGE high
     - ±1 %
   * - VREF error at every corner
     - -0.71 %
     - ff_hot, RANGE high
     - ±2.5 %
   * - VREF sigma over mean, 30 seeds
     - 1.10 %
     - tt, RANGE low
     - 2 %
   * - supply current
     - 2.54 uA
     - tt
     - 4 uA
   * - power-down current
     - 0.46 nA
     - ff_hot
     - 50 nA
   * - PSRR at 1 kHz
     - 52.5 dB
     - ss_cold, RANGE high
     - 40 dB (55 dB stretch at tt: 55.3 dB)
   * - loop phase margin
     - 61.3 deg
     - ff_hot
     - 55 deg
   * - loop gain margin
     - 10.5 dB
     - ss_cold
     - project row 10 dB
   * - start-up after a 10 us supply ramp
     - 31.5 us
     - ss_cold, RANGE high
     - 50 us
   * - start-up after EN
     - 31.5 us
     - ss_cold, RANGE high
     - 50 us
   * - start-up after EN, 30 seeds
     - 59 of 60 runs within 32.1 us; seed 2 stays parked
     - ss_cold, RANGE low, seed 2
     - project row 50 us, not met
   * - start-up current once released
     - 27 nA
     - ff_hot
     - project row 50 nA
   * - overshoot after the supply ramp
     - 29 %
     - ff_hot, RANGE high
     - project row 1 %, not met
   * - overshoot after EN
     - 24 %
     - ff_hot, RANGE high
     - project row 1 %, not met
   * - recovery after a dip to 0.9 V
     - 22.8 us
     - ss_cold, RANGE high
     - project row 50 us
   * - overshoot after dips to 0.9, 1.2, 1.3, 1.4, 1.5 V
     - 11.0, 10.3, 18.8, 1.45, 1.20 %
     - tt, ss_cold, ss_cold, ff_hot, ff_hot
     - project rows 1 %, not met
   * - smallest headroom (VDS less 100 mV)
     - 57 mV
     - OTA tail, ff_hot
     - project rows 50 mV

Temperature coefficient
-----------------------

The tc bench powers the circuit up at 12 temperatures from -20 to 85 C and takes VREF at the end of each 100 us run. At tt and ss_cold every temperature settles and the box TC is 19.1 to 20.4 ppm/C in both ranges (``signoff sim signoff/geoband.toml tc --samples 0``). At ff_hot (ff, 1.98 V) the start-up keeps releasing and falling back for over 100 us at 0 C and below, so those points are not settled and the row is open.

The tc_body bench restores the resistor body's TC, which ngspice drops from res_xhigh_po, through a run-time copy of the kit's resistor card. Its one-resistor known answer compares against the kit's own TC at the run's sheet resistance, so the ratios R(-20 C)/R(25 C) = 1.117 and R(85 C)/R(25 C) = 0.862 apply to the typical sheet resistance only (at ss_cold the run reads 1.1234 and 0.8526, at ff_hot 1.1098 and 0.8706). With the body TC the box TC at tt is 40.9 ppm/C, which meets the 60 ppm/C project row and misses the 30 ppm/C stretch row.

Plots
-----

The plots are generated by doc/plots.py from the data files of a ``signoff run signoff/geoband.toml`` on a clean clone (the run that CI makes).

.. image:: plots/vref_temperature.png

VREF error against temperature, one power-up per point. The ff_hot points at 0 C and below had not settled at the end of their 100 us runs.

.. image:: plots/startup.png

VREF with RANGE high: supply ramp from 0 to 10 us with EN high, EN low at 80 us, EN high again at 100 us.

Known limits of this cut
------------------------

- VREF overshoots after start-up at tt and ff_hot and after supply dips. The causes are in doc/notes/first_cut/release_overshoot.rst.
- One of 30 mismatch seeds at ss_cold stays parked with RANGE low (doc/notes/first_cut/cold_release_threshold.rst).
- The real-number model, the layout and the extracted runs are not built.
- signoff/pending lists every row that is still open, with its figure.
