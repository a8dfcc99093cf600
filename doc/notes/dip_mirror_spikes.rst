Mirror current spikes in dips that re-arm
=========================================

In the clean-clone run of ``.ci/run`` at 9084a12 the dip bench's largest output-leg current rose to 1.84 Iop (1.2 V dip, ff_hot, RANGE high), where the run at f683f2b read 1.05 to 1.10 Iop at every corner. Per dip and corner:

.. list-table::
   :header-rows: 1

   * - corner, RANGE
     - 0.9 V
     - 1.2 V
     - 1.3 V
     - 1.4 V
     - 1.5 V
   * - tt, low
     - 1.61 (re-arm)
     - 1.62 (re-arm)
     - 1.06 (re-arm)
     - 1.04
     - 1.03
   * - tt, high
     - 1.05 (re-arm)
     - 1.05 (re-arm)
     - 1.59 (re-arm)
     - 1.04
     - 1.03
   * - ss_cold, low
     - 1.39 (re-arm)
     - 1.59 (re-arm)
     - 1.42 (re-arm)
     - 1.54 (re-arm)
     - 1.40 (re-arm)
   * - ss_cold, high
     - 1.03 (re-arm)
     - 1.06 (re-arm)
     - 1.48 (re-arm)
     - 1.10 (re-arm)
     - 1.34 (re-arm)
   * - ff_hot, low
     - 1.07 (re-arm)
     - 1.09 (re-arm)
     - 1.07
     - 1.06
     - 1.05
   * - ff_hot, high
     - 1.07 (re-arm)
     - 1.84 (re-arm)
     - 1.07
     - 1.06
     - 1.05

Every peak above 1.1 Iop comes in a dip where the start-up re-armed, and the release currents there (0.67 to 0.77 Iop) and VREF's peaks (0.8 to 4.1 %) are no larger than before, so these are short spikes in the output leg, not a larger overshoot. The change between the two runs that acts at a re-arm is the dump pull-up MDP, now driven from dpi, a fast inverter, where it was on dpb, a weak NOR output, and the release latch's hold through MOH1. Neither has been shown to be the source: the nodes were not saved in these runs, and no copy has been run yet. The row stays pending with this figure.
