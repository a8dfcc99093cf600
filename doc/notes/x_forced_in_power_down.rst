First-stage output at 0 V through power-down
============================================

The start_x0 bench holds x, the OTA's first-stage output, at VSS through a 10 Ohm switch until EN rises (the DR9 case). With the park switch closed through power-down, the force pulled pg down through MPP and MPN against MPG, so the mirror carried current with EN low and VREF overshot by 12 to 124 % after EN (clean-clone run of the previous circuit, 124 % at ff_hot with RANGE high).

Two changes fix it:

- The OTA's park now follows q and EN (parkc = q and en, made in gb_startup). With EN low the OTA is unparked but unbiased, because vbn is at VSS, so the park switch is open and M6 can only pull pg toward VDD. The start-up's own park, and hold, still follow q alone.
- With the switch open in power-down, x at 0 V left CC charged to VDD, and after EN cz followed x only through RZ (about 2.8 us). At the release cz was still 0.2 V under x, so RZ pulled x down, M6 turned on, pg rose, and the zero-current flag re-armed the start-up: x0_start was 54.1 us at ss_cold with RANGE high. MZP and MZN now hold cz at og while parked, so CC holds no charge at the release whatever x was.

Runs (signoff sim, extracted core, one corner each):

.. list-table::
   :header-rows: 1

   * - circuit
     - x0_start (us)
     - x0_peak (%)
   * - previous circuit, ff_hot, RANGE high (clean-clone run)
     - 27.1
     - 123.5
   * - parkc only, ff_hot, RANGE high
     - 27.6
     - 0
   * - parkc only, tt, RANGE high
     - 42.4
     - 0
   * - parkc only, ss_cold, RANGE high
     - 54.1
     - 0
   * - parkc and the Miller switch, ss_cold, RANGE high
     - 33.9
     - 0

The Miller switch also changes the normal start. Without it cz lags the kick's fall of pg through RZ, and at the release the lag pushes x up and pg down. At ff_hot with RANGE low the peaks after the ramp, EN and the 1 us EN-low pulse went from 2.78, 6.40 and 7.01 % to 2.69, 5.08 and 6.44 %, while the EN start at -20 C went from 0.88 to 1.05 % (startup bench, ff_hot, RANGE low). That overshoot is the one in doc/notes/fast_corner_overshoot.rst.

x now floats with EN low instead of sitting at VDD; the startup bench reads it at 1.58 V when EN rises at ss_cold.
