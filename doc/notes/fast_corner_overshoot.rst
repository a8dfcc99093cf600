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

Every change that lowers the release current raises the overshoot, so the error at release, not the release point, sets it. What is left to try is a slower hand-over: the OTA's tail brought up over a few microseconds after release, so that the first stage cannot slew ahead of va and vb. That changes the drawn OTA. ramp_peak, en_peak and pulse_peak stay in signoff/pending at ff_hot with their figures.
