Core held at 0.3 of its current when cold
=========================================

At tt and -20 C the core settled with va = vb = 0.357 V and vtop = 0.26 V: the PNPs were off, the branches carried only the resistor current (about 0.3 of the operating current), and the OTA held that state. The comparator should have asked for a start (vtop below va), but its nfet_01v8 pair had both gates near 0.3 V, below threshold when cold, and its output moved by millivolts per microsecond.

Fix: the comparator pair (MCA, MCT, MCH) is nfet_01v8_lvt. At tt and -20 C the start-up now fires again at about 30 us and the core settles by 80 us. The cost is a later release and a larger overshoot (release_overshoot.rst).
