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
     - The logic bench's cold starts at N = 12, 14 and 16 with each corner's parameters
       (``cold_tt_n12`` to ``cold_ff_n16``) and ``fail_out_of_reach_n16``. ``blocks`` runs the
       model's cold start at every N and corner (``lock_time_us``), and the loop bench chooses its
       band with the same centred search (``search_band``).
   * - 2
     - A loop locked near the window's edge leaves the window when the die heats or cools. With
       res_high_po alone, f moves 9.5 % from −40 to 125 °C.
     - blocking
     - Centred search, tuning ±20 %, Kvco/f at least 0.50/V, a zero-TC bias resistor (high_po in
       series with xhigh_po), drift budget ±4 %.
     - ``blocks`` prints ``drift_pct`` (band 16 at vmid, −40, 27 and 125 °C),
       ``kvco_over_f_min_per_v`` across the window in bands 0, 16 and 31, and ``reach_ok`` for
       N = 12 and 16 searched at one temperature end and run at the other. The logic bench's
       ``temperature_ff_n12_up`` and ``temperature_ff_n12_down`` lock at one end and drift to the
       other.
   * - 3
     - BIAS and PRESET were shorter than the bias start-up and the preset settling, so the first
       search trial counted on a low vctrl and the search ended one band off.
     - serious
     - BIAS 64 cycles, PRESET 32 cycles. The model takes both times from their benches.
     - ``blocks`` prints ``bias_startup_ns`` and ``preset_settle_ns`` and hands both to the model's
       cold start (``lock_time_us``).
   * - 4
     - A ratio written outside LOCK was ignored or counted at two ratios, and ACQUIRE had no
       time-out, so the part could hang with no status.
     - serious
     - The ratio is latched in PRESET, a ratio write returns to PRESET, ACQUIRE times out after 512
       cycles, and bad ratio codes are refused and flagged.
     - The logic bench's ``ratio_in_*`` cases (a write in every state), ``acquire_timeout_retry``,
       ``acquire_timeout_twice`` and ``bad_ratio_code_6``. The ``flow`` bench routes the logic and
       times the ratio's crossing from ``pclk`` into the reference domain at both Liberty corners,
       bounded by one ``pclk`` period (``setup_slack``, ``hold_slack``).
   * - 5
     - A 128-cycle lock count after a 2 ns step could not complete inside a 3 µs transistor run at
       the low end of the gain spread.
     - serious
     - Lock count 64 cycles with a 0.3 to 0.5 ns window. The run lasts until lock is shown and held
       for 1 µs, 4 µs at most.
     - ``loop`` prints ``lock_assert_us`` and ``cpu_minutes`` at every corner.
   * - 6
     - The ring's common mode is an even ring of four inverters, which latches. Started symmetric, a
       noiseless transient never oscillates.
     - serious
     - n0 is held at vss and n4 at vdd while the ring is disabled. PRESET requires a nonzero fb
       count.
     - Every run of the ring releases en_ring from the DC hold, and ``blocks`` hands the start-up
       time from the release to the model. The logic bench's ``zero_fb_count_restart`` and
       ``zero_fb_count_twice`` check the PRESET count, its one restart and FAIL.
   * - 7
     - A reset pulse of 150 to 300 ps cannot be met with kit flip-flops (0.43 to 0.58 ns at ss), and
       a ``wide`` flag taken from pulse width stays high in lock at ss.
     - serious
     - Reset pulse 0.15 to 0.7 ns at every corner, ``wide`` from up XOR dn, static phase error
       rebudgeted to 53 ps. The XOR pulse is timed by a poly RC whose node is sensed by an lvt
       inverter, so the threshold does not follow one device's threshold voltage.
     - ``blocks`` prints ``reset_pulse_ps`` and the ``wide`` thresholds of a phase sweep from −2 to
       2 ns at every corner and at its other temperature end. Rows ``wide_window_low`` and
       ``wide_window_high`` hold both sides within 0.3 to 0.5 ns.
   * - 8
     - Only the crossover is set by ratios. The zero and pole follow R·C, and with a MOS C1 the
       filter peaked 2.04 dB at ff and 0.65× gain.
     - serious
     - MIM capacitors only, R 11 kΩ, C1 86 pF, C2 2.4 pF.
     - ``blocks`` prints ``bandwidth_min_mhz``, ``bandwidth_max_mhz`` and ``peaking_db`` over every
       band and N at every corner (model).
   * - 9
     - The jitter budget did not close: with the kit's flicker on short starving devices the total
       reached 12 to 16 ps.
     - blocking
     - Ring budget L(1 MHz) ≤ −101 dBc/Hz at 600 MHz, flicker included, starving devices L ≥ 1 µm,
       large-area mirrors.
     - ``blocks`` prints ``jitter_ps`` from the noise budget (estimate) and ``doc/phase_noise.png``
       shows it by source. The row is unmet and on the pending list.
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
     - The noise budget takes vtoi, bias and every mirror that sets the ring current. The case
       held: vtoi and the bias block dominate the estimate, and the jitter row is on the pending
       list (``doc/failures.rst``).
   * - 2
     - With auto relock clear, a loss of lock sets the sticky flag but the sequencer stays in LOCK,
       so the lock output stays asserted while the lanes run at a wrong frequency.
     - serious
     - Lock is deasserted on every loss. With auto relock clear the loop keeps running and lock
       returns after 64 consecutive cycles of ``wide`` low.
     - The logic bench's ``loss_of_lock_manual`` and ``loss_of_lock_auto``.
   * - 3
     - A ratio write during BIAS jumps to PRESET before the bias has started, so the first search
       trial counts a slow ring and the search can end 16 % from the band centre.
     - serious
     - In BIAS the new ratio is stored and the 64 cycles finish before PRESET. Only later states
       return to PRESET on a write.
     - The logic bench's ``ratio_in_bias_early`` and ``ratio_in_bias``.
   * - 4
     - The static phase error was judged on matched devices near mid-window, so random up/down
       mismatch never counted.
     - serious
     - The loop bench runs PFD and pump with fixed-seed mismatch (five samples) at vctrl 0.50,
       0.85 and 1.20 V, and ``static_phase_error_ps`` is the worst of those offsets and the loop's
       own settled error. The case held in the first loop (97 ps at ss, vctrl 1.20 V) and was
       repaired in the pump (review of the first loop, case 3).
     - ``loop`` prints ``pump_offset_mismatch_ps`` at ss and ``static_phase_error_ps`` at every
       corner.
   * - 5
     - An ACQUIRE time-out goes straight to SEARCH with the preset off and the pump on, so the
       retry counts a moving vctrl and can end in FAIL on a good part.
     - serious
     - The first time-out returns to PRESET, keeping the retry count, and SEARCH holds preset on
       and the pump off.
     - The logic bench's ``acquire_timeout_retry``.
   * - 6
     - No bench simulates the monitor's transistors, and at 800 MHz its edge latch must set and
       reset within 156 ps. A ±1 % of the period resolution is 16.7 ps at 600 MHz, more than the
       10 ps spacing row.
     - serious
     - A transistor bench of the monitor at every corner, at 600 and 800 MHz, with known duties
       and spacings and an error limit below 10 ps.
     - Not covered yet: the monitor is not built. The rule is on the pending list.

