Release latch left at mid-rail
==============================

In the clean-clone run at f683f2b three cases did not come back: the 1.2 V dip at tt with RANGE low, the start after the 1 us EN-low pulse at ff, 1.98 V, -20 C with RANGE low, and seed 14 of start_seed at ss_cold with RANGE high. Seed 1 of the op bench at tt with RANGE high settled at VREF 0.710 V and 8.7 uA, which set the sigma row to 3.98 %. All four are one fault.

The comparator's decision pulls relg high, and relg resets q. The pulse was ended by park through MCO (o pulled high once park is low), and park follows q through two inverters, so the pulse ended as soon as q crossed the first inverter's threshold. In the failing runs q and qb stopped at 0.72 and 0.71 V: park read released, parkc read armed through its NAND, and the OTA stayed parked with no kick, while the gates on q drew 8.7 uA. A balanced latch with no noise can rest there in a transient with large implicit time steps, so the outcome depended on the step sequence.

The earlier hand runs that recovered were not copies of the failing runs: they lacked the sign-off tool's start-up file (`ngbehavior=hsa` and its options), and from the first time step differed from CI. With that file a copy reproduces the CI run point for point, and saving more nodes does not change it.

Fix: MCO's gate moves from park to hold. hold falls only after pk2 has risen (about 0.2 us after park falls), so relg holds q at VSS until the latch has settled, and o is still held high in the released state and with EN low. At a re-arm o is now held high until hold has risen, which keeps the comparator from releasing within the first microsecond of a re-arm.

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
