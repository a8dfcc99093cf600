Power-down current of microamps
===============================

The first pd run drew 6.8 uA at ff_hot with EN low. Two paths:

- vcp was parked at VSS by an nfet while MB4, the PMOS diode that makes vcp, stayed connected to VDD, so MB4 conducted with its full VSG (about 3 uA).
- The start-up comparator's output o floated with no bias and rested near mid-rail, so the Schmitt inverter after it drew crowbar current (about 3.5 uA).

Fix: MBS cuts MB4 from VDD while EN is low, and MOP parks o at VDD. The pd bench then reads 0.46 nA at ff_hot.
