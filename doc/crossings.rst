Crossings
=========

The signoff corners pair slow devices with heat and fast devices with cold. The crossings below
take the other pairings that the specification's ranges allow (1.71 to 1.89 V, −40 to 125 °C) and
the passives against the devices. Each block's shortest bench runs there once, outside CI, with
``make crossings`` (``benches/crossings.py``). Every figure is from the schematic.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - −40 °C
     - high
   * - ss_passives_low
     - ss
     - 1.71 V
     - 125 °C
     - low

Results
-------

The ring starts from its held snapshot in bands 0 and 31 at every crossing, with the first edge of
phase 0 within 0.7 ns of release, and the divider counts 12 and 16 at band 0's frequency.

.. list-table:: Results of ``python3 benches/crossings.py`` on the design committed with this page
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low_supply
     - ff_passives_high
     - ss_passives_low
   * - band 0 / band 31 at vmid (MHz)
     - 854.7 / 261.5
     - 1206.9 / 476.6
     - 1127.8 / 344.8
     - 1010.9 / 401.3
   * - vmid (V)
     - 0.806
     - 0.806
     - 0.892
     - 0.805
   * - pump up / down at vmid (µA)
     - 16.82 / 16.82
     - 20.40 / 20.41
     - 19.25 / 19.26
     - 20.02 / 20.02
   * - pump mismatch over the window (%)
     - 0.01
     - 0.27
     - 0.02
     - 0.06
   * - bias start-up (ns)
     - 296
     - 313
     - 243
     - 332
   * - vtoi settled within 0.5 mV (ns)
     - 975
     - 998
     - 736
     - 1126
   * - vtoi bypass opens (ns)
     - 2838
     - 2145
     - 2976
     - 2083
   * - preset settling (ns)
     - 291
     - 170
     - 174
     - 216
   * - reset pulse (ps)
     - 460
     - 355
     - 296
     - 494
   * - ``wide`` thresholds, late / early (ps)
     - 425 / 425
     - 375 / 375
     - 425 / 425
     - 375 / 375
   * - filter resistor (kΩ)
     - 12.07
     - 10.07
     - 12.34
     - 9.85
   * - divider at N = 12 and 16
     - right
     - right
     - right
     - right

Every figure lies inside the block's own limits: vtoi settled before the first band-search count
(1.92 µs after enable), the reset pulse within 0.15 to 0.7 ns, the ``wide`` thresholds within 0.3 to
0.5 ns, and the pump mismatch under 3 %.

Blocks mended at the crossings
------------------------------

Two blocks failed at the crossings and were mended (``doc/failures.rst``):

- The PFD's ``wide`` flag set only between 0.6 and 0.8 ns at ss_cold. The RC node is now sensed by
  an lvt inverter. The case is kept as the rows ``wide_window_low`` and ``wide_window_high``, which
  the blocks bench judges at both temperature ends of every corner.
- vtoi's gate-filter bypass left ngate about 10 mV from its final value at the first search count at
  ss_cold, and 0.7 mV off after 12 µs at ss_passives_low. The bypass switches are now native
  devices. The case is kept as the row ``reference_settle``, judged at both temperature ends.

The ring's start-up from the hold, the pump, the filter resistor and the divider passed at the
first run of the crossings.
