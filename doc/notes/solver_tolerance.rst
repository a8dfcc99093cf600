Power-up jump at a 1 V supply
=============================

The sigma row's 30 seeds at tt (``signoff sim signoff/geoband.toml op --corner tt --samples 30 --at range=0,1``) gave 1.11 % with RANGE low and 33 % with RANGE high, because sample 25 with RANGE high settled at VREF 2.64 V with vb at -2.25 V and 803 uA flowing back into the supply. The other 29 samples with RANGE high lay between 0.880 and 0.913 V.

We reran that sample's deck with the string, the start-up's latch and flag nodes saved. The supply was ramping through 1.04 V at 5.77 us, with the latch armed (q at VDD) and z and o at mid-rail (0.46 and 0.36 V), as every start passes them while the comparator's load and z's keeper cannot yet hold their levels. In one 20 ns step every node moved at once: vb to -2.53 V, e2 to -1.64 V, VREF to 1.83 V and the latch to released. That is the res_xhigh_po body model's negative-resistance solution. The same deck with a 10 ns step limit stayed physical. There z and o snapped to VDD at a 1.17 V supply, the start-up released at 16.5 us and VREF rose normally.

Runs of the first 20 us of that deck (``method=gear`` in each):

.. list-table::
   :header-rows: 1

   * - options
     - time points
     - result
   * - as before
     - 436
     - jump at 5.77 us, VREF 2.64 V
   * - itl4=40
     - 436
     - the same jump
   * - trtol=1
     - 572
     - physical
   * - reltol=1e-4
     - 622
     - physical

The jump is the solver's and not the circuit's, so we took reltol=1e-4 for every simulation in the sign-off configurations and the sweeps. It is the usual tolerance for a reference whose figures are read to 0.1 %, and it also tightens the Newton test that accepted the jump. It costs about 40 % more time points. It lowers the chance of such a jump and does not rule it out, so every transient bench prints nonphysical_mv, held at 0 by a project row.
