geoband datasheet
=================

geoband is a current-mode (Banba) bandgap reference for the always-on domain of a low-power MCU on SKY130. It gives 0.6 V or 0.9 V, chosen by RANGE, from a 1.62 to 1.98 V supply, over -20 to 85 C, untrimmed. EN powers every block down and pulls VREF to VSS through the string.

Every figure in the text and tables below comes from the clean-clone run of ``.ci/run`` at commit 9084a12, which simulates the drawn core extracted (capacitance only) with the other blocks as schematics. Figures are the worst over both ranges. Rows that are not met are listed in signoff/pending with their figures.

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

With EN low, pg sits at VDD, vbn and vcp at VSS, vtop, vtap, va, vb and e2 at VSS, and the start-up holds its kick off. The strings are emptied through weak pull-downs over a few hundred nanoseconds, so EN must stay low for at least 1 us for the next start to begin from VSS. A shorter pulse still restarts the reference, from wherever the strings were. The OTA is then unbiased and not parked, so its first-stage output floats and M6 can only pull pg toward VDD. When EN rises (or the supply ramps with EN high) the start-up is armed: the OTA's tail and M6's source are open, x is tied to pg and the Miller capacitor's free end to og, vcp is held at VSS, and the kick pulls pg down to a level set by a small pfet diode beside the mirror, a fast pull helping while the mirror is far below its current. A comparator watches the drop across R2 and releases the kick short of the operating current (the release row below). The release is latched, and EN low or the zero-current flag re-arms it. The OTA then finishes the approach from below.

Electrical characteristics
--------------------------

Corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), both ranges, Gear integration. The limit is the specification's unless it says project row.

.. list-table::
   :header-rows: 1

   * - parameter
     - worst
     - where
     - limit
   * - VREF error at tt
     - -0.30 %
     - tt
     - ±1 %
   * - VREF error at every corner
     - -0.56 % (ff_hot)
     - 
     - ±2.5 %
   * - VREF sigma over mean, 30 seeds
     - 1.46 % with RANGE low (1.44 % with RANGE high)
     - tt
     - 2 %
   * - box TC, -20 to 85 C
     - 16.1 to 18.7 ppm/C (18.7 at ss_cold)
     - 
     - 60 ppm/C (30 stretch at tt)
   * - box TC with the resistor body TC restored
     - 43.2 to 44.5 ppm/C
     - 
     - project rows 60 ppm/C (30 stretch at tt)
   * - supply current
     - 2.55 uA
     - tt
     - 4 uA
   * - power-down current
     - 0.62 nA
     - ff_hot
     - 50 nA
   * - PSRR at 1 kHz
     - 50.9 dB at ss_cold (63.5 dB at tt)
     - 
     - 40 dB (55 dB stretch at tt)
   * - loop phase margin
     - 78.6 deg at ff_hot
     - 
     - 55 deg
   * - loop gain margin
     - 10.68 dB at ss_cold
     - 
     - project row 10 dB
   * - loop gain through vbn at crossover
     - 0.131 at ff_hot
     - 
     - project row 0.2
   * - start-up after a 10 us supply ramp
     - 46.3 us at ss_cold
     - 
     - 50 us
   * - start-up after EN
     - 42.5 us at ss_cold
     - 
     - 50 us
   * - start-up after EN, 30 seeds
     - all 60 runs within 44.1 us
     - ss_cold
     - project row 50 us
   * - start-up after a 1 us EN-low pulse at ff, 1.98 V, -20 C
     - 18.5 us (15.2 us in the other range), release at 0.88 Iop in both ranges
     - 
     - project rows 50 us and 0.5 to 0.9
   * - release current over Iop
     - 0.68 to 0.89
     - every corner
     - project rows 0.5 to 0.9
   * - start-up current once released
     - 46.2 nA
     - ff_hot
     - project row 50 nA
   * - overshoot after the ramp, EN and the pulse
     - 3.48 % after the pulse at ff_hot with RANGE low (2.44 % at tt and 1.82 % at ss_cold, both after the pulse with RANGE low)
     - 
     - project rows 1 %, not met
   * - recovery after dips to 0.9 to 1.5 V
     - every dip within 37.5 us
     - 
     - project rows 50 us
   * - overshoot after dips to 0.9, 1.2, 1.3, 1.4, 1.5 V
     - 4.12, 3.82, 2.50, 1.70, 1.69 % (ff_hot, ff_hot, tt, ss_cold, ss_cold, all with RANGE low)
     - 
     - project rows 1 %, not met
   * - peak mirror current after a dip, over Iop
     - 1.84 (1.2 V dip at ff_hot with RANGE high)
     - 
     - project row 1.02, not met

Temperature coefficient
-----------------------

The tc bench powers the circuit up at 12 temperatures from -20 to 85 C and takes VREF at the end of each 100 us run. Every point settled at every corner in both ranges, in the tc and the tc_body bench alike (rows tc_settled and tc_body_settled).

The tc_body bench restores the resistor body's TC, which ngspice drops from res_xhigh_po, through a run-time copy of the kit's resistor card. Its one-resistor known answer compares against the kit's own TC at the run's sheet resistance, so the ratios R(-20 C)/R(25 C) = 1.117 and R(85 C)/R(25 C) = 0.862 apply to the typical sheet resistance only. The bench's unit tests hold the known answer to 1.1234 and 0.8526 at ss_cold and to 1.1098 and 0.8705 at ff_hot. With the body TC the box TC meets the 60 ppm/C project row and misses the 30 ppm/C stretch row.

Plots
-----

The VREF-against-temperature and start-up plots were generated by doc/plots.py from the data files of the clean-clone run at 7503a56, an earlier circuit, and have not been redone on the present one. The layout plot is of the present core.

.. image:: plots/vref_temperature.png

VREF against temperature, one power-up per point, one panel per range.

.. image:: plots/startup.png

VREF with RANGE high: supply ramp from 0 to 10 us with EN high, EN low from 80 to 100 us, and a 1 us EN-low pulse at 180 us.

.. image:: plots/gb_core_layout.png

The drawn core (layout/gb_core.tcl, plotted by layout/plot.py from the built GDS): resistor array at the left, PNP array at the bottom, mirror, OTA and Miller capacitor at the right.

Known limits
------------

- VREF overshoots the 1 % project rows after the hand-over at every corner, most with RANGE low (doc/notes/fast_corner_overshoot.rst), and so does every dip that ends in a start from below.
- The headroom flag trips on the level of pg, near 1.5 V of supply at ss_cold, so a supply held between about 1.2 and 1.5 V there restarts the core every 20 to 25 us (the design review's hand arithmetic). On a 1 ms supply ramp the core therefore restarts several times while the supply rises through about 1.2 to 1.5 V. The 1 ms ramp has not been rerun on this circuit. On the circuit of 51238b0 VREF was within 1 % at the end of every ramp (doc/crossings.rst).
- The real-number model is not built.
- signoff/pending lists every row that is still open, with its figure.
