Headroom flag on a threshold step (withdrawn)
=============================================

This flag was built to close design review R5-1 and R5-2 and was withdrawn after the runs under Withdrawn below; the start-up keeps the flag on pg's level (doc/notes/lost_headroom_rearm.rst). It compared pg with a fixed level near the bottom of the M7 sink's range, where pg goes only once the OTA has lost it. MLS, an lvt nfet, has its source on pg and its gate on nd, the drain of MLD, a diode-connected regular nfet. MLD has an eighth of the W/L of MLS. MLU, a pfet copy of the mirror (W0.5 L20, 27 to 32 nA at Iop), feeds MLD, and a second copy, MLL, is the load of MLS, so the two currents stay in ratio at any supply. In weak inversion the current of MLS is set by its source, so MLS outdraws MLL once pg falls under the threshold step between the two device types, divided by the slope factor n because MLS has its body at VSS, plus VT ln 8. lhb then falls, and lh, its inverse, sets the dump latch, which is unchanged. The trip does not depend on the absolute threshold, so it moved by 20 mV or less over the corners.

While armed, MLZ holds nd at VSS and MLK holds lhb at VDD, so MLS cannot feed pg during the kick. After the release nd reaches 90 % of its level in 0.8 us (startup copy of attempt 1 at ss_cold with RANGE high). MLKN, an nfet on park, also holds lh low, because MLK cannot pull lhb up on a supply ramp until VDD passes a pfet threshold. In normal operation lhb sits at VDD and MLL carries no current, so MLU is the flag's only supply branch, and the startup bench already counts it.

Trip level
----------

pg sits at VDD minus the mirror's Vsg at Iop, which is 1.16 V at ss_cold, 1.08 V at tt and 0.99 V at ff_hot (pg settled in the dip copies below). M7 with its switch keeps 95 % of its current down to 0.11 to 0.12 V at every corner, and 90 % down to 0.07 to 0.09 V (DC sweep of M7 and M7S with vbn at its settled value). A DC sweep of the flag alone puts the trip at the levels in the table. While the OTA holds pg, pg reaches the trip only with the supply under about 1.32 V (ss_cold), 1.24 V (tt) and 1.16 V (ff_hot). The flag it replaces tripped at 0.35, 0.27 and 0.2 V, near 1.5, 1.35 and 1.2 V.

.. list-table:: trip of the flag alone (DC sweep of pg)
   :header-rows: 1

   * - supply (V)
     - ss_cold (V)
     - tt (V)
     - ff_hot (V)
   * - 1.0
     - 0.137
     - 0.143
     - 0.153
   * - 1.2
     - 0.153
     - 0.159
     - 0.167
   * - 1.3
     - 0.161
     - 0.166
     - 0.172
   * - 1.5
     - 0.172
     - 0.176
     - 0.181

The trip rises with the supply because MLD moves towards moderate inversion as the copies' current grows. In the dip bench at ss_cold with RANGE low, lh crossed half the supply 0.5 to 0.6 us after pg passed 0.16 V, with pg then at 0.128 to 0.142 V. Mismatch moves the trip by about 3 mV (one sigma, from the kit's coefficients for MLS, MLD and the two copies).

What a dip does without a flag
------------------------------

We ran copies of the dip bench at 51238b0 with lh held at VSS and the core's nodes saved (RANGE low, the sign-off's ngspice settings). "Lost" means that x sat on the OTA's tail (within 2 mV), so M6 could no longer hold pg and the mirror ran over Iop until the supply returned. "Held" means x stayed 27 mV or more above the tail.

.. list-table:: dip copies without a flag, RANGE low
   :header-rows: 1

   * - corner
     - dip (V)
     - lowest pg (V)
     - OTA
     - mirror peak (Iop)
     - peak after the dip (%)
   * - ss_cold
     - 1.2
     - 0.025
     - lost
     - 1.65
     - 27.6
   * - ss_cold
     - 1.3
     - 0.134 at the start of the bottom, 0.091 at its end
     - lost
     - 1.65
     - 29.9
   * - ss_cold
     - 1.4
     - 0.236
     - held, x 32 mV over the tail
     - 1.08
     - 1.79
   * - ss_cold
     - 1.5
     - 0.339
     - held
     - 1.01
     - 0.64
   * - tt
     - 1.2
     - 0.116 at the start of the bottom, 0.069 at its end
     - lost
     - 1.58
     - 13.4
   * - tt
     - 1.3
     - 0.210
     - held, x 27 mV over the tail
     - 1.15
     - 1.95
   * - tt
     - 1.4
     - 0.316
     - held
     - 1.04
     - 1.22
   * - ff_hot
     - 0.9
     - 0.01 (under 0 V on the falling edge)
     - lost, mirror at 0.23 Iop, so z did not re-arm
     - 1.35
     - 24.6
   * - ff_hot
     - 1.2
     - 0.204
     - held, x 50 mV over the tail
     - 1.10
     - 1.29
   * - ff_hot
     - 1.3
     - 0.307
     - held
     - 1.06
     - 1.42