Review of the first loop
------------------------

The first loop's netlists, benches and figures were read against the plan, and seven cases were
found. Each repair went into the design or the benches, and the run that shows it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 1
     - At ff the slowest of 16 bands ran at 711 MHz at vmid, so N = 12 locked near the window's
       edge, and at ss code 0 reached only 879 MHz.
     - serious
     - A 5-bit bank (b0 to b4, 32 bands), one MIM and one switch a bit on each node.
     - ``tuning`` prints every band at the window's ends and at vmid, and ``band_step_max_pct``, at
       every corner. ``bank`` prints the step at every carry.
   * - 2
     - Band 8 drifted 9.5 % from −40 to 125 °C at ff because the zero-TC resistor was dropped, and
       Kvco/f fell to 0.32 to 0.42/V at the window's ends.
     - serious
     - A compensated bias with one DC solution at every corner and temperature.
     - ``blocks`` prints ``drift_pct``, ``kvco_over_f_min_per_v`` and, from the model, the vctrl at
       which the band searched at one temperature end reaches N·fref at the other
       (``reach_n12_hot_v`` and the like). The logic bench ramps the temperature in both
       directions at ff while locked.
   * - 3
     - The PFD and pump offset was 14, 45 and 62 ps at vctrl 0.50, 0.85 and 1.20 V with matched
       devices, and 97 ps under mismatch at ss.
     - serious
     - The charge error was found switch by switch (``cp_charge``), and the pump's steering
       drives and dummy amplifier were changed.
     - ``loop`` prints ``pump_offset_nominal_ps`` at every corner and ``pump_offset_mismatch_ps``
       at ss.
   * - 4
     - At ss the settling run was still 603 ppm off after 3 µs, the behavioural oscillator stopped
       with "timestep too small", and at ff the bench's own tail fit refused repeated reference
       edges.
     - serious
     - A settling split at every corner with the logic's lock detector through ``d_cosim``, a
       phase-integrating behavioural oscillator, and a tail fit on fb edges.
     - ``loop`` prints ``detector_locked`` and ``lock_assert_us`` at every corner.
   * - 5
     - CI used 691 CPU minutes and timed out. A tuning point cost 2 to 5 CPU minutes and the blocks
       bench ran about 60 of them a corner.
     - serious
     - One transient a window level steps the band code every 8 ns, a stepped PFD sweep, offsets
       under mismatch at ss only.
     - Every bench prints ``cpu_minutes``. The README gives CI's minutes and CPU total.
   * - 6
     - The whole transistor settling at tt would take about 40 CPU minutes once the detector must
       assert and hold.
     - serious
     - Kept as ``make loop``, outside CI. It takes about 115 CPU minutes at tt, not 40.
     - ``make loop`` at tt: lock asserted after 2.08 µs and held, 115.2 CPU minutes (schematic,
       result in the README).
   * - 7
     - Three design decks drove the starving gates from ideal currents.
     - minor
     - Decks that no bench or make target uses were deleted.
     - None needed.

