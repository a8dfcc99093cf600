Dip bench over mismatch seeds
=============================

On the circuit of 98c652f the dip bench at ss_cold over 30 seeds in both ranges recovered from the 1.2 and 1.3 V dips in 59 of 60 runs, and sample 27 with RANGE low stopped with "Timestep too small" at 491 us, inside the 1.5 V dip, where the headroom flag trips at ss_cold (design review R7-12). The event was not found before the circuit changed.

``make dipseeds`` runs the same case (sweeps/sweeps.toml, dip bench, ss_cold, 30 seeds, both ranges, with nonphysical_mv). On the landed circuit, with reltol 1e-4, it was stopped at the end of the session after 20 of the 30 seeds with RANGE low, so its table was not written. Labelled by reading each finished run's post log:

- Seeds 1 to 20 with RANGE low completed, and VREF came back within 1 % after every dip (0.9 V dip 36.3 to 39.0 us, 1.5 V dip 25.0 to 28.1 us), with nonphysical_mv 0 and peaks of 1.47 to 2.33 %, the hand-over overshoot of the peak rows.
- Seed 27 with RANGE low, run alone from the same deck with its seed, completed: 0.9, 1.2, 1.3, 1.4 and 1.5 V dips back within 38.9, 30.3, 28.8, 27.6 and 28.1 us, nonphysical_mv 0.

Seeds 21 to 30 with RANGE low and every seed with RANGE high have not been run on this circuit, so the record stays on signoff/pending.
