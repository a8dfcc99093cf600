Re-arm on lost headroom
=======================

The start-up now watches the mirror gate pg while released. When pg falls under about 0.2 V (ff_hot), 0.27 V (tt) or 0.35 V (ss_cold), the headroom flag lh sets a dump latch, and the latch pulls pg to VDD through a weak pfet. The mirror current goes away, the zero-current flag z re-arms the start-up as it does after any collapse, z clears the dump, and the kick starts the core again from below. If the supply is still low, the next release ends in another dump, so a dip that takes the headroom away always ends in a start from below. This is the plan's start-up rule 5, built on the re-arm of rule 4, which is unchanged.

In normal operation lh sits at VSS. pg is 0.46 V at ss_cold (1.62 V) and higher elsewhere, and the flag is held low while armed, so a normal start cannot set it. The flag's mirror copy (W0.5 L20) draws 27 to 32 nA at Iop.

What a dip does
---------------

We ran copies of the dip bench with the core's and the start-up's nodes saved (unchanged circuit, tt and ff_hot with RANGE low, ss_cold with RANGE high). The mirror needs a gate drive of 1.16 V at ss_cold, 1.08 V at tt and 0.99 V at ff_hot to carry Iop. The OTA's first stage cannot pull x under its tail (0.08 to 0.25 V), so once the supply falls under about 1.45 V (ss_cold), 1.35 V (tt) or 1.25 V (ff_hot), M6 can no longer hold pg up against M7. M7's bias follows the mirror through MB1, so pg runs down to the sink and the mirror climbs to 1.08 to 1.3 Iop. When the supply comes back pg lags, and the mirror reaches 1.56 to 1.75 Iop. In the 0.9 V dip at ff_hot the mirror cannot reach Iop at all. The OTA winds pg down to 14 mV, the mirror stays at 0.22 Iop, which is above the z threshold, and the return overshoots by 19.3 %.

In every one of these cases pg is at or under about 0.25 V. The plan's criterion, the output cascode under about 25 mV, does not cover them:

- 0.9 V dip at ff_hot: co - vtop stays at 570 mV, because the mirror is starved of gate drive, not of drain headroom.
- 1.3 V dip at tt: co - vtop is 63 mV while the mirror runs at 1.14 Iop.
- 1.2 V dips: co - vtop reaches 5 to 24 mV, but only after the mirror is already at 1.1 to 1.3 Iop.

So the flag watches pg, whose floor is the second-stage sink's headroom (the hr_sink row).

Dump and re-arm
---------------

The dump does not arm the main latch itself. A re-arm with the mirror still on is released again at once by the comparator, and the hold step on vcp then lands on a live mirror. The pull-up (W0.5 L4, 0.2 to 1.7 uA from 1.2 to 1.5 V) beats M7 where the flag trips and moves pg slowly enough that the mirror's gate-drain charge adds at most 0.1 Iop to the output leg. In the 0.9 V dip at ff_hot it cannot lift pg against M7 at 0.9 V, and the dump completes as the supply returns, which is early enough.

The dump latch's set node dp rises through a W0.5 L8 pfet into a W4 L4 gate, sized for about 0.5 us. With minimum devices the latch was found set right after the release of a normal EN start (ss_cold, RANGE high), with lh at VSS, and the start ran twice (start_en 48.0 us). That run used the sign-off's ngspice settings (ngbehavior hsa). The same deck in plain ngspice started once.

Hold and park edges
-------------------

hold now rises slowly (MHA1 L20 into a W8 L8 gate) and falls only once park is down near an nfet threshold (pk2, a ratioed inverter). A fast hold stepped co by up to 0.5 V in a few ns. After a dump vcp has risen with the supply, so the re-arm coupled a 2.09 Iop spike into the output leg (1.5 V dip at ss_cold).

park was also slowed to fall over 25 to 40 ns (XMI2N L20) while this was built. It is back at L0.5, because the startup and dip benches now read the release current 50 ns before park falls.