Review of the revision after the first loop
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Matching area at twice the length makes the ring inverter-limited, and twice the area at
       minimum length would take ss from 879 to about 600 MHz.
     - serious
     - Ring inverters widened at minimum length, starving devices scaled with the node
       capacitance.
     - ``tuning`` (code 0 at vmid at ss) and ``ring`` (20 mismatch samples). On the drawn ring,
       ``ring_fmax`` of ``signoff/ring.toml`` is not met yet (543 MHz at ss, pending).
   * - 12
     - Holding only n0 and n4 let the two holds fight through the shared rail, and the ring once
       latched.
     - serious
     - All eight nodes held in one snapshot through weak L = 1 µm switches, sized against the
       widened inverters.
     - Every stepped run starts the ring from its snapshot. ``make crossings`` starts it in bands
       0 and 31 at the crossings.
   * - 13
     - A reset pulse capped at 0.35 ns cannot be met with kit flip-flops at ss.
     - serious
     - Reset pulse 0.15 to 0.7 ns, static phase error held by pump matching (mismatch ≤ 4 % in
       every sample, nominal offset ≤ 15 ps).
     - ``blocks`` prints ``reset_pulse_ps`` at every corner, ``loop`` the offsets.
   * - 14
     - With the reference stopped in LOCK, nothing samples ``wide`` and lock stays asserted while
       the phases run 15 to 20 % slow.
     - serious
     - A missing-reference detector clocked by fb, and a register block on pclk.
     - The logic bench case that stops the reference for 2 µs in LOCK. The ``flow`` bench times
       the fb domain at its fastest (6.5 ns) and the reference count's Gray crossing into it and
       into ``pclk`` on the routed logic at both Liberty corners.
   * - 15
     - The CPU caps did not add up, about 500 CPU minutes in all.
     - serious
     - One transient a window level, offsets under mismatch at ss only, a short bank bench for
       the bank fault.
     - Every bench prints ``cpu_minutes``. The README gives CI's minutes and CPU total.

Review of the landed corners and of the revision after the drawn ring
----------------------------------------------------------------------