In the 0.9 V dips at ss_cold and tt the core collapses and z re-arms without the flag. Every lost case has pg at or under 0.134 V, and every held case at or over 0.204 V, so the trip sits in that gap. Against the trip at the dip's supply, the margin is 27 mV (ss_cold, 1.3 V) and 43 mV (tt, 1.2 V) on the lost side when the bottom is reached, growing as pg keeps falling, and 37 mV (ff_hot, 1.2 V), 44 mV (tt, 1.3 V) and 69 mV (ss_cold, 1.4 V) on the held side.

In the held dips at 1.3 and 1.4 V the first stage is near the end of its range, so the OTA's gain has dropped. VREF rises by 6.4 % (ss_cold, 1.4 V), 12.7 % (tt, 1.3 V) and 8.6 % (ff_hot, 1.2 V) during the dip, and the mirror reaches 1.07 to 1.14 Iop. These dips are no longer dumped, and their peaks after the dip are what is left of that error when the supply returns.

The 1.2 V dip at ff_hot no longer re-arms, because the OTA holds pg at 0.204 V. A flat trip that caught it (over 0.21 V) would come within 25 mV of pg in the 1.4 V dip at ss_cold. A trip that follows VT alone (MLS and MLD of one type) could sit at 0.16 V at ss_cold and 0.23 V at ff_hot, but by hand arithmetic it would then be 0.19 V at tt, 20 mV under pg in the 1.3 V dip there and 23 mV over pg in the 1.2 V dip at ff_hot, so the decision would follow temperature rather than the OTA's state. It was not built. A start from below also overshoots more at ff_hot (4.5 % after the 0.9 V dip with RANGE low) than this dip does (1.46 %).

With RANGE high a start from below overshoots less (at most 1.00 % at ss_cold at 51238b0), so the held dips that are no longer dumped read more than a restart would: 2.33 % after the 1.4 V dip at ss_cold (0.98 % when it was dumped) and 2.85 % after the 1.3 V dip at tt (1.51 %). With RANGE low the same dips read 1.83 % and 1.98 %, and the 1.4 V dip at ss_cold read 1.91 % when it was dumped. By the table above a flat trip near 0.28 V would dump the held dips at 1.4 V (ss_cold), 1.3 V (tt) and 1.2 V (ff_hot) and leave the 1.5 V dip at ss_cold alone, with 27 mV to pg in the 1.3 V dip at ff_hot as its smallest margin. It was not built.

Attempts
--------

Figures come from ``signoff sim`` runs of one bench at one corner, except where a copy is named. Peaks and recovery times are listed for the 0.9, 1.2, 1.3, 1.4 and 1.5 V dips. "Re-armed" lists the dips in which park rose (dNN_release_iop not -1).

