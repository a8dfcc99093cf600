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

The first choice, W1 L20 on vtop and vtap and W0.7 L20 on va, vb and e2 as the switches themselves, failed the other way. As EN rose, their channel charge went into the nodes they had held, and vtop fell to -0.44 V at tt with RANGE low (startup bench, EN start and pulse start), outside the band that the benches hold, with vtap at -0.50 V with RANGE high and vtop at -0.52 V at ff, 1.98 V, -20 C. W0.7 L10 switches cut it to -0.22 to -0.27 V, too near the band's edge.

Fix, as built: each node has a W0.7 L0.5 switch on enb to VSS behind an always-on W0.7 L10 nfet (gate at VDD). The long channel sets the discharge and never switches, and the small switch injects little. W0.7 because the layout script's rows of narrower devices leave m1 slivers under the width rule. A deck with EN-low pulses of 0.1, 0.3 and 1 us at 60, 120 and 180 us (the extracted core, ``method=gear reltol=1e-4``) gave at tt with RANGE low the lowest string node at -17 mV (e2), and VREF back within 1 % in 20.6, 19.6 and 20.5 us after each pulse, and at ff_hot with RANGE low -18 mV and 15.0, 14.5 and 14.7 us.

One physical run proves little by itself, because the jump depends on the step sequence. Each transient bench therefore prints nonphysical_mv, how far the string's nodes and VREF left VSS - 0.3 V to VDD + 0.3 V, held at 0 by a project row at every corner.

The pull-downs take two rows of their own under the OTA in the layout, and the core grew from 45,658 to 54,670 um2.
