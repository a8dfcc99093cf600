First-stage level held by pg, not by a replica of M6
====================================================

The plan asks for x, the OTA's first-stage output, to be held near its level by a replica of M6 while the start-up is armed. We built that replica (a small pfet diode copy of M6 fed from a copy of M7, tied to x through a transmission gate) and dropped it:

- CC couples the fall of pg into x while the replica holds it, so x was 70 to 90 mV off its level at the release.
- The replica's level moves with the first stage's imbalance, and the M6 to replica mismatch is larger than the small kick diode's current, so x was not where M6 would put it.

x is now tied to og, and so to pg, through the park switch (MPP, MPN), and M6's source is opened by M6S while armed. With the source open M6 cannot fight the kick on pg, CC starts shorted, and x starts at the level of pg, which is M6's own operating level because M6 runs at the mirror's current density. M5S opens the first stage's tail for the same time, so the first stage draws nothing while armed. This departs from the wording of the plan's rule 3, and meets its aim: x near its level and no current from the second stage into pg during the kick.
