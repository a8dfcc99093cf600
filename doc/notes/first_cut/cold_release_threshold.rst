Start-up held at one mismatch seed when cold (open)
===================================================

In the 30-seed start-up run at ss_cold, seed 2 with RANGE low stayed parked for the whole run with the pull on (VREF 0.448 V, vtop 0.672 V, start-up current 336 nA). The release needs vtop above va. When cold, VBE1 is 0.736 V, so that crossing sits at 0.82 of the operating current, while the resistor pull's replica reaches only about 0.75 of it for this seed. The other 59 runs start within 32.1 us.

Tried: the comparator's va input moved to a tap of R1A at 0.85 va (16 units below va), which puts the crossing near 0.7 of the operating current when cold. The ss_cold runs then released at 0.91 to 0.96 of the operating current with no overshoot, but at tt the EN case stayed parked with vtop at 1.72 V and the RANGE-low run stopped with a time step too small at the EN edge. Reverted; the row stands in signoff/pending.
