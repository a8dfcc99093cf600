Kick reference locked by a floating resistor end
================================================

With EN low both switches above the kick resistor XRKI were open and its top end floated. In the signoff decks (ngspice with ngbehavior=hsa) res_xhigh_po's voltage-dependent body then let nkd float up to 3.7 V, so MKN2 and MKF held pg at VSS and the mirror dumped its current when EN rose.

Fix: both ends are held at VSS while the kick is off (MKEO1 and MKEO2 on ke2, MKNO1 and MKNO2 on nkd, gates parkb and enb).
