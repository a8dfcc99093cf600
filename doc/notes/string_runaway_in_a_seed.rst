Output string runaway in one mismatch seed
==========================================

In the clean-clone run of the sigma row, seed 15 at tt with RANGE low read VREF 2.65 V, vtop -1.11 V and 3.6 mA flowing back into the supply, while the core itself sat at its operating point (va, vb and pg as in the other seeds). This is the res_xhigh_po body model's non-physical solution that doc/notes/initial_operating_point.rst and doc/notes/trapezoidal_ringing.rst describe, reached here through the op bench's 100 ns step limit. The same seed with RANGE high, and every other seed, settled normally.

Fix: the op bench's step limit is 50 ns, as in the startup, dip and tc benches. Seeds 1 to 15 at tt with RANGE low then settle, seed 15 at 0.583 V (``signoff sim signoff/geoband.toml op --corner tt --at range=0 --samples 15``).
