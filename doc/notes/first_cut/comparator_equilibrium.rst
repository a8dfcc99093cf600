Start-up resting at the comparator threshold
============================================

The first start-up had a plain inverter after the comparator. The pull raised the current until vtop reached va, the release lowered it again, and the loop found an analog equilibrium with the comparator output at the inverter's threshold and the pull half on.

Fix: a Schmitt inverter after the comparator and a hysteresis device (MCH, switched in once released), so the decision is a clean step.
