Slow descent to 1.25 V
======================

The review's hand analysis (design review R7-4) predicts that below about 1.31 V at ss_cold the comparator's load and z's keeper lose their levels, so a release can come at 0.40 to 0.47 Iop inside the diodes-off band, and that seeds whose OTA offset and leg mismatch have opposite signs could hold a stable point there. benches/descent.sp lingers where it predicts the trap: power-up, a 200 us descent from 1.62 V to 1.25 V, 20 us at 1.25 V, and a 10 us return. ``make descent`` runs it at ss_cold over 30 seeds in both ranges.

A run of that target on the landed circuit (3 runs side by side) had finished 29 of the 30 seeds with RANGE low when this note was written, and the seeds with RANGE high had only started. The figures below were labelled by reading each finished run's log; the target's own table was not written yet.

- No seed stayed released in the diodes-off band: every one was armed again at the end of the hold (band_held 0), with the R2 drop between -2.6 and 2.0 mV there.
- The last release before the return came at supplies from 1.25 to 1.39 V and at 0.46 to 0.65 Iop. Seven seeds released under 0.5 Iop, all at 1.25 to 1.27 V, which is the early release the analysis predicts.
- VREF was back within 1 % 32.5 to 41.0 us after the supply returned, with peaks of 1.49 to 2.90 %, the hand-over overshoot of the peak rows. nonphysical_mv was 0 in every run.

So the early release is seen, and the trap that would hold a seed there is not, for these 29 seeds. Rule 9 is not built. The record is incomplete until the target has run all 60 seeds, which stays on signoff/pending.
