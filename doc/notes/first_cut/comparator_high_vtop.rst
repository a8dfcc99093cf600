Start-up comparator held by a high vtop
=======================================

At ff, 0 C and at tt, 50 C, runs ended with VREF near VDD and the start-up still pulling. The comparator had its output o on the vtop side of an NMOS pair. With vtop near VDD the tail node followed vtop, so o could fall no lower than about 0.8 V, inside the Schmitt inverter's band, and the start-up never saw the core as up.

Fix: the comparator's diode moved to the vtop side and o to the va side. A high vtop now starves the va side and the mirror pulls o to VDD, which reads as up, and an inverter after the Schmitt keeps the logic's sense. The load became W 1, L 2 so the comparator is fast at its 20 nA tail.
