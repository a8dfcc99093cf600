Start-up current read from logic gates
======================================

The startup bench first summed the drain currents of every start-up device tied to VDD. At ff_hot it read up to 190 nA, of which 120 nA came from MR1, a NOR pfet with its drain at VDD, so with no voltage across its channel. The kit model's reported drain current includes a term that does not flow through the channel there. We did not establish whether that current is real, and the supply current that the op bench reports includes it either way.

Fix: startup_na sums only the devices that carry DC once the start-up has released, the comparator tail (MCTL), the current flag (MZ, MZR, MZD) and the pull (MK1). It reads 11 to 27 nA.
