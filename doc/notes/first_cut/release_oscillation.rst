Relaxation oscillation at release
=================================

With X joined to og during park, X sat at the voltage that the second stage M6 needs for the pull current. The first-stage load ran at a different current density from the mirror and M6, so at release X had to move by tens of millivolts, and the step coupled through the Miller capacitor into pg. The core fell back, the start-up fired again, and the cycle repeated.

Fix: the first-stage load (W 4.4, L 10), M6 (W 15, L 10) and the mirror (W 30, L 10) run at one current density, so X and pg sit at the same level in operation.