.. list-table::
   :header-rows: 1

   * - attempt
     - bench, corner, RANGE
     - figures
     - result
   * - flag on the level of pg (lvt nfet against MLU), at 51238b0
     - dip, ss_cold, low
     - peaks 2.00, 2.00, 1.96, 1.91, 1.93 %. Recovery 37.5, 28.8, 27.3, 26.2, 26.9 us. Re-armed in every dip. Mirror peak 1.094 Iop
     - starting point
   * - flag on the level of pg, at 51238b0
     - startup, ss_cold, high
     - start after the ramp, EN and pulse 44.3, 39.8, 39.8 us. Peaks 1.04, 1.00, 1.01 %. Release 0.673, 0.670, 0.666 Iop. startup_na 31.9 nA
     - starting point
   * - flag on the level of pg, at 51238b0
     - startup, ff_hot, low
     - start after the ramp, EN and pulse 22.2, 23.9, 23.6 us. Peaks 2.30, 3.29, 4.13 %. At -20 C 21.5 and 14.8 us, peaks 1.20 and 0.99 %. startup_na 46.2 nA
     - starting point
   * - flag on the level of pg, at 51238b0
     - dip, ss_cold, tt and ff_hot, high
     - peaks 1.00, 0.98, 0.99, 0.98, 0.98 % (ss_cold), 1.92, 1.63, 1.51, 1.39, 1.11 % (tt), 2.81, 2.21, 1.62, 1.49, 1.28 % (ff_hot). Re-armed in every dip at ss_cold, in the 0.9 to 1.3 V dips at tt, in the 0.9 and 1.2 V dips at ff_hot
     - starting point
   * - no flag (lh held at VSS)
     - dip copies, ss_cold, tt and ff_hot, low
     - see the table above
     - sets the trip
   * - 1: MLS on pg against MLD, trip 0.15 to 0.17 V
     - dip, ss_cold, low
     - peaks 2.09, 2.11, 2.05, 1.83, 0.60 %. Recovery 39.1, 38.4, 31.5, 1.3, 0 us. Re-armed in the 0.9, 1.2 and 1.3 V dips (0.66 Iop). Mirror peak 1.073 Iop
     - replaced by 2
   * - 1
     - dip, tt, low
     - peaks 3.35, 3.37, 1.98, 1.08, 0.90 %. Recovery 29.4, 26.5, 13.1, 10.5, 8.0 us. Re-armed in the 0.9 and 1.2 V dips. Mirror peak 1.136 Iop (1.3 V dip)
     - replaced by 2
   * - 1
     - dip, ff_hot, low
     - peaks 4.51, 1.46, 1.26, 1.19, 1.02 %. Recovery 24.0, 12.0, 11.1, 10.5, 9.7 us. Re-armed in the 0.9 V dip (0.77 Iop). Mirror peak 1.100 Iop
     - replaced by 2
   * - 1
     - startup, ss_cold, high
     - start after the ramp, EN and pulse 44.6, 31.7, 40.2 us. Peaks 1.05, 1.00, 1.02 %. Release 0.673, 0.671, 0.667 Iop. startup_na 31.6 nA
     - replaced by 2
   * - 1
     - op, tt, low
     - VREF error -0.295 %, idd 2.547 uA
     - replaced by 2
   * - 1
     - copies of the dip at ss_cold, low, and of the startup at ss_cold, high, with the flag's nodes saved
     - lhb stays at VDD in the 1.4 and 1.5 V dips and in every start once VDD is up. On the supply ramp lh rose to 0.77 V at VDD 0.98 V, with dp under 0.03 V
     - lh not held at low supply, MLKN added
   * - 2: as 1, with MLKN
     - dip, ss_cold, low
     - peaks 2.08, 2.12, 2.05, 1.83, 0.60 %. Recovery 39.1, 38.4, 31.5, 1.3, 0 us. Re-armed in the 0.9, 1.2 and 1.3 V dips (0.66 Iop). Mirror peak 1.073 Iop
     - kept
   * - 2
     - dip, tt, low
     - peaks 3.35, 3.39, 1.98, 1.08, 0.90 %. Recovery 29.4, 26.7, 13.1, 10.5, 8.0 us. Re-armed in the 0.9 and 1.2 V dips (0.66 Iop). Mirror peak 1.136 Iop
     - kept
   * - 2
     - dip, ff_hot, low
     - peaks 4.52, 1.46, 1.26, 1.19, 1.02 %. Recovery 24.0, 12.0, 11.1, 10.5, 9.7 us. Re-armed in the 0.9 V dip (0.76 Iop). Mirror peak 1.100 Iop
     - kept
   * - 2
     - dip, ss_cold, high
     - peaks 1.06, 1.05, 1.00, 2.33, 0.64 %. Recovery 36.9, 33.3, 24.4, 2.2, 0 us. Re-armed in the 0.9, 1.2 and 1.3 V dips. Mirror peak 1.073 Iop
     - kept, the 1.4 V dip reads more than when it was dumped
   * - 2
     - dip, tt, high
     - peaks 1.94, 1.83, 2.85, 1.25, 1.00 %. Recovery 32.7, 25.4, 13.5, 10.5 us, and 0.006 us after the 1.5 V dip. Re-armed in the 0.9 and 1.2 V dips. Mirror peak 1.136 Iop
     - kept, the 1.3 V dip reads more than when it was dumped
   * - 2
     - dip, ff_hot, high
     - peaks 2.79, 1.92, 1.44, 1.34, 1.17 %. Recovery 23.5, 12.8, 11.9, 11.1, 10.2 us. Re-armed in the 0.9 V dip. Mirror peak 1.100 Iop
     - kept
   * - 2
     - op, tt, low
     - VREF error -0.295 %, idd 2.547 uA
     - kept
   * - 2
     - startup, ss_cold, high
     - start after the ramp, EN and pulse 44.7, 31.7, 40.7 us. Peaks 1.05, 0.99, 1.04 %. Release 0.671, 0.671, 0.666 Iop. startup_na 31.6 nA
     - kept
   * - 2
     - startup, ff_hot, low
     - start after the ramp, EN and pulse 22.3, 24.0, 23.5 us. Peaks 2.32, 3.43, 4.18 %. Release 0.805, 0.795, 0.797 Iop. At -20 C 21.6 and 14.8 us, peaks 1.22 and 0.95 %. startup_na 46.1 nA
     - kept
   * - 2
     - copies of the startup at ff_hot, low, at 85 C and -20 C, with the flag's nodes saved
     - three releases in each run. From 10 us on, lh under 1 mV, lhb over 1.97 V and dp under 8 mV. On the ramp lh reached 0.13 V (85 C) and 0.26 V (-20 C)
     - kept

