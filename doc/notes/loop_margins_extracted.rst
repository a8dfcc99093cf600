Loop margins on the extracted core
==================================

With the core extracted (about 2 pF of wiring in all), the gain margin at ss_cold fell to 9.83 dB with RZ at 60 um, under the project row's 10 dB, while the phase margin at ff_hot was 59 deg. The nulling resistor sets the trade between the two corners. Loop bench runs on the extracted core, ss_cold and ff_hot, both ranges:

.. list-table::
   :header-rows: 1

   * - change
     - gain margin at ss_cold (dB)
     - phase and gain margin at ff_hot
     - vbn loop gain
     - result
   * - RZ 60 um (as first drawn)
     - 9.83
     - 59.1 deg
     - 0.22 to 0.28
     - gain margin missed
   * - RZ 54 um
     - 10.8
     - 53.3 deg, 9.78 dB
     - 0.23 to 0.30
     - ff_hot missed
   * - RB 120 um in place of 70 um (more degeneration on MB1)
     - no figure: the ss_cold loop bench found a false operating point (VREF 58 % low)
     - 49.6 deg, 8.95 dB
     - 0.29 at ff_hot
     - worse, dropped
   * - RZ 57 um
     - 10.36
     - 56.2 deg, 10.5 dB
     - 0.22 to 0.29
     - kept

The vbn loop gain stays over the 0.2 rule at every corner. More degeneration on MB1 is the plan's first remedy and it lost the operating point at ss_cold, so the remaining choice is a bias for the sink that does not follow pg. vbn_loop_gain stays in signoff/pending with its figure.
