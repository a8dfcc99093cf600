Loop gain through vbn
=====================

gb_cbias makes vbn from MB1, a copy of the mirror on pg with RB as its source degeneration, into the diode MB2. vbn biases the OTA's tail M5 and its second-stage sink M7, so a second loop runs from pg through MB1 and vbn to M7 and back to og. This loop is positive, because a falling pg raises vbn and M7 then pulls og further down. The loop bench opens vbn at the output of gb_cbias with Tian's injection and reads the gain of this loop at the main loop's crossover (vbn_loop_gain, project row at most 0.2). Before the change below it read 0.293 at ff_hot with RANGE low, and the gain kept rising past the crossover to 0.36 near 110 kHz.

Every figure in this note comes from ``signoff sim signoff/geoband.toml BENCH --corner CORNER --at range=R`` on the extracted core, and is named below by bench, corner and RANGE. Results and the two sections after Attempts are for attempt 3, the circuit now in gb_cbias.

Low-pass at the gate of MB1
---------------------------

RF, 750 um of res_xhigh_po_0p35, is placed between pg and the gate of MB1 (net pg_filtered). The gate of MB1 is the filter's capacitor. We measured it with a small-signal run of MB1, RB and MB2 alone, biased at the loop bench's pg, and the run reproduced the bench's vbn within 1 mV. RF was read from a one-resistor deck at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - RF
     - gate of MB1
     - time constant
     - pole
   * - ff_hot
     - 4.70 MOhm
     - 1.17 pF
     - 5.5 us
     - 29 kHz
   * - tt
     - 5.53 MOhm
     - 1.18 pF
     - 6.5 us
     - 24 kHz
   * - ss_cold
     - 6.36 MOhm
     - 1.19 pF
     - 7.6 us
     - 21 kHz

The pole lies under the 50 to 64 kHz crossover at every corner. RF carries no DC current, so vbn, vcp and the headroom figures are those of before.

While hold is high, a transmission gate shorts RF (MBYN driven by hold, MBYP by holdb from the inverter MBIP and MBIN). A single nfet would not do, because pg starts the kick at VDD, and a single pfet would stay off at ss_cold, where pg sits at 0.46 V. During the kick MB1 therefore follows pg as before, and vbn is at its level when the start-up releases. After the release vbn follows the mirror current with the filter's time constant. The gate of MB1 was already on pg, so the kick sees no added capacitance.

Note that ngspice drops the body TC of res_xhigh_po. In silicon RF is about 14 % lower at 85 C, which moves the ff_hot pole to about 33 kHz. Scaling the simulated figure by the first-order filter's magnitude at the 50 kHz crossover gives about 0.14 at ff_hot in place of 0.129.

Results
-------

Loop bench, every corner and both ranges:

.. list-table::
   :header-rows: 1

   * - corner
     - RANGE
     - vbn_loop_gain
     - phase margin (deg)
     - gain margin (dB)
     - UGF (kHz)
   * - tt
     - low
     - 0.096
     - 87.3
     - 12.84
     - 54.3
   * - tt
     - high
     - 0.096
     - 87.2
     - 12.85
     - 54.3
   * - ss_cold
     - low
     - 0.068
     - 91.0
     - 10.58
     - 64.2
   * - ss_cold
     - high
     - 0.068
     - 90.9
     - 10.59
     - 64.2
   * - ff_hot
     - low
     - 0.129
     - 80.0
     - 15.33
     - 49.9
   * - ff_hot
     - high
     - 0.129
     - 80.0
     - 15.34
     - 49.9

Most of the phase margin comes from taking the vbn path out of the crossover region. With a low-pass on vbn itself and pg loaded as before (attempt 1 below), ff_hot read 76.4 deg. The gain margin at ss_cold stays the tightest figure, 0.58 dB over its row.

Start-up bench:

.. list-table::
   :header-rows: 1

   * - case
     - ff_hot, RANGE low
     - ss_cold, RANGE high
   * - start after the ramp, EN and the pulse (us)
     - 21.5, 23.1, 22.9
     - 34.9, 31.2, 31.0
   * - overshoot after the ramp, EN and the pulse (%)
     - 2.15, 3.97, 4.31
     - 0.88, 0.91, 0.94
   * - release_iop after the ramp, EN and the pulse
     - 0.708, -0.563, 0.691
     - 0.149, 0.584, 0.580
   * - pull_iop
     - 1.76
     - 1.04
   * - start-up current (nA)
     - 18.6
     - 0.24
   * - ff, 1.98 V, -20 C: start after the ramp and EN (us)
     - 14.8, 14.4
     -
   * - ff, 1.98 V, -20 C: overshoot after the ramp and EN (%)
     - 0.99, 0.83
     -

The two outlying release_iop figures are samples taken on the park edge, described under Release current at the park edge.

