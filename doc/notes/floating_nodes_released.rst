Floating start-up nodes after the release
=========================================

The psrr bench gave no value at tt in both ranges and at ff_hot with RANGE low in the clean-clone run at f683f2b. Its small-signal deck seeds the operating point with the power-up's final node voltages. Newton's method did not converge from that seed, gmin and source stepping failed, and the fallback landed at VREF 0.14 V, which the bench's check refused.

Once released, nkd is at VSS and fb is low, so the fast pull's stack nodes fn1 and fn2 and the node kf between MKF and MKFS connect only to off transistors. The falling gate edge at the release pushed them to -0.20 V (-0.27 V at ss_cold, -0.08 V at ff_hot) and they stayed there, and f sat at 1.72 V on charge alone. A seed with the three nodes set to 0 V converged at once to VREF 0.598 V with no stepping, so these nodes alone broke the operating point. Left there, f would drift on leakage and the fast-pull inverter could draw current in standby (reasoning only, not simulated).

Fix, built at 51238b0 and landed with the latch's fix at 3869732: while released, MFR holds f at VDD and MFZ1, MFZ2 and MKZ hold fn1, fn2 and kf at VSS (minimum devices, off while armed). The psrr bench at tt with RANGE low then converges directly: 66.8 dB at 1 kHz (signoff sim, extracted core).

With EN low, MFE1 and MFE2 hold fn1 and fn2 at VSS as well, because nkd and parkb leave them otherwise open then, and MKFS holds kf through fb. The psrr bench then converged directly at tt in both ranges at a7866b1, an intermediate version of the latch's fix (67.4 dB with RANGE low and 64.0 dB with RANGE high at 1 kHz, ``signoff sim signoff/geoband.toml psrr --corner tt --at range=0,1``).
