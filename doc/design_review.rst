Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below is a case worked through the plan that broke it. The
fix went into the plan, and the last column names the run that now covers it, or says plainly that
no run covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search kept a bit only for a count above 32, so it always ended on the fast side. At
       ff, N = 12, code 15 at vmid counted 36.6, and a ±4 acceptance check sent a good part to FAIL.
     - blocking
     - The result and its slower neighbour are counted again and the nearer count wins. FAIL only
       outside 26 to 38. Coverage is budgeted at vmid: code 0 reaches 800 MHz at ss, code 15 stays
       below 600 MHz at ff.
     - Not covered yet. The logic bench cases at both ends and mid-range, and the cold start row at
       every corner, come with the logic and the model. The loop bench's band choice already uses
       the centred search (``search_band`` in the characterisation script).
   * - 2
     - A loop locked near the window's edge leaves the window when the die heats or cools. With
       res_high_po alone, f moves 9.5 % from −40 to 125 °C.
     - blocking
     - Centred search, tuning ±20 %, Kvco/f at least 0.50/V, a zero-TC bias resistor (high_po in
       series with xhigh_po), drift budget ±4 %.
     - ``blocks`` prints ``drift_pct`` (band 8, vctrl 0.85 V, −40, 27 and 125 °C) and
       ``kvco_over_f_min_per_v`` across the window in bands 0, 8 and 15. The model case that locks
       at one temperature end and drifts to the other comes with the model.
   * - 3
     - BIAS and PRESET were shorter than the bias start-up and the preset settling, so the first
       search trial counted on a low vctrl and the search ended one band off.
     - serious
     - BIAS 64 cycles, PRESET 32 cycles. The model takes both times from their benches.
     - ``blocks`` prints ``bias_startup_ns`` and ``preset_settle_ns``. The cold start row comes with
       the model.
   * - 4
     - A ratio written outside LOCK was ignored or counted at two ratios, and ACQUIRE had no
       time-out, so the part could hang with no status.
     - serious
     - The ratio is latched in PRESET, a ratio write returns to PRESET, ACQUIRE times out after 512
       cycles, and bad ratio codes are refused and flagged.
     - Not covered yet: the logic bench (ratio change in every state, ACQUIRE time-out, bad ratio)
       comes with the logic.
   * - 5
     - A 128-cycle lock count after a 2 ns step could not complete inside a 3 µs transistor run at
       the low end of the gain spread.
     - serious
     - Lock count 64 cycles with a 0.3 to 0.5 ns window. The run lasts until lock is shown and held
       for 1 µs, 4 µs at most.
     - ``loop`` prints ``lock_time_us`` and ``cpu_minutes`` at every corner.
   * - 6
     - The ring's common mode is an even ring of four inverters, which latches. Started symmetric, a
       noiseless transient never oscillates.
     - serious
     - n0 is held at vss and n4 at vdd while the ring is disabled. PRESET requires a nonzero fb
       count.
     - ``blocks`` runs the ring start-up deck from enable and prints ``ring_startup_ns`` at every
       corner. The PRESET count check comes with the logic.
   * - 7
     - A reset pulse of 150 to 300 ps cannot be met with kit flip-flops (0.43 to 0.58 ns at ss), and
       a ``wide`` flag taken from pulse width stays high in lock at ss.
     - serious
     - Reset pulse 0.15 to 0.7 ns at every corner, ``wide`` from up XOR dn, static phase error
       rebudgeted to 53 ps.
     - ``blocks`` prints ``reset_pulse_ps`` and the ``wide`` thresholds of a phase sweep from −2 to
       2 ns at every corner.
   * - 8
     - Only the crossover is set by ratios. The zero and pole follow R·C, and with a MOS C1 the
       filter peaked 2.04 dB at ff and 0.65× gain.
     - serious
     - MIM capacitors only, R 11 kΩ, C1 86 pF, C2 2.4 pF.
     - Not covered yet: the bandwidth and peaking rows come with the model.
   * - 9
     - The jitter budget did not close: with the kit's flicker on short starving devices the total
       reached 12 to 16 ps.
     - blocking
     - Ring budget L(1 MHz) ≤ −101 dBc/Hz at 600 MHz, flicker included, starving devices L ≥ 1 µm,
       large-area mirrors.
     - Not covered yet: the jitter row and the phase noise plot come with the noise budget.
   * - 10
     - The whole transistor deck was estimated at 21 to 41 CPU minutes, over the 30-minute limit, and
       the behavioural blocks of the split were planned late.
     - serious
     - Settling run at N = 12, power and the 800 MHz count from ten cycles at N = 16 started in
       lock, a behavioural ring and divider built with the first loop.
     - ``loop`` prints ``cpu_minutes``. The behavioural oscillator and divider are in
       ``spice/vco_behavioural.sp`` and the split deck in ``spice/laoquad_split.sp``.