Release current after a 1 us EN-low pulse
-----------------------------------------

release_pulse read 0.474 at tt with RANGE low. The 1 us pulse leaves the same state as the 20 us EN-low period. In a copy of the startup bench with the flag in place (tt, RANGE low), pg, va, vb and e2 follow the same path within a millivolt from 1 us before the release on, and the mirror carries 0.696 Iop (EN) and 0.692 Iop (pulse) 0.2 us before the release.

The figure is read where park crosses 0.5 V, and that instant fell inside two few-ns transients of the output-leg probe. The x switch opening kicks the probe current by about 0.2 Iop, and hold releasing vcp steps co by 0.5 V, which pulls the probe current down through the drain capacitance. Which of them the reading caught depended on nanoseconds. The same copy read 0.19 after EN once the flag's gates were added to pg. With park falling over 25 to 40 ns the readings agreed across the ramp, EN and pulse starts (0.752 to 0.762 at tt, RANGE low). The benches now read the current 50 ns before park falls, before either transient, and park falls in a few ns again.

Attempts
--------

"Copy" runs are copies of the dip or startup bench with internal nodes saved, run in plain ngspice without the sign-off's ngbehavior setting. "Sign-off" runs are ``signoff sim`` of the bench. Peaks are listed for the 0.9, 1.2, 1.3, 1.4 and 1.5 V dips, or for the ramp, EN and pulse starts.

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - figures
     - result
   * - output cascode under 25 mV (the plan's criterion)
     - dip copies of the unchanged circuit, ff_hot and tt RANGE low, ss_cold RANGE high
     - co - vtop 570 mV in the 0.9 V dip at ff_hot, 63 mV in the 1.3 V dip at tt at 1.14 Iop, 5 to 24 mV in the 1.2 V dips after the mirror reached 1.1 to 1.3 Iop
     - not built, misses the worst case
   * - flag on pg, dump arms the latch at once, pull-up W1 L0.5
     - dip copies, ff_hot RANGE low, ss_cold RANGE high
     - peaks 6.50, 6.39, 0.41, 0.37, 0.32 % (ff_hot), 0 % (ss_cold). Mirror 1.59 and 1.73 Iop (ff_hot), 3.2 to 11.4 Iop (ss_cold)
     - hold stepped co under a live mirror, dropped
   * - dump without arming, z re-arms, pull-up W1 L0.5
     - dip copies, ff_hot RANGE low, ss_cold RANGE high
     - peaks 6.72, 6.08 % (ff_hot). Mirror 1.27 and 1.39 Iop (ff_hot), 2.3 to 2.5 Iop (ss_cold)
     - pg step coupled through the mirror's gate-drain capacitance, pull-up weakened
   * - pull-up W0.5 L4
     - dip copies, ss_cold RANGE high, tt and ff_hot RANGE low. Startup copy, tt RANGE low
     - peaks 0 % (ss_cold), 3.84, 2.99, 2.80, 0.30, 0.31 % (tt), 7.67, 5.64, 0.41, 0.37, 0.32 % (ff_hot). Mirror 1.10 Iop (ss_cold) but 2.09 in the 1.5 V dip, 1.13 (tt), 1.16 (ff_hot). Release read 0.19 after EN
     - kept
   * - hold slowed on both edges (L20 inverter, W6 L6 gate)
     - dip copy, ss_cold RANGE high. Startup copy, tt RANGE low
     - mirror in the 1.5 V dip 1.11 Iop. Release 0.73, 0.53, 0.72
     - spike gone, reading still on the park edge
   * - park falling over 25 to 40 ns, hold gate W8 L8
     - sign-off startup, tt and ff_hot RANGE low
     - release 0.722, 0.720, 0.719 (tt), 0.827, 0.828, 0.824 (ff_hot). Peaks 1.56, 3.17, 3.51 % (tt), 3.12, 6.52, 7.28 % (ff_hot). ff at -20 C 2.52 and 1.10 %
     - cold_fast_en_peak missed (0.88 % before), dropped
   * - ff at -20 C, RANGE low, one change at a time (the last two with park falling slowly)
     - startup copies
     - unchanged circuit 2.52, 0.89, 0.98 %. Flag and dump only 2.52, 1.28, 1.19 %. Hold falling after park 2.57, 1.00, 1.00 %. No switch at MLU's source 2.62, 0.83, 0.82 %
     - the switched source kicked pg at the release, switch removed
   * - the above on every corner and range
     - sign-off startup, six runs
     - start_en 48.0 us at ss_cold RANGE high, the start ran twice
     - dump latch found set with lh at VSS
   * - dp through W0.5 L8 into a W4 L4 gate
     - sign-off startup and dip, ss_cold RANGE high
     - start_en 33.2 us. Dip peaks 0 %, recovery 21.8 to 29.5 us
     - kept

Results
-------

Sign-off runs of the start-up as built here, on the circuit before the OTA's park followed EN and before the vbn filter, with park falling over 25 to 40 ns. The runs marked "before dp" were made one change earlier, with the dump latch's set node still on minimum devices. That change only slows the set of the dump latch. None of those startup runs set it, and the dip at ss_cold with RANGE high, run in both forms, moved by at most 0.15 us in recovery and 0.0002 Iop in mirror peak.

.. list-table:: dip bench
   :header-rows: 1

   * - corner, RANGE
     - peaks after the 0.9, 1.2, 1.3, 1.4, 1.5 V dips (%)
     - slowest recovery (us)
     - mirror peak (Iop)
     - form
   * - tt, low
     - 3.40, 2.46, 2.31, 0.30, 0.31
     - 20.0
     - 1.125
     - before dp
   * - tt, high
     - 0, 0, 0, 0.50, 0.45
     - 19.0
     - 1.122
     - final
   * - ss_cold, low
     - 0.52, 0.60, 0.61, 0.59, 0.62
     - 20.8
     - 1.094
     - before dp
   * - ss_cold, high
     - 0, 0, 0, 0, 0
     - 29.5
     - 1.096
     - final
   * - ff_hot, low
     - 7.03, 5.16, 0.40, 0.38, 0.32
     - 15.0
     - 1.146
     - before dp
   * - ff_hot, high
     - 2.73, 1.29, 0.55, 0.58, 0.51
     - 15.1
     - 1.145
     - final

Before the re-arm the same rows read up to 19.2 % (0.9 V dip, ff_hot, low), 26.0 % (1.2 V dip, ss_cold, high) and 1.75 Iop. Every dip that trips the flag now ends in a start from below, so its peak is that start's own. At ss_cold the flag trips in all five dips, at tt in the 0.9 to 1.3 V dips, and at ff_hot in the 0.9 and 1.2 V dips.

.. list-table:: startup bench
   :header-rows: 1

   * - corner, RANGE
     - release_iop (ramp, EN, pulse)
     - start times (us)
     - peaks (%)
     - startup_na (nA)
     - form
   * - tt, low
     - 0.762, 0.760, 0.752
     - 21.6, 22.0, 22.2
     - 1.47, 2.85, 3.29
     - 1.00
     - before dp
   * - tt, high
     - 0.763, 0.758, 0.757
     - 21.7, 20.4, 19.9
     - 0, 0, 0
     - 1.00
     - before dp
   * - ss_cold, low
     - 0.587, 0.576, 0.577
     - 28.7, 25.0, 24.9
     - 0.57, 0.72, 0.81
     - 0.23
     - before dp
   * - ss_cold, high
     - 0.587, 0.577, 0.568
     - 35.9, 33.2, 32.9
     - 0, 0, 0
     - 0.24
     - final
   * - ff_hot, low
     - 0.845, 0.848, 0.840
     - 15.1, 16.9, 16.9
     - 2.84, 6.07, 6.80
     - 18.6
     - before dp
   * - ff_hot, high
     - 0.848, 0.849, 0.840
     - 11.8, 15.8, 16.1
     - 0.25, 1.52, 1.94
     - 18.6
     - before dp

pull_iop is 1.04 (ss_cold), 1.38 (tt) and 1.76 (ff_hot). At ff, 1.98 V and -20 C the ramp and EN starts take 17.5 and 13.2 us with RANGE low (peaks 2.54 and 0.90 %) and 15.3 and 18.9 us with RANGE high (no overshoot). The op bench at tt gives idd 2.547 uA and a VREF error of -0.30 % in both ranges.

The merged circuit (this start-up, the OTA's park following EN, the Miller switch and the vbn filter, park at L0.5, dp set on minimum devices) read, in signoff sim runs at one corner each: dip peaks 3.19, 2.94, 2.66, 1.21 and 1.00 % at tt with RANGE low and 4.46, 4.52, 1.43, 1.32 and 1.12 % at ff_hot with RANGE low, every dip row met at ss_cold with RANGE high, mirror peaks 1.05 (tt) and 1.07 Iop (ff_hot); start peaks 2.11, 2.54 and 2.79 % (tt, low), 2.28, 3.38 and 4.06 % (ff_hot, low) and 1.01, 0.96 and 0.99 % (ss_cold, high, start after the ramp 43.6 us). The figures over every corner are those of the clean-clone run in the README.

Open
----

- Peaks after the dips that trip the flag stay over 1 % at tt and ff_hot with RANGE low and at ff_hot with RANGE high, as every start there does (the hand-over overshoot).
- dip_mirror_peak reads 1.09 to 1.15 Iop. That is each start's own overshoot in current, which stays under 1 % in VREF at ss_cold. The dips that keep headroom at ff_hot reach 1.04 to 1.07 Iop as the loop tracks the 48 mV/us supply edges.
- The flag's copy draws 27 to 32 nA (a DC operating point of the flag with pg at its settled value, which matches idd at tt going from 2.52 to 2.547 uA). startup_na now sums it and the dump pull-up.
- At ss_cold the flag trips near 1.5 V, 0.12 V under the lowest supply. A weaker copy (three W0.5 L20 in series) would move the trip by only about 30 mV and was not tried. A flag on the threshold step between an lvt and a regular nfet, tripping at 0.15 to 0.17 V at every corner, was built and withdrawn, because it let dips between its trip and the OTA's loss wind up (headroom_flag_level.rst).
- The flag reads the level of pg, not a leg's headroom, so its trip is a supply: near 1.5 V at ss_cold, 1.35 V at tt and 1.15 to 1.2 V at ff_hot (reading and hand arithmetic of the design review, not a run). Below it a release is followed by a dump at once, so a supply held between about 1.2 and 1.5 V at ss_cold makes the start-up cycle every 20 to 25 us, and a 1 ms ramp crosses that band in about 185 us. The 1.4 and 1.5 V dips at ss_cold keep headroom on every leg and are still dumped. A flag on vcp at its floor and the output cascode's drop, tripping under the lowest supply at which the start-up can release, is the fix we see (design review R5-1, R5-2).
- In the clean-clone run at f683f2b three cases did not come back (the 1.2 V dip at tt with RANGE low, the start after the 1 us EN-low pulse at ff, 1.98 V, -20 C with RANGE low, and seed 14 of start_seed at ss_cold with RANGE high), and seed 1 of the op bench at tt with RANGE high settled at VREF 0.710 V with 8.7 uA. All four were the release latch stopping at mid-rail, not this flag (release_latch_race.rst). The psrr bench's false operating point was caused by floating fast-pull nodes (floating_nodes_released.rst). Neither fix is in the landed circuit yet.
