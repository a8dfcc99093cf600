Crossings, mismatch and the 1 ms ramp
=====================================

CI judges geoband at three corners: tt, ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The specification's ranges also allow corners that mix these, and two records are too long for CI: 300 mismatch samples and a slow supply ramp. We run them as make targets outside CI and keep their results here, misses too.

Every bench simulates gb_core as extracted by Magic (capacitance only) from build/layout/gb_core.gds and the other blocks (gb_ctl, gb_cbias, gb_startup, gb_sel) as schematic transistors, as CI does. The benches probe the OTA's inner nets by their extracted names, so they are never run with ``--schematic``.

Targets
-------

Each target builds the netlists and the core's GDS first and keeps what signoff sim printed and its run folders under build/ (build/crossings, build/mismatch, build/ramp1ms, build/descent, build/dipseeds). It then copies the table that signoff sim wrote (table.md) and its row values (values.csv) beside them and prints the output of signoff sim (sim.txt). signoff sim exits non-zero when a row is missed as well as when a run fails, so a target fails in both cases, and table.md says which. A missed row is a result and stays in the record. No wall-clock limit is set, because the benches' own ``minutes`` bound every run. A record of a run quotes its table.md with the command.

.. list-table::
   :header-rows: 1

   * - target
     - command behind it
   * - ``make crossings``
     - ``signoff sim sweeps/sweeps.toml op startup start_x0 loop pd psrr dip tc_body --corner ss_hot,ff_hot_low_supply,ff_cold,ss_cold_low_rc,ff_hot_high_rc --samples 0 --at range=0,1 -j 3``
   * - ``make mismatch``
     - ``signoff sim signoff/geoband.toml op --corner tt --samples 300 -j 3``
   * - ``make ramp1ms``
     - ``signoff sim sweeps/sweeps.toml ramp1ms --corner tt,ss_cold,ff_hot --samples 0 --at range=0,1 -j 3``
   * - ``make descent``
     - ``signoff sim sweeps/sweeps.toml descent --corner ss_cold --samples 30 --at range=0,1 -j 3``
   * - ``make dipseeds``
     - ``signoff sim sweeps/sweeps.toml dip --corner ss_cold --samples 30 --at range=0,1 -j 3``

sweeps/sweeps.toml includes signoff/geoband.toml, so the crossings run CI's own benches and are judged by CI's rows and the locked ones. It adds the five crossings below, the ramp1ms and descent benches, and the rows that only these runs judge (the 1 ms ramp, the descent and the dip bench over 30 seeds). Figures that no row judges are only in sim.txt. ``make check`` reads the file with ``signoff validate``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - R and C
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -20
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 85
     - high

The crossings run every bench of signoff/geoband.toml except tc and start_seed. tc_body runs the same temperature sweep with the resistor body's TC restored, and start_seed serves only the sampled start_seeds row.

Mismatch
--------

The sigma row (op.vref, sigma over mean at most 2 % at tt) is judged by CI on 30 seeds. ``make mismatch`` runs 300 seeds in each range and judges them by the same row.

1 ms supply ramp
----------------

benches/ramp1ms.sp is the startup bench's circuit with the supply ramped from 0 V to VDD in 1 ms. EN and RANGE follow the supply through their 10 kOhm, as pins driven from the same always-on domain would, and VREF carries the same gate and 2 pF load. The run goes to 1.2 ms. ``gbmeasure.py settle`` times VREF into 1 % of its final value from the end of the ramp (t_ramp1ms_us) and gives its peak after the end of the ramp. The deck also prints the peak over the whole run against the final value (vref_peak_pct), because VREF can overshoot while the supply is still rising. The project rows ramp1ms and ramp1ms_peak hold the settling time to 50 us and the peak after the ramp to 1 %, as for the 10 us ramp. No row judges vref_peak_pct.

Results
-------

The results below were printed by the table script that these targets ran then, which read the output of signoff sim and has since been removed. They stay as the record of those runs.

Rerun at 51238b0
~~~~~~~~~~~~~~~~

