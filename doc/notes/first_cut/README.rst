First cut's start-up
====================

These notes record the failures of the first start-up (a resistor pull on pg, the OTA's second stage as a diode, a release when vtop passed va) and their fixes at the time. That start-up was replaced, so the devices they name (RK, MCH, MCTL, MZD, MZR, MOP and others) are no longer in the netlists. The notes one level up describe the circuit as built.
