Start-up rebuilt to hand over from below
========================================

The first start-up pulled pg through a resistor with the OTA's second stage as a diode and released when vtop passed va. Its kick followed pg, so the mirror went to 1.0 to 2.4 Iop over the corners, the release read vtop 4.2 us behind the mirror current, and at ff, 1.98 V and -20 C it relaxed for the whole run.

The new start-up follows the seven rules of the plan's Start-up section:

- The kick has a level. MKN2 sinks a copy of a small reference current (about 0.7 uA through 240 um of res_xhigh_po_0p35 into the diode MKN1), and MKD, a W3 L10 pfet diode beside the W30 L10 mirror legs, turns it into a gate voltage on pg.
- The release is decided on the R2 drop (vb - e2), which carries no VREF load. The comparator's pair is MC1 (W6) against MC2A and MC2B (W8), so it decides at a built-in offset of about 10 mV, PTAT.
- The release is latched (relg, q, qb) and re-armed by EN low or by the zero-current flag z, never by the comparator.
- vcp is held at VSS while armed (hold = park), so the cascodes are fully on during the kick.
- vtop and vtap are pulled to VSS with EN low (MVT and MVP in gb_core).

The narrow-width effect makes the real mirror-to-MKD ratio about 8 rather than 10, so pull_iop is printed from the measured ratio, not from the drawn one.
