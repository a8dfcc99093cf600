Slow start from the level pull alone
====================================

The level pull is small (pull_iop about 1, that is a tenth of a microamp into MKD), so from zero current it charges pg's capacitance slowly.

Fix: a fast pull while the mirror is far below its operating current. MFP copies the kick diode's current against about 3.6 nA from three W0.5 L20 nfets in series on nkd, and while the copy is smaller, fb turns on MKF (the size of MKN1) beside the level pull. The flag lets go near 0.06 Iop at tt and ss_cold. At ff_hot it lets go late, near 0.6 Iop, because the comparator-grade copy is slow there.