The landed logic, model and corners were read against the specification and the plan, with the
whole CI rerun, the drawn ring's extraction summed net by net and the logic run against cases that
it was never tuned on. Findings 16 to 20, 22 and 26 are repaired in the logic and the PFD. Each new
logic case was run on the landed logic of commit 5b4891f and on the repaired logic, both with the
corner tables regenerated from the present cells. On the landed logic 11 of the bench's 56 cases
missed (24 failures), and the 31 older cases passed. On the repaired logic all 56 pass.
Findings 16 to 20 belong to the logic and are covered by the logic bench. Findings 21, 23 to 25, 27
and 28 belong to the ring's redrawing. The start hold (21) and the floorplan (24) are built, the
ring's speed (25) is still short of its row, and the drawn ring is not yet in the loop, so findings
23 and 27 have no covering run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 16
     - At ff, with the ratio changed from 16 to 12 while locked, trial 24 (true count 32.84) read 32
       and its bit was dropped, and band 23 won the final comparison against 24: 5.1 % off, where
       band 25 was best. One band step there (about 2.3 %) is smaller than one 32-cycle count.
     - serious
     - A 32-cycle count of 31 to 33 is continued to 64 cycles. The final comparison uses the counts
       already taken for the result and its slower neighbour, so a search takes 5 or 6 counts
       instead of 7.
     - Logic bench: ``search_tt_n12`` to ``search_ff_n16`` (each corner's band table from
       ``tests/cases/model_corners.json``, 128 patterns of counts read one low or one high, the
       result within one band of the best), and the ratio change in lock on the present ff table
       and on the ff table of the review (``ratio_in_lock_review_ff_n16_to_n12``, kept fixed in
       ``tests/cases/review_corners.json``). On the landed logic ``search_tt_n13`` and
       ``search_ff_n12``, ``_n13`` and ``_n15`` ended two bands off, and the review's case ended
       on band 23, 5.1 % off. The ratio change on the present ff table passes on both.
   * - 17
     - With the reference absent at enable, or stopped and then reset, STATUS read 0x00 and the
       part sat in OFF, because the missing-reference watch ran on fb.
     - serious
     - A second watch on pclk. STATUS bit 7 is a live reference-present bit, and either watch sets
       the sticky reference lost.
     - Logic bench: ``reference_absent_at_enable`` and ``reference_stopped_then_reset``, both
       failing on the landed logic. The ``flow`` bench times the ``pclk`` watch and its crossings
       on the routed logic at both Liberty corners.
   * - 18
     - A BAND write while locked, auto relock off, switched the band at once, and the part stayed in
       LOCK unlocked, 34 % off.
     - serious
     - A BAND write that changes force, or the override while force is set, returns to PRESET,
       where the forced band is latched.
     - Logic bench: ``band_31_forced_in_lock`` (two acquisitions from PRESET, then FAIL). The
       landed logic changed the band outside PRESET and never reached FAIL.
   * - 19
     - A 1 µs reference gap during SEARCH counted 64 in one trial and sent the part to FAIL, and
       the 8-bit count difference wrapped.
     - serious
     - A missing reference in PRESET, SEARCH or ACQUIRE returns to PRESET, and counts saturate at
       255.
     - Logic bench: ``reference_gap_1us_in_search`` (band 9, the best) and
       ``reference_gap_6us_in_search``. On the landed logic the 1 µs gap ended on band 16,
       16.9 % off, with no error, and the 6 µs gap never returned to PRESET.
   * - 20
     - The lock detector's reset was gated by logic, and ``locked`` was an AND of flops of two
       clock domains.
     - moderate
     - The detector's reset is the ``detect_run`` flop, and ``locked`` is one flop on pclk fed by
       synchronised inputs.
     - Logic bench: ``single_flop_lock_and_resets`` reads the Yosys netlist, and fails on the
       landed logic (an ANDNOT gate drives ``locked``) and on the fb domain's reset of commit
       2505f22 (an AND gate of ``rst_n`` and ``en_ring``), which now comes from the ``en_ring``
       flop alone. Verilator lint and the reset test. The ``flow`` bench times the reset release
       inside every domain (recovery and removal at both Liberty corners) and bounds the
       ``en_ring`` reset's crossing into fb by 6.5 ns on the routed logic.
   * - 21
     - The ring is not held while en_ring is low, and every bench starts it from ``.ic``.
     - blocking
     - vtoi's output stage is switched off while en_ring is low, so that vpg and vng sit at the
       rails, and MN8's current is steered to vdd so that the release settles in one slew of vpg
       (``doc/failures.rst``, "Slow release from vtoi's first hold"). Every bench releases
       en_ring from the DC hold through a kit buffer, and none sets the ring's nodes by ``.ic``.
     - ``blocks`` prints ``ring_start_ns`` and ``ring_held_ua`` at −40 and 125 °C at every corner
       from ``benches/decks/ring_start.sp`` and hands the start-up to the model's cold start.
   * - 22
     - The static phase error row passed on five mismatch samples. At ss and 1.20 V, 25 seeds gave
       a sigma of 38.4 ps and one sample 107.5 ps.
     - blocking
     - A sensitivity study found that the PFD's two kit flip-flops held about 78 % of the
       variance. They were replaced by the PFD's own static flip-flops with 2 µm devices in the
       set and reset paths, and the up and down drivers were made three times wider. The pump was
       left as it was (``doc/failures.rst``, "Static phase error under mismatch at ss").
     - ``static_phase_error_mismatch``: the ``offset`` bench at ss, 30 fixed-seed samples, every
       one judged. The worst sample fell from 107.39 ps (seed 22) to 41.08 ps (seed 16) in
       ``signoff sim`` runs of the bench on the schematic. The loop bench keeps the nominal
       offsets and settled error for ``static_phase_error``.
   * - 23
     - No run starts the ring from its real release, and the whole transistor settling ran once, on
       older cells.
     - serious
     - In the plan: ``make loop`` again on the final cells with the drawn ring.
     - The loop decks release en_ring from the hold, the ten locked cycles included. ``make loop``
       has not been run again; it needs the redrawn ring.
   * - 24
     - Two rows of two drawn stages do not give equal hops, so alternate spacings would differ by
       3.5 to 4 ps.
     - serious
     - In the plan: stage cells near square or matched jogs, checked on one extracted stage.
     - The third floorplan's extraction: the eight nodes carry 30.52 to 31.10 fF of wiring, 1.9 %
       apart (``signoff run signoff/ring.toml`` on commit 0171a52, extracted layout, capacitance
       only, summed by ``layout/node_wiring.py``). One stage drawn alone is extracted by ``make
       stage``. The turned stages leave the gates of stages 1 and 3 at 90° to those of stages 0 and
       2, a matching risk that the extracted ring's spacing has not been measured against.
   * - 25
     - A 20 fF wiring budget a node is below what the slice alone extracts.
     - serious
     - In the plan: 30 fF a node, and the current set from one extracted stage.
     - ``ring_fmax`` of ``signoff/ring.toml``: the third floorplan with its 30.5 to 31.1 fF a node
       runs at 616, 785 and 1016 MHz at ss, tt and ff (commit 0171a52, extracted layout), so the
       row is unmet and pending. A sizing for 32 fF a node reached 750 MHz at ss drawn, but raised
       the jitter estimate at tt and ff and was not merged (``doc/failures.rst``, "Ring sizing for
       32 fF a node").
   * - 26
     - Three final counts of 64 cycles would take the cold start to 15.3 µs, over the 15 µs row.
     - serious
     - 64-cycle counts only for a count of 31 to 33, and the final comparison reuses counts.
     - The logic bench's cold starts at every N at ss fail above 13.5 µs (worst 11.35 µs, N = 14,
       model with the parameters of ``tests/cases/model_corners.json`` from the blocks runs of
       commit 982b004, which include the ring's start from its hold). ``blocks`` prints
       ``lock_time_us`` at every corner (11.07, 11.35 and 10.31 µs at tt, ss and ff in the
       ``signoff sim`` runs of the blocks bench on commit 982b004, schematic and model).
   * - 27
     - The extracted ring has 348 MOS against the schematic's 100, so the benches that hold it would
       pass their CPU caps.
     - serious
     - In the plan: caps of 20, 11 and 20 CPU minutes with the drawn ring in the loop.
     - Not covered yet. The ring's layout is not in the loop. Every bench prints ``cpu_minutes``
       against the caps of 20, 11 and 20, and the README gives the last CI run's minutes.
   * - 28
     - The free-running noise over 10 kHz to 25 MHz is white FM from vtoi's output mirrors, not
       1/f³, so the bandwidth is a weak lever on jitter.
     - moderate
     - In the plan: fewer mirror stages in vtoi, with degeneration.
     - ``blocks`` prints the jitter estimate and each source's share at every corner, drawn in
       ``doc/phase_noise.png``. vtoi's output mirrors lead at every corner. The row stays pending
       with its three attempts.

Review of the revision after the third floorplan
------------------------------------------------

The landed start hold and third floorplan were read against the specification and the plan, with
the noise budget read device by device, a merged extraction of the drawn ring simulated against the
unmerged one, and the transistors run on held-out cases. The runs named below are ``signoff sim``
runs of one bench at one corner on the schematic of commit e65df2b, unless a line says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A switch in the fixed pair's source or drain moves its filtered gates by about 90 mV at
       release, and the filter keeps the error for about 250 µs.
     - blocking
     - The fixed pair keeps conducting while en_ring is low, its current steered into a dummy
       stage near the running rail voltage.
     - ``blocks`` prints ``fixed_gate_step_mv`` at both temperature ends with a 5 ns pulse of
       en_ring before the release: 1.69 and 2.17 mV at tt, 1.06 and 1.39 mV at ss, 2.84 and
       2.50 mV at ff (−40 and 125 °C), against the plan's 0.5 mV. Unmet: the fixed headers and
       footers still run in triode (``doc/failures.rst``, "Fixed pair's gates kicked at the
       release").
   * - 30
     - The fixed pair's gates on vtoi's mirror gates would slow vtoi's settling past
       ``reference_settle``.
     - serious
     - The fixed pair has its own diodes at 1 µm with their own filters and bypass, and the
       start-up run checks its gates too.
     - ``reference_settle`` now takes vpf and vnf beside vpg and vng: 1357, 1552 and 1202 ns at
       tt, ss and ff, the worst of both temperature ends.
   * - 31
     - Assists at about 0.3 of the mains bring back the even-odd spacing error.
     - serious
     - Assists at or above about 0.47 of low-threshold mains.
     - The assists are 0.5 of the low-threshold mains. The ring bench on the extracted ring
       (a copy of the models configuration with the ring's ``layout`` key, 20 fixed-seed samples):
       worst 7.23 ps at tt (sigma 0.99 ps) and 10.35 ps at ss, where 1 of 20 samples exceeds 10 ps
       (printed, outside the row).
   * - 32
     - A merged extraction with ``m=N`` alone gives each device one finger's threshold spread.
     - serious
     - Every merged device carries ``m=N`` and ``mult=N``, and the spreads are compared first.
     - Not covered here. The merged extraction belongs to the work that puts the drawn ring in the
       loop.
   * - 33
     - A bench time-out at three times its measured time failed at ff on 8 cores.
     - serious
     - Each time-out is the CPU cap, times the decks that can share a core on 2 cores, times 2.
     - The ring configuration's bench has a 10-minute time-out, and ``tuning`` 40 minutes for its
       cap of 20 CPU minutes. ``blocks`` and ``loop`` keep 30 and 45 minutes, above their caps of
       11 and 20 CPU minutes twice over.
       The whole CI run of commit ca82a5c took 2051 s of wall time on 8 cores and 220 CPU
       minutes, and that of commit c6d3fda 1641 s and 191 CPU minutes, inside 35 minutes but over
       the plan's 180 CPU minutes.
   * - 34
     - The tuning pair must carry −66 % to +117 % of I_T0 across the window.
     - moderate
     - vtoi's fold source and tails sized for 0.2 to 2.2 times I_T0 at each corner's vmid.
     - Hand dc sweeps of vtoi and the bias block on the schematic: the tuning current runs from
       0.35 to 1.95 times I_T0 at tt, 0.40 to 2.11 at ss and 0.30 to 1.80 at ff over 0.50 to
       1.20 V. ``blocks`` prints Kvco/f
       across the window in bands 0, 16 and 31: 0.37 to 0.70 /V at tt, 0.28 to 0.83 at ss and
       0.45 to 0.60 at ff. The plan's 0.50 /V is not met at the window's top in band 0, where
       the ring is limited by its inverters.
   * - 35
     - A 50 mV supply step while locked swung the phase error to −657 ps.
     - serious
     - vmid from the filtered reference, and the starving current held against the supply.
     - ``blocks`` prints ``supply_step_pct``, the ring's step in band 16 at fixed vctrl for a
       50 mV step in 1 ns. ``signoff sim`` runs on the cells and decks of commit ca82a5c gave
       −1.44 % at tt, −1.63 % at ss and −1.20 % at ff, against the plan's 0.2 %.
       ``make supply`` steps the supply while locked at N = 16 at tt on the whole transistor IP:
       the phase error went from −15 ps to +1036 ps within 0.1 µs and was 47 ps 2 µs after the
       step, and ``wide`` was high for 15 consecutive cycles, which the logic reads as lost lock.
       Unmet: vmid still follows the supply and the starving devices still run in triode
       (``doc/failures.rst``, "Ring's frequency step for a 50 mV supply step").
   * - 36
     - The held ring is not one snapshot: stage 3 back-feeds its rails and leaves n4 near
       mid-supply.
     - moderate
     - The hold keeps every node within 10 % of its rail.
     - ``blocks`` prints the held node farthest from its rail: 58.4 % at tt, 56.9 % at ss and
       61.7 % at ff (n4 at 0.75 V at tt, 125 °C). Unmet.
   * - 37
     - A 5 ns en_ring pulse left the headers on and the footers off.
     - moderate
     - Both pairs released and held together.
     - The fixed pair's steering switches take en and enb together. The start-up run now has a
       5 ns pulse of en_ring before the release and starts within 32.5 ns at tt, 38.5 ns at ss
       and 29.3 ns at ff. The tuning pair is still held through its gates.
   * - 38
     - Equal wiring is not equal spacing: the drawn ring's systematic spacing error was 2.84 ps.
     - blocking
     - Every sizing judged on the extracted ring, the systematic error held to about 1 ps.
     - The redrawn ring with mismatch off: 1.94 ps at the outputs and 1.91 ps at the ring nodes at
       tt (the same copy of the models configuration), eight nodes at 34.00 to 34.52 fF. Not yet
       at 1 ps.

Review of the revision after the two-path ring
----------------------------------------------

The two-path ring, drawn and meeting its own row, was read against the specification and the plan
with the drawn ring put into every bench that holds it. The runs named below are ``signoff sim``
runs of one bench at one corner on the tree of the commit that puts the drawn ring into the models
configuration (the ring from Magic's merged extraction, every other block from its schematic),
unless a line says otherwise. Findings 40, 41 and 44 belong to the monitor and the relock in
place, which are the next work, and have no covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Benches named devices inside the ring (``xm150`` in the start-up deck, ``xm`` prefixes in the
       noise budget), so on the extraction ``blocks`` stopped at every corner and every ring
       device fell into one noise class.
     - blocking
     - Currents are read at ports or through deck switches and ammeters, and the noise budget
       classes each kit transistor by model and terminal nets and fails on an empty class.
     - ``blocks`` at tt, ss and ff on the extraction prints ``ring_held_ua`` and
       ``held_dummy_ua`` at both temperature ends and the five ring classes of the noise budget.
       ``tests/test_noise_budget.py`` classes a line in Magic's form and fails on an empty class.
       The README lists each figure on the extraction against the schematic at tt.
   * - 40
     - The monitor's one-inverter tap differs from the sampled output by 26.6 ps in duty.
     - serious
     - The auxiliary output after the same stages as the main output.
     - Not covered yet (the monitor).
   * - 41
     - The monitor's reference and averager cannot resolve 1.6 ps steps.
     - serious
     - A narrow reference window, more bits and a settled averager.
     - Not covered yet (the monitor).
   * - 42
     - Band 31 at vmid ran at 606.5 MHz at ff on the extraction against the plan's 580 MHz.
     - serious
     - The bank rescaled on the extraction.
     - ``band31_slow`` of ``signoff/ring.toml`` on signoff's own extraction: 562.3 MHz at ff (at
       most 580), with ``ring_fmax`` at 819.0, 1030.8 and 1301.3 MHz at ss, tt and ff. DRC, LVS,
       the eight nodes at 34.29 to 34.82 fF and the ``ring_contact`` fault hold (``signoff run
       signoff/ring.toml``).
   * - 43
     - signoff's extraction costs 2.2 to 4 times the schematic, about 440 CPU minutes for CI.
     - serious
     - Magic's merged extraction with ``m=N`` and ``mult=N`` for the nominal benches, the
       spacing row on signoff's own extraction until the spreads agree.
     - The ring's deck on both extractions: band 0 and band 31 at vmid within 0.11 % at tt, ss
       and ff, in 0.36 to 0.42 of the CPU. The 20-sample spacing bench on both: sigma
       1.46 against 1.34 ps at tt and 2.13 against 1.99 ps at ss (merged against signoff's own),
       worst 8.03 against 6.41 ps and 11.68 against 9.19 ps. ``phase_spacing`` is judged on signoff's own extraction (cell ``ring_fingers``).
   * - 44
     - A supply step while locked sends the sequencer to a full recalibration.
     - serious
     - Wait for lock to return in place before PRESET.
     - Not covered yet (the relock in place).
   * - 45
     - The ten locked cycles began 40 ps from lock and drifted to 115 ps, so every correction had an
       obvious sign.
     - moderate
     - Start within about 10 ps of the lock point and print every cycle's error.
     - ``loop`` at every corner: the first cycle's error is +9.8, +9.3 and +7.9 ps at tt, ss and
       ff, for a planned +10 ps, with the reference at 16 times the ring's settled rate (whole CI
       run of commit f8b057f). The sign check asks that the detector's net pulse follow the error
       at a slope of at least 0.5 (1.05, 1.04 and 1.19), with every cycle beyond 20 ps of the
       right sign.

The runs below cover earlier findings that needed the drawn ring in the loop.

- Finding 21 (the ring released from its hold): ``blocks`` on the extraction starts the ring in
  32.3 to 41.4 ns from en_ring's release after a 5 ns pulse, and every loop deck releases it from the
  hold.
- Finding 23 (the whole transistor settling on the final cells): ``make loop`` on the cells of
  commit 5a7504a with the drawn ring's merged extraction asserted lock 2.52 µs after the 2 ns step
  at tt and 2.72 µs after it at ss, and held it to the end of its 5 µs (136.7 and 111.4 CPU
  minutes). Its phase error settled at −50.4 ps at tt and −54.5 ps at ss, against −20.0 and
  −25.8 ps in the split run that the bench judges (−19.8 and −25.8 ps in CI), a difference of about 30 ps whose cause is
  open (README, the whole transistor settling). ``make supply`` on the same cells ran the whole
  transistor IP with the drawn ring for 3.4 µs from a locked start, and the loop recovered in
  place from a 50 mV supply step (52.4 ps 2 µs after it, in the run on the tree that puts the
  loop bench in fewer runs), though ``wide`` stayed high for 13
  cycles, which the logic reads as lost lock (finding 44).
- Finding 24 (equal hops): the extraction's eight nodes carry 34.29 to 34.82 fF, and the ring's
  spacing with mismatch off is 2.03 ps at tt at the outputs, against the plan's about 1 ps
  (pending as ``spacing_drawn``).
- Finding 25 (the wiring budget): ``ring_fmax`` is met on the drawn ring at every corner (819.0 MHz
  at ss).
- Finding 27 (CPU): the whole CI run of commit 711b2d9 took 2270 s and 239.5 CPU minutes, with
  ``blocks`` at 11.9 to 15.5 and ``loop`` at 18.7 to 26.2 CPU minutes a corner. The pump mirror
  fault now reruns the ``gain`` bench (0.9 to 1.6 CPU minutes a corner) rather than ``blocks``,
  the locked cycles take two runs and the band search two. The whole CI run of commit f8b057f then
  took 1366 s and 143.9 CPU minutes, with ``tuning`` at 6.7 to 9.7, ``blocks`` at 8.7 to 11.1 and
  ``loop`` at 9.2 to 13.9 CPU minutes a corner, ``blocks`` at ff over its cap of 10; that of
  commit d2cebc9 took 1273 s and 140.0 CPU minutes, with ``blocks`` at 7.2 to 9.5. Up to about
  thirty ngspice runs of the benches shared the eight cores, which raised each run's CPU, so every
  run now takes one of as many slots as the machine has cores, first come first served
  (README, section CPU and time).
- Finding 28 (vtoi's white noise): ``blocks`` on the extraction gives the jitter estimate at 11.26,
  12.72 and 8.48 ps at tt, ss and ff, of which vtoi 10.39, 11.60 and 7.74 ps. The row stays pending
  at ss.
