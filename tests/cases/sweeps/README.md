# Sweep table test cases

These files feed tests/test_sweeps.py. The mismatch run folders, and the run folder behind a result line that signoff sim cut short ("and 3 more"), are written by the tests themselves at run time and are not kept here.

| File | Contents |
|---|---|
| limits.toml | two corners and rows in the locked file's form: a row at every corner, rows limited to tt, a sigma/mean row |
| rows.toml | includes limits.toml and adds a headroom row, a sampled row and a stretch row |
| sweeps.toml | the simulated configuration: a hot corner, tt equal to the one in limits.toml, and the five cells |
| retyped_corner.toml | as sweeps.toml, with tt at 1.7 V, so it differs from limits.toml |
| sim.txt | signoff sim output in its printed form for op and startup at both corners and ranges, with figures on both sides of each limit and one figure printed as a spread (low..high), as signoff prints a name that a deck prints more than once |

The expected table of sim.txt, by hand from the limits: 13 figures met, 5 missed (vref at hot with RANGE high, hr_tail at hot with RANGE low, idd at hot with RANGE high against the tt row, vref_typ at tt with RANGE high, start_en at hot with RANGE high), and 68 without a row.
