Overshoot after the hand-over at ff_hot
=======================================

At ff_hot, RANGE low, VREF still overshoots after each start although the release comes below the operating current. At release the OTA's input sits 20 to 30 mV away from balance (va above vb), so the first stage is steered hard and slews pg by its tail current over CC, while va and vb follow the mirror current only through the branches' time constants. The current rises past Iop before the first stage sees the error change sign, by about 12 % at ff_hot. At ss_cold, and at tt with RANGE high, the same hand-over stays under 1 %; at tt with RANGE low VREF overshoots by up to 3.4 % (clean-clone run).

Attempts, each a startup run at ff_hot with RANGE low (schematic start-up, ramp, EN and 1 us EN-low pulse peaks):

.. list-table::
   :header-rows: 1

   * - attempt
     - release_iop
     - peaks (%)
     - result
   * - vcp held at VSS until the fast pull lets go, then free (hold = park and not f)
     - about 1.0
     - worse
     - vcp rose to 1.1 V during the kick; dropped, hold = park kept
   * - 20 x 20 um MOS capacitor on vcp to slow its rise after release
     - 0.86 to 0.89
     - 1.63, 4.46, 5.72
     - no gain, dropped
   * - fast-pull flag threshold five times lower (MFP W15)
     - 0.76
     - 2.54, 5.12, 5.72
     - worse, dropped
   * - fast pull also gated by the zero-current flag z (extracted core)
     - 0.72
     - 2.84, 6.40, 6.90
     - worse, dropped
   * - kick diode left on pg for about 5 us after release (MKDS gate slowed by a W0.5 L20 pull-up)
     - 0.68
     - 3.09, 6.80, 7.36
     - no gain, dropped
   * - comparator offset raised (MC1 W5.5 in place of W6)
     - 0.71
     - 2.82, 5.92, 6.54
     - best so far, kept; the release stays between 0.59 and 0.71 Iop at ss_cold and ff_hot
   * - loop retuned (RZ 62 to 68 um, CC 73 to 80 um equivalent)
     - unchanged
     - no clear gain
     - phase margin at ff_hot up to 70.7 deg, but the gain margin at ss_cold fell under 10 dB; dropped
   * - Miller capacitor held at og while parked (MZP, MZN in the OTA), with the OTA's park following EN
     - 0.70 to 0.71
     - 2.69, 5.08, 6.44
     - small gain, kept for the start with x at 0 V (doc/notes/x_forced_in_power_down.rst); the EN start at -20 C went from 0.88 to 1.05 %
   * - tail switch M5S driven through an RC of 2 us and of 8 us (ideal R and C added to a copy of the extracted netlist, not built)
     - unchanged
     - 1.92, 4.20, 5.69 (2 us); 1.32, 4.35, 5.46 (8 us)
     - a slower first stage trims the peaks by about a fifth only; dropped
   * - about 1 pF on va (ideal 1 and 3 pF in a copy of the extracted netlist; then a 22 um MiM unit from va to VSS)
     - 0.70
     - 2.34, 2.83, 3.23 (ideal 1 pF); 2.40, 3.87, 4.61 (MiM)
     - with the MiM unit tt with RANGE low went to 2.74, 2.71, 2.67 %, ss_cold with RANGE high no longer settled within 70 us, and the EN start at -20 C rose to 3.30 %; dropped
   * - kick reference as an ideal 555 nA source, pull near 1.0 Iop at ff_hot (copy of the extracted netlist, not built)
     - not measured
     - 5.90, 8.63, 9.64
     - worse; dropped
   * - kick reference as an ideal 1500 nA source, about 1.5 times the present pull (copy of the extracted netlist, not built)
     - not measured
     - 1.69, 3.60, 5.51
     - better, but the pull would be near 2.7 Iop, over the 2 Iop row; dropped

Every change that lowers the release current raises the overshoot, so the error at release, not the release point, sets it. After the release the mirror gate overshoots its final level by about 7 mV at ff_hot with RANGE low (0.984 V against 0.991 V, from a copy of the startup deck saving pg, x, va and vb), which is some 10 % of its travel after the release, as a loop with about 56 deg of phase margin would do. In weak inversion 7 mV is close to 20 % of mirror current, and the string's time constant leaves about 5 % on VREF. The kick's level moves with the supply, because its reference is (VDD - VGS) over a resistor: pull_iop is 1.04 at ss_cold (1.62 V) and 1.76 at ff_hot (1.98 V). A kick of about 1.0 Iop at ff_hot (the reference resistor replaced by an ideal 555 nA source in a copy of the extracted netlist) made the peaks worse, 5.90, 8.63 and 9.64 %, so a weaker pull is not the way either. The slower hand-over that was the next step before (the tail brought up over microseconds) was tried with ideal parts and gave too little to draw. ramp_peak, en_peak and pulse_peak stay in signoff/pending at ff_hot with their figures.
