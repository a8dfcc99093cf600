Current flag that could not clear
=================================

The zero-current flag z was charged by a 1/30 copy of the mirror and cleared only by EN low. Once set, a core that fell back to zero after release (seen with the schematic netlist at tt, RANGE 1, depending on instance order) left the comparator unbiased, its output inside the Schmitt band, and the start-up quiet for good.

Fix: MZD, an nfet from z to vtop with its gate on pg. It conducts only when pg sits a threshold above vtop, which happens near zero current, so the flag clears and the start-up fires again. In operation its gate-source voltage is -0.44 to +0.10 V and it stays off.
