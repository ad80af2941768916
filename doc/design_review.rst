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

Second review
-------------

A second reading of the plan against the specification, with no simulation, found six more
cases. Each was checked against the design as built, by the shortest run that shows it where a
part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The jitter budget counts the ring, pump and filter but not vtoi and bias. One 50 µA mirror
       device with gm = 0.4 mS alone gives L(1 MHz) = −95 dBc/Hz at 600 MHz, which adds about
       10 ps to the integrated jitter, so the 12 ps row could be missed while the budget reads 7 ps.
     - serious
     - The noise budget must take vtoi, bias and mirror noise with flicker. vtoi filters its I0
       reference (300 kΩ and 0.8 pF on both mirror gates) and uses mirrors of L ≥ 2 µm. Raising the
       vtoi branch currents is left until the noise budget gives figures.
     - Not covered yet: the noise budget is on the pending list with this rule.
   * - 2
     - With auto relock clear, a loss of lock sets the sticky flag but the sequencer stays in LOCK,
       so the lock output stays asserted while the lanes run at a wrong frequency.
     - serious
     - Lock is deasserted on every loss. With auto relock clear the loop keeps running and lock
       returns after 64 consecutive cycles of ``wide`` low.
     - Not covered yet: the logic is not built. The rule and its bench case are on the pending
       list.
   * - 3
     - A ratio write during BIAS jumps to PRESET before the bias has started, so the first search
       trial counts a slow ring and the search can end 16 % from the band centre.
     - serious
     - In BIAS the new ratio is stored and the 64 cycles finish before PRESET. Only later states
       return to PRESET on a write.
     - Not covered yet: the logic is not built. The rule and a bench case with a write in the
       first BIAS cycles are on the pending list.
   * - 4
     - The static phase error was judged on matched devices near mid-window, so random up/down
       mismatch never counted.
     - serious
     - The loop bench runs PFD and pump with fixed-seed mismatch (five samples) at vctrl 0.50,
       0.85 and 1.20 V, and ``static_phase_error_ps`` is the worst of those offsets and the loop's
       own settled error. The case held: at ss the worst offset is 97 ps (vctrl 1.20 V), over the
       80 ps row, so the row stays on the pending list until PFD and pump are improved.
     - ``loop`` prints ``pump_offset_worst_ps`` and ``static_phase_error_ps`` at every corner.
   * - 5
     - An ACQUIRE time-out goes straight to SEARCH with the preset off and the pump on, so the
       retry counts a moving vctrl and can end in FAIL on a good part.
     - serious
     - The first time-out returns to PRESET, keeping the retry count, and SEARCH holds preset on
       and the pump off.
     - Not covered yet: the logic is not built. The rule and a case where the retry must succeed
       are on the pending list.
   * - 6
     - No bench simulates the monitor's transistors, and at 800 MHz its edge latch must set and
       reset within 156 ps. A ±1 % of the period resolution is 16.7 ps at 600 MHz, more than the
       10 ps spacing row.
     - serious
     - A transistor bench of the monitor at every corner, at 600 and 800 MHz, with known duties
       and spacings and an error limit below 10 ps.
     - Not covered yet: the monitor is not built. The rule is on the pending list.
