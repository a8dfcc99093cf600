Start-up pull too weak when slow and cold
=========================================

The pull on pg is a resistor from pg through two switches to VSS, so its current follows pg, which sits near VDD - 1.16 V at ss_cold. With 340 um of res_xhigh_po_0p35 the mirror reached only about half its operating current at ss_cold and the comparator never released.

Fix: RK shortened to 170 um (about 1.25 MOhm). The same resistor pulls about twice as hard at ff_hot, which feeds the overshoot in release_overshoot.rst.
