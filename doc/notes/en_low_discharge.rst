EN-low discharge in one time step
=================================

In the clean-clone run at 98c652f, the startup bench at ff, 1.98 V, -20 C with RANGE low lost the physical solution on the falling edge of the 1 us EN-low pulse. Within one 50 ns step vb went to 3.1 V over the 1.98 V supply and VREF to -0.965 V (nodes saved in a copy of the deck). The string held that state, so the pulse start then read as a release at zero current. The release latch cannot explain it, because z is held at VDD while EN is low, so relg and qb cannot act there.

The EN-low pull-downs MVT, MVP (W1 L0.5) and MVA, MVB, MVE (W0.5 L0.5) emptied va, vb, e2, vtop and vtap in a few nanoseconds. A Newton step over such an edge can throw one res_xhigh_po unit past about 90 V, where the body's voltage coefficient makes its resistance negative, and the string then holds the nonsense. Two copies of the deck at 98c652f kept the run physical, one with EN falling over 1 us and one with a 10 ns step limit, so the edge was the trigger.

Fix: the pull-downs are long, so the discharge spans several steps. We swept their length in copies of the startup deck's extracted netlist (EN low for 1 us at 50 us after a settled start, RANGE low, all five pull-downs W0.5) and read the time from the EN source's edge to vtop at 0.1 V and the nodes at the end of the pulse:

.. list-table::
   :header-rows: 1

   * - L (um)
     - ff, 1.98 V, -20 C: vtop at 0.1 V
     - ss_cold: vtop at 0.1 V
     - ss_cold: VREF after 1 us
   * - 0.5
     - 79 ns
     -
     -
   * - 4
     - 98 ns
     -
     -
   * - 8
     - 116 ns
     -
     -
   * - 16
     - 176 ns
     - 280 ns
     - 27 mV
   * - 20
     - 227 ns
     - 356 ns
     - 48 mV

The time from the EN source to enb rising is about 50 ns of each figure. Every case restarted and settled at 0.597 to 0.599 V. L20 is the longest bin of the kit's nfet_01v8 model (L24 and L32 did not load).

The first choice, W1 L20 on vtop and vtap and W0.7 L20 on va, vb and e2, failed the other way. As EN rose, the pull-downs' channel charge went into the nodes they had held, and with RANGE low vtop, which is not joined to the 2 pF VREF load then, fell to -0.44 V at tt (startup bench, EN start and pulse start), outside the band that the benches hold. The charge scales with W times L and the discharge current with W over L, so we took W0.7 L10 for all five. That is 35 % of the W1 L20 gate area at a similar W over L. W0.7 is the narrowest that Magic's generator draws without m1 slivers at long L (W0.5 and W0.6 failed the width rule).

With W0.7 L10 the startup bench printed nonphysical_mv = 0 at tt with RANGE low and at ff, 1.98 V, -20 C with RANGE low, where the pulse start released at 0.85 Iop and settled in 14.5 us with a 0.92 % peak (``signoff sim signoff/geoband.toml startup --corner ff_hot --at temp=-20 --at range=0``). The jump depends on the step sequence, so one physical run proves little by itself. Each transient bench therefore prints nonphysical_mv, how far the string's nodes and VREF left VSS - 0.3 V to VDD + 0.3 V, held at 0 by a project row at every corner.

The pull-downs take a row of their own under the OTA in the layout, and the core grew from 45,658 to 50,805 um2.