``make crossings`` was run again in a clean clone of commit 51238b0 (the release latch held until hold falls, doc/notes/release_latch_race.rst; the headroom flag still on pg's level). It printed 330 figures met, 80 missed and 250 without a row, with no failed run. Every release_iop and pull_iop is inside its row at every crossing (0.66 to 0.86 after the ramp, EN and pulse), so the two zero-current releases at ff, 1.98 V, -20 C are gone, and every phase margin, gain margin (10.89 dB worst, ff_cold) and vbn_loop_gain is met. The misses, worst figure and range:

.. list-table::
   :header-rows: 1

   * - crossing
     - rows missed (worst figure, range)
   * - ss_hot
     - hr_tail 45.3 mV (both), ramp_peak 3.38 % (0), en_peak 4.33 % (0), pulse_peak 4.70 % (0), x0_peak 2.72 % (0), dip09 50.7 us (0), dip09_peak 4.71 % (0), dip12_peak 4.75 % (0), dip13_peak 2.53 % (1), dip14_peak 1.77 % (1), dip_mirror_peak 1.07 (1)
   * - ff_hot_low_supply
     - ramp_peak 4.04 % (0), en_peak 5.24 % (0), pulse_peak 6.03 % (0), x0_peak 3.12 % (0), dip09_peak 6.03 % (0), dip12_peak 6.06 % (0), dip_mirror_peak 1.09 (0)
   * - ff_cold
     - ramp_peak 1.20 % (0), x0_peak 1.04 % (0), dip09_peak 1.16 % (0), dip_mirror_peak 1.08 (1)
   * - ss_cold_low_rc
     - ramp_peak 3.10 % (0), en_peak 3.18 % (0), pulse_peak 3.34 % (0), x0_peak 2.07 % (0), dip09_peak 3.30 % (0), dip12_peak 2.62 % (0), dip13_peak 3.34 % (0), dip14_peak 3.35 % (0), dip15_peak 2.80 % (0), dip_mirror_peak 1.07 (0)
   * - ff_hot_high_rc
     - ramp_peak 1.94 % (0), en_peak 2.69 % (0), pulse_peak 3.23 % (0), x0_peak 2.12 % (0), dip09_peak 4.05 % (0), dip12_peak 7.05 % (1), dip13_peak 5.81 % (0), dip14_peak 5.09 % (0), dip15_peak 4.31 % (0), dip_mirror_peak 1.12 (0)

The overshoot after the hand-over and the dip peaks are the misses that CI shows too. Two are the crossings' own: the OTA tail's headroom at ss, 85 C (45.3 mV against 50 mV, unchanged), and the recovery after the 0.9 V dip at ss, 85 C with RANGE low, 50.7 us against 50 us. That start-up is not the landed one: its release-latch fix showed new failures in the clean-clone run at 023fc9a, and the landed start-up is that of f683f2b (doc/notes/release_latch_race.rst). The crossings were not rerun on it.

``make ramp1ms`` at 51238b0: VREF is within 1 % of its final value at the end of the ramp in every run (t_ramp1ms_us 0), with peaks while the supply rises of 3.94 % (tt), 1.67 % (ss_cold) and 7.95 % (ff_hot), worst range, against 48.6, 61.4 and 30.0 % before the lost-headroom re-arm. At ss_cold with RANGE low VREF rose to 0.31 V, fell to 0.03 V at 825 us (supply 1.34 V), rose again and fell at 950 us (1.54 V), and settled from 975 us: the start-up was dumped twice on the way up, the cycling of design review R5-1, shown here by a run for the first time.

``make ramp1ms`` at de6cc74, with a headroom flag on the threshold step between an lvt and a regular nfet: VREF again within 1 % at the end of every ramp, but its peaks while the supply rises were 48.8 % (ss_cold), 19.3 % (tt) and 12.6 % (ff_hot). At ss_cold with RANGE low VREF reached 0.89 V at 850 us (supply 1.38 V): the start-up released near 1.3 V, the OTA could not hold pg, and that flag did not trip before the OTA wound up. The flag was withdrawn (doc/notes/headroom_flag_level.rst), so the figures at 51238b0 stand for the start-up as built.

Runs on commit 1d620e8
~~~~~~~~~~~~~~~~~~~~~~

Runs on commit 1d620e8, in a clean clone, with gb_core extracted. That commit differs from the one CI judged last (7503a56) only in the op bench's step limit, 100 ns there and 50 ns now (doc/notes/string_runaway_in_a_seed.rst). The tables list the misses; every other row judged at a crossing is met. The full tables are what ``make crossings`` and ``make ramp1ms`` print.

``make crossings`` printed 326 figures met, 84 missed and 250 without a row, with no failed run. The worst miss of each row at each crossing, and the range (0 low, 1 high) where it falls:

.. list-table::
   :header-rows: 1

   * - crossing
     - rows missed (worst figure, range)
   * - ss_hot
     - ramp_peak 2.82 % (0), en_peak 5.39 % (0), pulse_peak 5.67 % (0), x0_peak 78.7 % (1), dip09_peak 18.1 % (0), dip12_peak 1.55 % (1), dip13_peak 1.05 % (1), dip_mirror_peak 1.48 (1), vbn_loop_gain 0.265 (1), hr_tail 45.3 mV (both)
   * - ff_hot_low_supply
     - ramp_peak 4.78 % (0), en_peak 8.69 % (0), pulse_peak 9.65 % (0), x0_peak 78.5 % (1), dip09_peak 23.0 % (0), dip_mirror_peak 1.57 (1), pm 54.6 deg (0), vbn_loop_gain 0.302 (1)
   * - ff_cold
     - ramp_peak 2.43 % (0), release_en -0.12 (0), release_ramp -0.17 (1), x0_peak 121.6 % (1), dip09_peak 1.44 % (0), dip12_peak 9.28 % (1), dip13_peak 4.11 % (0), dip_mirror_peak 1.85 (1), gain_margin 9.91 dB (0), vbn_loop_gain 0.250 (1)
   * - ss_cold_low_rc
     - ramp_peak 3.59 % (0), en_peak 4.48 % (0), pulse_peak 4.82 % (0), release_ramp 0.350 (0), x0_peak 75.8 % (1), dip09_peak 4.31 % (0), dip12_peak 12.6 % (1), dip13_peak 11.5 % (0), dip_mirror_peak 1.81 (1), gain_margin 9.83 dB (0), vbn_loop_gain 0.261 (1)
   * - ff_hot_high_rc
     - ramp_peak 1.33 % (0), en_peak 3.52 % (0), pulse_peak 3.39 % (0), x0_peak 123.8 % (1), dip09_peak 21.1 % (0), dip12_peak 3.44 % (1), dip13_peak 2.92 % (1), dip14_peak 2.61 % (1), dip15_peak 2.24 % (1), dip_mirror_peak 1.52 (1), vbn_loop_gain 0.259 (1)

Besides the misses that CI also shows (overshoot after the hand-over, the dips, vbn_loop_gain, x0_peak), the crossings add four:

- At ff, 1.98 V, -20 C the last release of the ramp start (RANGE high) and of the EN start (RANGE low) comes at zero current (release_iop -0.17 and -0.12, the replica reading slightly negative). The core still settles in time with under 1 % overshoot after EN. At ss, -20 C with low R the release after the ramp comes at 0.35 Iop.
- The OTA tail's headroom at ss, 85 C is 45.3 mV, under the 50 mV project row.
- The phase margin at ff, 85 C, 1.62 V is 54.6 deg, under 55.
- The gain margin is 9.83 to 9.91 dB at ss with low R and at ff cold, under the 10 dB project row.

These were rerun at commit 6d357df (the OTA's park following EN, the Miller switch, the vbn filter and the lost-headroom re-arm), one run each with ``signoff sim sweeps/sweeps.toml BENCH --corner CORNER --at range=R --samples 0``:

- loop at ff, 85 C, 1.62 V with RANGE low: phase margin 78.1 deg, gain margin 16.0 dB, vbn_loop_gain 0.134 (met).
- loop at ss, -20 C with low R and RANGE low: phase margin 79.3 deg, gain margin 11.23 dB, vbn_loop_gain 0.074 (met).
- startup at ss, -20 C with low R and RANGE low: release 0.66 after the ramp, EN and pulse (the 0.35 was read on the park edge), but the peak after the ramp is 2.93 %; startup_na 37.0 nA.
- startup at ff, 1.98 V, -20 C: release 0.85 to 0.87 after the ramp and EN in both ranges, but with RANGE low the release after the 1 us EN-low pulse still comes at zero current (0.0003), 0.5 us after EN returns; peak after the ramp 1.14 % (RANGE low); startup_na 35.7 nA.

The OTA tail's headroom at ss, 85 C was not rerun; no change since moved the operating point. The remaining misses are listed in signoff/pending as items outside CI. tc_body meets 60 ppm/C at every crossing (47.3 ppm/C at ff_hot_high_rc) with every point settled.

``make ramp1ms`` (tt, ss_cold and ff_hot, both ranges): VREF settles within 1 % of its final value by the end of the ramp in every run (t_ramp1ms_us 0) and stays there (t_ramp1ms_peak_pct at most 0.018 %). While the supply is still rising VREF overshoots its final value by 48.6 % at tt, 61.4 % at ss_cold and 30.0 % at ff_hot (vref_peak_pct, worst range): the OTA winds pg down while the mirror has no headroom at low supply, the case that the start-up's rule 5 (lost-headroom re-arm, not built) is meant to cover. No row judges it; it is listed in signoff/pending.

``make mismatch SWEEP_JOBS=6`` ran on commit fe633cd, the circuit before the OTA's park followed EN, the Miller switch, the vbn filter and the lost-headroom re-arm (300 samples of op at tt in each range, the drawn core extracted). Of the 600 samples 596 settled near the nominal VREF, and their sigma over mean is 1.36 % with RANGE low and 1.38 % with RANGE high, under the 2 % of the sigma row. Four did not, and the script's own table, which counts every sample, reads 12.97 and 15.65 % and fails the target:

.. list-table::
   :header-rows: 1

   * - sample
     - VREF (V)
     - supply current (uA)
     - reading
   * - RANGE low, seed 210
     - -0.728
     - -11351
     - a res_xhigh_po string on a solution far from any physical one
   * - RANGE high, seed 35
     - 2.526
     - -2569
     - as seed 210
   * - RANGE high, seed 120
     - -0.795
     - 4.65
     - the output cascode's drop reads 1.73 V, as seed 210
   * - RANGE high, seed 227
     - 0.343
     - 1.63
     - a plausible state with the mirror at about two thirds of its current, not yet explained

The run has not been repeated on the present circuit, so the sample counts stand for the earlier one only (signoff/pending, mismatch_300).
