Release latch left at mid-rail
==============================

In the clean-clone run at f683f2b three cases did not come back: the 1.2 V dip at tt with RANGE low, the start after the 1 us EN-low pulse at ff, 1.98 V, -20 C with RANGE low, and seed 14 of start_seed at ss_cold with RANGE high. Seed 1 of the op bench at tt with RANGE high settled at VREF 0.710 V and 8.7 uA, which set the sigma row to 3.98 %. The two with the latch's nodes saved show the fault below; the other two recovered with the fix for it, so we count all four as one fault.

The comparator's decision pulls relg high, and relg resets q. The pulse was ended by park through MCO (o pulled high once park is low), and park follows q through two inverters, so the pulse ended as soon as q crossed the first inverter's threshold. In the seed-1 run q and qb stopped at 0.717 and 0.713 V, and in the 1.2 V dip run q stopped at 0.72 V (qb not saved): park read released, parkc read armed through its NAND, and the OTA stayed parked with no kick, while the gates on q drew 8.7 uA. A balanced latch with no noise can rest there in a transient with large implicit time steps, so the outcome depended on the step sequence.

The earlier hand runs that recovered were not copies of the failing runs: they lacked the sign-off tool's start-up file (`ngbehavior=hsa` and its options), and from the first time step differed from CI. With that file a copy gives the same figures as the CI run, and a copy that saves more nodes gives the same figures again.

Fix, built at 51238b0 and not in the landed circuit (see Not landed below): MCO's gate moves from park to hold. hold falls only after pk2 has risen (about 0.2 us after park falls), so relg holds q at VSS until the latch has settled, and o is still held high in the released state and with EN low. At a re-arm o is now held high until hold has risen, which keeps the comparator from releasing within the first microsecond of a re-arm.

Runs with the sign-off start-up file on copies of the CI decks (gb_startup replaced):

.. list-table::
   :header-rows: 1

   * - case
     - f683f2b
     - with the fix
   * - 1.2 V dip, tt, RANGE low
     - not back within 70 us, VREF 0.43 V
     - back within 1 % in 22.4 us
   * - EN-low pulse, ff, 1.98 V, -20 C, RANGE low
     - not back within 79 us
     - 14.4 us, peak 0.98 %
   * - start_seed 14, ss_cold, RANGE high
     - not settled within 70 us
     - 43.7 us (the seed draws other mismatch for the start-up's devices, which were added)

The same fix changes the start-up's mismatch draws, so seed 1 of the op bench is no longer the same sample; the sigma row is judged on the 30 seeds again.

Not landed
----------

The clean-clone run of ``.ci/run`` at 023fc9a (this fix, the floating-node fix, and MFE1 and MFE2, which hold fn1 and fn2 at VSS with EN low) met sigma (1.31 %) and psrr at every corner (50.9 dB worst), and the 1.2 V dip at tt came back in 22.4 us, but it showed failures that the run at f683f2b did not:

- dip at ss_cold with RANGE high: after the 0.9 V dip VREF fell to 0.02 V and then rose to 2.48 V, above the supply, the res_xhigh_po string's unphysical solution (string_runaway_in_a_seed.rst), so every dip figure of that run was lost;
- loop at ss_cold with RANGE high: the power-up settled at VREF 2.016 V, so the bench refused its operating point and pm, gain_margin and vbn_loop_gain got no value;
- start_seed at ss_cold with RANGE high, sample 2: not settled within 70 us;
- tc at tt with RANGE low: the 10 C power-up settled at VREF 0.444 V, steady over its last 20 us, so the box TC read 2503 ppm/C.

A copy of the tc deck's 10 C power-up at tt with the sign-off tool's start-up file and the start-up of 023fc9a, with the latch's nodes saved, reproduced 0.444 V and showed the same fault as before: q and qb at 0.717 and 0.723 V, relg low, o high, park low, and parkc high, so the OTA stayed parked. Gating MCO on hold lengthened the reset by the time hold takes to fall, but the reset still ends on a signal that follows q, and q and qb had not left the balance point when hold fell. The fix therefore does not remove the race. The next step is to end the reset only when the latch has settled, from qb through an inverter rather than from q, so that a balanced latch keeps relg high. That was tried on two copies only (MCO's gate on qbi, an inverter of qb, with the rest of 023fc9a): the 10 C power-up at tt settled at 0.598 V, q fell to VSS, qb rose to VDD and relg ended within one 20 ns step of the saved waveform; the op deck of seed 1 at tt with RANGE high settled at VREF +1.93 % and 2.58 uA (the added devices change that seed's draws for the start-up). It has not been run at the other corners or in CI.

The run met 29 of 51 rows against 35 at f683f2b, so the landed start-up is still that of f683f2b, with the fault described above.


Landed fix
----------

The start-up is now the schematic cells/gb_startup.sch, and the reset ends only once the latch has switched (the plan's Start-up rule 8).

- MCO's gate is qbi, qb through an inverter skewed high (MQIP W4 L0.5 against MQIN W0.5 L8). Its DC switching point is 0.86 V at tt, 0.68 V at ss_cold and 1.10 V at ff_hot, against 0.73, 0.65 and 0.80 V for the latch's own NOR2, so qbi falls only once qb is past the balance point. A first skew (W2 against W0.5 L2) switched at exactly the latch's 0.65 V at ss_cold.
- That alone did not hold the reset. A copy of the dip bench at tt with RANGE low, with the W1 L20 pull-downs of an intermediate version and the default reltol, saved the latch's nodes: after the 0.9 V dip the release left q and qb at 0.72 and 0.73 V with relg low and qbi still at 1.77 V. park had fallen as q crossed its inverter, so nkd went to VSS, the comparator's tail stopped, and o drifted up to 1.57 V through the load, which ended relg without MCO. MOH1 now joins o to oh, an inverter of qbi (MOH2, MOH3), while relg is high, so o is held low until qbi has fallen and the reset ends on the latch's completion alone.
- The dump latch's pull-up MDP is driven from dpi, dp through an inverter skewed the same way, so pg rises and the headroom flag lets go only after dp has switched. On dpb, the latch's direct output, the pull-up ended the flag before the latch had.

The latch case (benches/start_latch.sp) starts with q and qb at 0.4 VDD, the latch's balance point, and the core at the kick's level with z low. With this fix relg stays at the supply at that point at every corner (reset_held = 1, project row latch_reset_held), the latch resolves within 0.8 ns to released, and VREF settles in 16.2 to 21.4 us (``signoff sim signoff/geoband.toml start_latch --corner tt,ss_cold,ff_hot --at range=0``). The same case with the start-up of 98c652f also resolved at tt, so it shows that the reset holds, not that the old race would have been caught. The same dip deck with the fix recovered from every dip (0.9 V dip in 30.0 us, 1.2 V dip in 23.1 us).