Op bench: supply current 2.52 uA at tt, and the smallest headroom is the OTA tail's, 57.7 mV at ff_hot, both as before. PSRR at 1 kHz reads 65.7 dB at tt with RANGE low, 54.6 and 51.1 dB at ss_cold and 69.7 and 66.5 dB at ff_hot (RANGE low and high). At tt with RANGE high the psrr bench stopped on a false operating point, described under Output string runaway in the psrr bench. The tc bench read 16.1 ppm/C at ff_hot with RANGE low and 18.7 ppm/C at ss_cold with RANGE high, with every point settled, and the pd bench read 0.55 nA at ff_hot with RANGE low.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - figures
     - result
   * - none (gb_cbias as at commit fe633cd)
     - loop, ff_hot, RANGE low
     - vbn_loop_gain 0.293, 56.3 deg, 10.54 dB, UGF 57.1 kHz
     - row missed
   * - none
     - startup, ff_hot, RANGE low
     - start 15.0, 16.9 and 16.8 us, overshoot 2.78, 6.40 and 7.01 %, release_iop 0.711, 0.697 and 0.698, overshoot at -20 C 2.43 and 0.88 %
     - reference for the start-up
   * - 1: RF 300 um from the MB2 diode to vbn, an nfet W20 L20 as capacitor on vbn, MB3 left on the diode
     - loop, ff_hot, RANGE low
     - vbn_loop_gain 0.124, 76.4 deg, 16.52 dB
     - row met
   * - 1
     - loop, ss_cold, RANGE high
     - vbn_loop_gain 0.065, 85.5 deg, 11.53 dB
     - row met
   * - 1
     - startup, ff_hot, RANGE low
     - start 44.1, 46.3 and 46.1 us, overshoot 23.3, 25.7 and 25.9 %, at -20 C start 47.9 and 48.1 us with overshoot 9.8 and 13.4 %
     - dropped, because vbn lagged the kick and the start-up fired twice
   * - 2: attempt 1 with an nfet on hold shorting RF
     - startup, ff_hot, RANGE low
     - start 37.8, 39.9 and 39.7 us, overshoot 9.97, 11.15 and 11.21 %, at -20 C VREF settled at 2.97 V after the ramp and no release was measured
     - dropped, because MB1 still had to charge the capacitor on vbn during the kick
   * - 3: RF 750 um between pg and the gate of MB1, transmission gate on hold
     - loop at every corner and range, startup at ff_hot (RANGE low) and ss_cold (RANGE high), op and psrr at every corner and range, tc at ff_hot (RANGE low) and ss_cold (RANGE high), pd at ff_hot (RANGE low)
     - as in Results
     - kept

Start-up with a slow vbn
------------------------

A capacitor on vbn cannot be charged in time. At ff_hot the mirror starts to conduct about 1.5 us before the release, and MB1 then has to charge the capacitor through the diode. In attempt 2 vbn stood at 0.14 to 0.18 V at the release, against 0.45 to 0.49 V before the change. The OTA's tail and sink were nearly off, the mirror current fell from about 0.5 to 0.15 uA, the zero-current flag re-armed the start-up 5 us later, and the second release overshot. These waveforms come from the startup bench's own deck at ff_hot, RANGE low, rerun with more nodes saved.

Filtering at the gate of MB1 leaves the charge with pg, which the kick drives anyway. vbn then starts from its level at the release (about 0.7 Iop) and comes up with the filter's time constant, which is the slower tail after release that the note Overshoot after the hand-over at ff_hot proposed. The overshoot at ff_hot, RANGE low fell from 2.78, 6.40 and 7.01 % to 2.15, 3.97 and 4.31 %, and at ff, 1.98 V, -20 C from 2.43 to 0.99 % after the ramp. The start took about 6 us longer at ff_hot. At ss_cold with RANGE high it took 34.9, 31.2 and 31.0 us, against the worst figures at ss_cold of the clean-clone run at 7503a56, 36.1, 32.8 and 32.5 us. The overshoot rows are still missed at ff_hot.

Release current at the park edge
--------------------------------

The startup bench reads release_iop from the replica leg's current at the instant park falls. vcp is released on the same edge and co rises by about 0.7 V within 0.3 us, so the replica's drain capacitance adds a displacement current to the sample, and the figure depends on where the time step lands. With attempt 3 the bench read -0.563 after EN at ff_hot (RANGE low) and 0.149 after the ramp at ss_cold (RANGE high). The same decks rerun with more nodes saved released at 0.69 and 0.59 Iop, and both show the replica current dipping by 0.06 to 0.1 uA on the edge. The start-up before the change read -0.121 after EN at ff, 1.98 V, -20 C, where no release row applies. A sample taken just before the edge, as pull_iop is, would not see the step.

Output string runaway in the psrr bench
---------------------------------------

At tt with RANGE high the psrr bench's power-up transient settled with VREF at 2.51 V and nodes of the core's resistor strings near 2e8 V, so the operating point check failed. This is the res_xhigh_po body model's non-physical solution described in the note Output string runaway in one mismatch seed. The op, startup, dip and tc benches step at 50 ns to avoid it, while the psrr and loop benches still step their power-up at 100 ns. The loop bench at the same corner and range settled normally.