Withdrawn
---------

A design review of the flag (R6-1) worked out that the OTA loses pg near 1.37 V at ss_cold and 1.27 V at tt, where x reaches the tail, while a held pg reaches the trip only under about 1.32 and 1.24 V. A dip into that band winds the OTA up and does not trip. Runs on copies of the CI dip decks with the sign-off tool's start-up file, the dips moved into the band, RANGE low:

.. list-table::
   :header-rows: 1

   * - corner, dips (V)
     - peaks, flag on pg's level (%)
     - peaks, threshold-step flag (%)
     - mirror peak (Iop)
   * - ss_cold, 1.30 1.33 1.35 1.37 1.40
     - 1.96, 1.94, 1.93, 1.91, 1.91
     - 2.05, 2.01, 11.8, 6.73, 1.83
     - 1.09 against 1.49
   * - tt, 1.20 1.23 1.25 1.27 1.30
     - 3.02, 2.90, 2.84, 2.82, 2.76
     - 3.37, 3.32, 3.23, 4.75, 1.98
     - 1.05 against 1.35

``make ramp1ms`` with the threshold-step flag (commit de6cc74) gave VREF peaks while the supply rises of 48.8 % at ss_cold, 19.3 % at tt and 12.6 % at ff_hot (worst range), against 1.67, 3.94 and 7.95 % with the flag on pg's level at 51238b0. The flag on pg's level trips before the OTA loses pg at every corner, so its cost is a restart in dips that the OTA would hold and cycling while the supply sits low at ss_cold (R5-1, R5-2), both bounded. The threshold-step flag traded that for wind-up in a band that every slow ramp crosses, so it was withdrawn. A trip on x nearing the OTA's tail, which comes before the loss, remains the fix we see; it needs x and the tail brought out of the drawn core.

What this flag left open
------------------------

- The held dips at 1.3 to 1.4 V leave VREF high when the supply returns, because the OTA's first stage is near the end of its range during the dip, which the flag cannot see. dip14_peak reads 1.83 % (RANGE low) and 2.33 % (RANGE high) at ss_cold, and dip13_peak 2.85 % at tt with RANGE high.
- The dips that end in a start from below overshoot as that start does, 2.1 % at ss_cold, 3.4 % at tt and 4.5 % at ff_hot with RANGE low. At ss_cold with RANGE high the 0.9 and 1.2 V dips read 1.06 and 1.05 % (1.00 and 0.98 % at 51238b0).
- dip_mirror_peak reads 1.136 Iop at tt, from the 1.3 V dip that the flag no longer dumps.
- The 1.2 V dip at ff_hot does not re-arm (see above).
- At tt with RANGE high VREF leaves the 1 % band for 6 ns after the 1.5 V dip. ``signoff sim`` took the 0.006 us for a unit error and reported the dip15 row as not measured, so the dip bench now declares its recovery times as printed in microseconds (``as_printed``).
- Not run with this flag: the startup bench at tt, at ss_cold with RANGE low and at ff_hot with RANGE high, the pd, psrr and loop benches, and the crossings.
