Crossings
=========

The signoff corners pair slow devices with heat and fast devices with cold. The crossings below
take the other pairings that the specification's ranges allow (1.71 to 1.89 V, −40 to 125 °C) and
the passives against the devices. Each block's shortest bench runs there once, outside CI, with
``make crossings`` (``benches/crossings.py``).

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

The ring is the drawn ring's merged extraction (``make merged``) and every other block its
schematic. The ring starts from its hold in bands 0 and 31 at every crossing, and the divider counts
12 and 16 at band 0's frequency.

.. list-table:: Results of ``make crossings`` on the cells of the commit that puts the drawn ring in the loop
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low_supply
     - ff_passives_high
     - ss_passives_low
   * - first edge of phase 0 after release, band 0 / band 31 (ns)
     - 12.34 / 12.97
     - 6.72 / 7.14
     - 6.58 / 7.05
     - 10.27 / 10.81
   * - band 0 / band 31 at vmid (MHz)
     - 791.2 / 281.9
     - 1123.4 / 499.9
     - 1079.5 / 378.8
     - 930.9 / 417.8
   * - vmid (V)
     - 0.806
     - 0.806
     - 0.892
     - 0.805
   * - pump up / down at vmid (µA)
     - 20.96 / 20.96
     - 25.42 / 25.42
     - 24.00 / 24.00
     - 24.94 / 24.94
   * - pump mismatch over the window (%)
     - 0.02
     - 0.43
     - 0.02
     - 0.14
   * - bias start-up (ns)
     - 320
     - 335
     - 259
     - 357
   * - vtoi settled within 0.5 mV (ns)
     - 1142
     - 1284
     - 884
     - 1496
   * - vtoi bypass opens (ns)
     - 2838
     - 2145
     - 2976
     - 2083
   * - preset settling (ns)
     - 321
     - 196
     - 245
     - 216
   * - reset pulse (ps)
     - 544
     - 429
     - 398
     - 547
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

Every block figure lies inside the block's own limits: vtoi settled before the first band-search
count (1.92 µs after enable), the reset pulse within 0.15 to 0.7 ns, the ``wide`` thresholds within
0.3 to 0.5 ns, and the pump mismatch under 3 %. Band 0 at vmid at ss_cold, 791.2 MHz, is under the
800 MHz that ``ring_fmax`` asks at ss (125 °C), where signoff's extraction gives 819.0 MHz. The
phase buffer's larger first stage for ``phase_spacing`` took about 2.8 % off it; before that the
extraction gave 813.8 MHz at ss and −40 °C. At ss_cold, N = 16 would need vctrl about 20 mV above
vmid in band 0 at Kvco/f of 0.5 /V; the loop was not run at this crossing. The case is listed as
``fmax_margin`` on the pending list. This band 0 figure comes from the crossing's stepped start run
and is read sooner after the release than the ring deck of ``signoff/ring.toml`` reads it.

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
