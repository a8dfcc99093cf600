Crossings, mismatch and the 1 ms ramp
=====================================

CI judges geoband at three corners: tt, ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The specification's ranges also allow corners that mix these, and two records are too long for CI: 300 mismatch samples and a slow supply ramp. We run them as make targets outside CI and keep their results here, misses too.

Every bench simulates gb_core as extracted by Magic (capacitance only) from build/layout/gb_core.gds and the other blocks (gb_ctl, gb_cbias, gb_startup, gb_sel) as schematic transistors, as CI does. The benches probe the OTA's inner nets by their extracted names, so they are never run with ``--schematic``.

Targets
-------

Each target builds the netlists and the core's GDS first, keeps what signoff sim printed and its run folders under build/ (build/crossings, build/mismatch, build/ramp1ms), and then prints its table. sweeps/sweep_table.py judges the figures against the rows of signoff/geoband.toml and its locked include. A target fails when a run fails or its output can't be read. A missed figure is a result and is printed as missed. No wall-clock limit is set, because the benches' own ``minutes`` bound every run.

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

sweeps/sweeps.toml is a configuration of kind models with no rows. It declares the same cells, drawn core, simulator settings and benches as signoff/geoband.toml, the five crossings below, CI's three corners, and its own ramp1ms bench. It does not include the locked limits, because their rows would come along without the benches that CI runs for them (the model row, for one). The three retyped corners are compared with the locked ones on every table, and the table stops if they differ.

The table shows every figure that a row judges and a fixed list of others per bench, and it counts a run as failed when any of them is not printed. Figures that no row judges are printed as "no row". A row that binds at one corner only (idd at tt, ipd at ff_hot) is still shown at the crossings and marked so. Stretch rows and sampled rows are left out.

Note that signoff sim shows at most 30 figures of a run and counts the rest as "and N more". The startup and dip benches print more than that, so the table reads the remaining figures back from the lines ``name = number`` of the run's own logs (run.log, post.log, command.log) and fails the run unless it finds exactly N of them.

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

The sigma row (op.vref, sigma over mean at most 2 % at tt) is judged by CI on 30 seeds. ``make mismatch`` runs 300 seeds in each range. The table gives the mean, the sample sigma, their ratio against the row, and the sample furthest from the nominal with its seed. It stops unless its own ratio agrees with the one that signoff wrote to values.csv.

1 ms supply ramp
----------------

benches/ramp1ms.sp is the startup bench's circuit with the supply ramped from 0 V to VDD in 1 ms. EN and RANGE follow the supply through their 10 kOhm, as pins driven from the same always-on domain would, and VREF carries the same gate and 2 pF load. The run goes to 1.2 ms. ``gbmeasure.py settle`` times VREF into 1 % of its final value from the end of the ramp (t_ramp1ms_us) and gives its peak after the end of the ramp. The deck also prints the peak over the whole run against the final value (vref_peak_pct), because VREF can overshoot while the supply is still rising. No row judges this case. The rows for the 10 us ramp are 50 us and 1 %.

Results
-------

No run of the three targets on the current circuit is recorded yet.
