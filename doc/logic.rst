Control logic and model
=======================

The control logic is the synthesisable SystemVerilog in ``rtl/``, one module a file, with
``laoquad_ctrl`` as its top. It sequences the analog IP from power-up to lock, searches the band,
watches lock and the reference, runs the duty and spacing monitor, and holds the registers.

Three clocks are used. The sequencer, band search, lock detector and monitor run on ``clk_ref``
(50 MHz). The fb counter and one missing-reference watch run on ``fb``. The register block, the
lock output and a second missing-reference watch run on ``pclk`` (up to 100 MHz), which must keep
running while the part is in use. One asynchronous active-low reset, ``rst_n``, is asserted at
once in every domain and released through a two-flop reset synchroniser clocked by that domain.
The fb domain's reset synchroniser takes ``en_ring`` alone as its asynchronous reset. ``en_ring`` is
a flop of the reference domain, cleared at once by ``rst_n`` through that domain's reset, so the fb
domain is held in reset while the ring is off and no gate stands ahead of its synchroniser.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Module
     - Clock
     - Function
   * - ``laoquad_ctrl``
     - all
     - top: domain crossings, reference count, lock output
   * - ``sequencer``
     - clk_ref
     - state machine, band search, ratio latch, retries
   * - ``lock_detect``
     - clk_ref
     - lock from ``wide``: 64 consecutive low cycles assert, 8 consecutive high cycles deassert
   * - ``monitor_seq``
     - clk_ref
     - 8-step successive approximation on the monitor's ladder code
   * - ``apb_regs``
     - pclk
     - APB3 registers, sticky flags, status synchronisers, lock output
   * - ``fb_counter``
     - fb
     - 8-bit free-running count of fb, registered in Gray code
   * - ``ref_watch``
     - fb, pclk
     - missing-reference watch, one instance in each domain
   * - ``sync2``, ``stable_capture``, ``toggle_sync``, ``reset_sync``
     - any
     - two-flop synchroniser, multi-bit field crossing, event crossing, reset release

``lock_detect`` depends on no other module and carries its own ``timescale``, so it can be
compiled alone (``make rtl`` writes ``build/rtl/lock_detect.vvp``) and run through ngspice's
``d_cosim`` with ``simulation="ivlng"``. Its ports are ``clk``, ``rst_n``, ``wide`` (inputs, in that
order) and ``locked``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk_ref``
     - in
     - 1
     - reference clock, 50 MHz, 50 % duty
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``pclk``
     - in
     - 1
     - bus clock, 6.25 to 100 MHz
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1
     - APB3 control
   * - ``paddr``
     - in
     - 3
     - register address
   * - ``pwdata``, ``prdata``
     - in, out
     - 8
     - write and read data
   * - ``pready``
     - out
     - 1
     - always high, so the bus never waits on the reference
   * - ``pslverr``
     - out
     - 1
     - high for an access to addresses 0x5 to 0x7
   * - ``fb``
     - in
     - 1
     - divider output
   * - ``wide``
     - in
     - 1
     - PFD lock-window flag, sampled through two flops on ``clk_ref``
   * - ``mon_cmp``
     - in
     - 1
     - monitor comparator, sampled through two flops on ``clk_ref``
   * - ``en_bias``
     - out
     - 1
     - references, vtoi and pump on
   * - ``en_ring``
     - out
     - 1
     - ring released from its start switches
   * - ``rstn``
     - out
     - 1
     - divider and PFD reset, active low
   * - ``preset``
     - out
     - 1
     - vctrl held at vmid, pump off
   * - ``band``
     - out
     - 5
     - capacitor bank code, 0 is the fastest band
   * - ``ratio``
     - out
     - 3
     - divider code, N = 12 + ratio
   * - ``mon_en``, ``mode``, ``sa``, ``sb``, ``mon_code``, ``mon_clk``
     - out
     - 1, 1, 3, 3, 8, 1
     - monitor enable, duty (0) or spacing (1) mode, phase selects, ladder code, comparator clock
   * - ``locked``
     - out
     - 1
     - lock, a flop on ``pclk``, cleared by a missing reference without the reference domain

Every output to the analog IP is a flop output and is known from the moment ``rst_n`` is asserted.

Registers
---------

The registers are 8 bits wide. Reserved bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 8 60

   * - Register
     - Addr
     - Bits
     - Access
     - Field
   * - CTRL
     - 0x0
     - 0
     - RW
     - enable
   * -
     -
     - 1
     - RW
     - auto relock
   * -
     -
     - 4:2
     - RW
     - ratio code (N − 12). A code above 4 is refused: the field keeps its value and bad ratio is set.
   * - BAND
     - 0x1
     - 4:0
     - RW
     - reads the search result, or the override while force is set, and writes the override
   * -
     -
     - 7
     - RW
     - force: the override is used and the search is skipped
   * - STATUS
     - 0x2
     - 0
     - RO
     - locked, the value of the ``locked`` output
   * -
     -
     - 1
     - W1C
     - loss of lock, sticky
   * -
     -
     - 2
     - W1C
     - reference lost, sticky, set by either missing-reference watch
   * -
     -
     - 3
     - RO
     - search done
   * -
     -
     - 4
     - RO
     - calibration failed
   * -
     -
     - 5
     - W1C
     - bad ratio, sticky
   * -
     -
     - 6
     - RO
     - monitor busy
   * -
     -
     - 7
     - RO
     - reference present, live from the ``pclk`` watch
   * - MONCTRL
     - 0x3
     - 0
     - W
     - start (reads 0)
   * -
     -
     - 1
     - RW
     - mode: 0 duty, 1 spacing
   * -
     -
     - 4:2, 7:5
     - RW
     - phase selects ``sa`` and ``sb``
   * - MONRESULT
     - 0x4
     - 7:0
     - RO
     - last monitor result

A flag that is set in the same cycle as its write-one clear stays set. Control fields reach the
reference domain through two flops and are taken when two samples agree, about five reference
cycles after the write. Status returns through two flops on ``pclk``.

States
------

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - State
     - Outputs
     - Exit
   * - OFF
     - all low, band and ratio held
     - enable set: BIAS
   * - BIAS
     - ``en_bias``
     - after 64 cycles: PRESET
   * - PRESET
     - ``en_bias``, ``en_ring``, ``rstn``, ``preset``; ratio taken from CTRL, force and override
       from BAND
     - after 32 cycles with a nonzero fb count: SEARCH, or ACQUIRE when the band is forced. A zero
       count restarts the ring once (``en_ring`` and ``rstn`` low for 4 cycles, then 32 cycles
       again). A second zero count: FAIL.
   * - SEARCH
     - as PRESET, band under trial
     - after 5 or 6 counts: ACQUIRE, or FAIL when the winning count lies outside 26 to 38
   * - ACQUIRE
     - ``en_bias``, ``en_ring``, ``rstn``
     - lock detected: LOCK. After 512 cycles the first time-out returns to PRESET and the second
       goes to FAIL.
   * - LOCK
     - as ACQUIRE, ``locked`` from the lock detector
     - lock lost with auto relock set: PRESET. Otherwise the state is kept and lock returns after
       64 clean cycles.
   * - FAIL
     - all low, calibration failed set
     - enable cleared: OFF

Clearing enable returns every state to OFF. A new ratio code written in PRESET, SEARCH, ACQUIRE or
LOCK restarts PRESET, clears the retry count and does not set loss of lock. A BAND write that
changes force, or the override while force is set, is treated in the same way, so the band and
the ratio reach the analog IP only in PRESET. A write in BIAS is kept and latched when PRESET
begins. A write that leaves the ratio and band fields unchanged does not restart PRESET. The retry
and restart counts are cleared in OFF, and the retry count also on reaching LOCK.

A missing reference seen in PRESET, SEARCH or ACQUIRE restarts PRESET, whose timer stays at zero
until the fb watch has seen the reference again, so no count that spans a gap of 4 fb cycles or
more is used. The retry count is kept. A missing reference in LOCK is a loss of lock.

Band search
-----------

Each trial sets the band, waits 2 cycles and counts fb over the next 32 reference cycles. The count
adds up the change of the synchronised Gray count in every cycle and saturates at 255, so the
synchroniser's delay cancels and a fast fb cannot wrap into the accepted range. A count of 31 to
33 runs on to 64 cycles, because one 32-cycle count (3.1 %) is coarser than the smallest band
step (about 2 % at ff). Counts are kept on the 64-cycle scale (a 32-cycle count doubled).

The bits are tried from the MSB. A count above the target (32, or 64 over 64 cycles) means that
the band is too fast, so the bit stays set. At the end, c is the last band kept and c + 1 the last
band dropped, and both counts are already known, so they are compared without counting again.
The count nearer the target wins (c on a tie, and c alone when c is 31). When no bit was kept,
band 0 is counted once more as c. The winner must lie inside 26 to 38 (52 to 76 on the 64-cycle
scale), otherwise the part goes to FAIL.

With every count read up to one fb period low or high, the search must end within one band of
the band nearest the target, and the logic bench checks this on every corner's band table. A
search takes 5 or 6 counts of 35 or 67 cycles and one cycle to decide.

Lock and loss of lock
---------------------

The lock detector counts cycles of the synchronised ``wide``. In LOCK, 8 consecutive high cycles
drop lock and set loss of lock. A restarted count from PRESET is not a loss of lock. The
detector's asynchronous reset is the sequencer's ``detect_run`` flop alone.

The reference domain keeps a 4-bit Gray count that advances on the falling edge of ``clk_ref``.
Two watches sample it through two flops. The fb watch sets ``missing`` when the sample has not
changed for 4 fb cycles. It is armed by the first change after its reset, because the fb domain
is held in reset while the ring is off. The ``pclk`` watch is armed from reset and times out after
16 ``pclk`` cycles, so it also sees a reference that is absent at enable or after a reset, when
fb is held. Its 4-bit count wraps every 16 reference cycles, so ``pclk`` must run above fref / 8
for the count never to alias. Each watch clears its flag only after 4 changes, so the reference domain, whose
synchronisers restart with the reference, always sees ``missing`` before its first count.

``locked`` is one flop on ``pclk`` that takes the synchronised sequencer lock when neither watch
reports a missing reference, so it follows them within three ``pclk`` cycles and still clears when
either the reference or fb stops. Either watch sets reference lost, and the fb watch sets loss of lock
when the sequencer held lock. With no reference at all, the sequencer stays in OFF and STATUS
reads reference present low and reference lost high. In the model at tt, lock cleared 175 ns
after the last reference edge.

Monitor
-------

A start is accepted in LOCK only. The sequence sets ``mon_en``, ``mode``, ``sa`` and ``sb``, then
tries each bit of ``mon_code`` from the MSB, 64 cycles a step. ``mon_clk`` pulses in cycle 60 of
each step, and ``mon_cmp`` is read in cycle 63. A high comparator keeps the bit. The result is
written to MONRESULT and busy clears. Loss of lock aborts the sequence and keeps the old result.
A start written while busy is ignored.

Place and route
---------------

``flow/run.sh`` takes ``rtl/`` through the stock OpenROAD flow under ``$FLOW_HOME`` on sky130hd with
``flow/config.mk`` and ``flow/constraint.sdc``, its work folders under ``build/flow/``. Yosys reads
the SystemVerilog through ``read_slang``, as the project's own synthesis does. The flow repairs
and times the slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``) Liberty corners in one run, with
a 5 % derate on both sides, 0.1 ns of clock uncertainty and a hold margin of 0.1 ns. Its own repair
after the clock tree is skipped, and ``flow/post_cts.tcl`` sources the constraints again with the
tree built and repairs from there. ``flow/corners.tcl`` then reads the flow's extraction of the
routed block and writes the worst setup and hold slack of each corner to ``6_corners.rpt``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Clock
     - Period
     - Source
   * - ``clk_ref``
     - 20 ns
     - the 50 MHz reference
   * - ``pclk``
     - 10 ns
     - the register bus at 100 MHz
   * - ``fb``
     - 6.5 ns
     - band 0 at the top of the window at ff (about 1.78 GHz) divided by 12

Every path between two clocks ends on a synchroniser, a Gray count or a stable capture, so each is
bounded by ``set_max_delay -ignore_clock_latency`` of one period of the faster clock, with its hold
check removed. The bound keeps the skew of the multi-bit crossings (the fb count, the reference
count, the control fields and the results). The single-bit crossings get the same bound, which
they meet with several nanoseconds to spare. Clock groups are not declared, because OpenSTA drops
``set_max_delay`` on paths between asynchronous groups. ``rst_n``, ``wide`` and ``mon_cmp`` are
asynchronous and take the same bound of 6.5 ns. The bus inputs and outputs have 3 ns of ``pclk``
outside each, and the outputs to the analog IP 4 ns of ``clk_ref``.

Model
-----

``model/`` holds an event-driven real-number model of the analog blocks around the real
``rtl/``. Its time unit is 1 ns with 1 fs resolution.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Behaviour
   * - ``bias_model``
     - ready ``bias_startup_s`` after ``en_bias`` rises, not ready at once when it falls
   * - ``ring_model``
     - starts ``ring_startup_s`` after enable with the bias ready. Each half period is
       1 / (2 f) with f = f_band (1 + k1 (vctrl − vmid) + k2 (vctrl − vmid)²) (1 + drift (T − T0)),
       taken at the edge that starts it.
   * - ``divider_model``
     - N = 12 + ratio ring cycles per fb period, fb high for the first N / 2
   * - ``pfd_model``
     - tri-state PFD whose up and dn clear ``reset_pulse_s`` after both are set. ``wide`` is
       updated at the end of each pair (fb late by more than ``wide_late_s`` or early by more than
       ``wide_early_s``) and set at once by an edge that finds its own side still set.
   * - ``pump_filter_model``
     - up and down currents into R in series with C1, parallel with C2, solved exactly over every
       interval of constant current. The pump stops outside ``pump_vmin_v`` to ``pump_vmax_v``. In
       preset both capacitors settle to vmid with a time constant of ``preset_settle_s`` / ln 100.
   * - ``monitor_model``
     - comparator high while ``monitor_share`` × 256 is at or above the ladder code

The model asserts that band and ratio are known while the ring runs, that the ratio code is at
most 4, that vctrl stays between 0 V and vdd, and that fb is within 0.1 % of the reference over
every 64-cycle window in which lock was held (windows are judged 16 cycles late, the detector's own
latency). A failed assertion prints a line starting with ``ASSERTION FAILED``.

Running the model
-----------------

``model/run.py`` provides ``run_model(folder, parameters, case, compiled=None)``. It compiles
the model with Icarus into ``folder`` (or uses the ``.vvp`` given as ``compiled``), writes the
parameters to ``folder/parameters.json``, passes each as a plusarg, runs the case and returns the
printed ``name = number`` figures as a dict. It raises ``ModelError`` when the compiler or
simulator fails, a parameter is missing or not a finite number, or a figure is missing, and
``ModelAssertion`` (a ``ModelError``) when an assertion fails. Every parameter is in SI units.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Meaning
   * - ``fref_hz``, ``pclk_hz``, ``reset_s``
     - reference and bus clocks, reset length
   * - ``band0_hz`` to ``band31_hz``
     - band centre frequencies at vmid and ``band_temp_c``
   * - ``kvco1_per_v``, ``kvco2_per_v2``
     - k1 and k2 of the tuning curve
   * - ``vdd_v``, ``vmid_v``
     - supply and vctrl midpoint
   * - ``temp_c``, ``band_temp_c``, ``drift_per_c``
     - die temperature at the start, temperature of the band table, relative frequency change per °C
   * - ``ring_startup_s``, ``bias_startup_s``, ``preset_settle_s``
     - start-up delays and preset settling to 1 % from 0 V
   * - ``icp_up_a``, ``icp_dn_a``, ``pump_vmin_v``, ``pump_vmax_v``
     - pump currents and compliance
   * - ``r_ohm``, ``c1_f``, ``c2_f``
     - loop filter
   * - ``reset_pulse_s``, ``wide_late_s``, ``wide_early_s``
     - PFD reset pulse and ``wide`` thresholds
   * - ``monitor_share``
     - duty or spacing seen by the monitor model, as a share of full scale
   * - ``limit_s``, ``hold_s``
     - case time limit, time held after lock

Each case reads its own settings from the same dictionary. ``cold_start`` needs ``ratio_code`` and
``auto_relock`` and prints ``locked``, ``lock_time_us`` (from the enable write; the whole
``limit_s`` when lock never came), ``band`` and the status fields. ``phase_step`` needs
``band``, ``ratio_code``, ``vctrl_start_v``, ``phase_error_s`` (positive when fb is late) and
``stop_s``. The ring and divider run open at that band and vctrl, and the reference starts with its
first edge ``phase_error_s`` ahead of the second full fb period. Only ``lock_detect`` acts. The
case writes ``folder/phase_error.txt`` with one row per reference edge (edge time in s, and the
nearer fb edge less the reference edge in s, read back by ``phase_errors``) and prints
``detector_locked``, ``detector_time_us`` (from the first reference edge) and
``final_phase_error_ps``. ``temperature_ramp`` locks from a cold start at ``temp_c``, then steps
the temperature to ``temp_end_c`` in ``ramp_steps`` equal steps over ``ramp_s`` and prints the
lowest and highest vctrl seen (``vctrl_lowest_v``, ``vctrl_highest_v``).

``absent_reference`` writes enable with the reference off, reads STATUS after ``absent_s`` and
prints ``absent_state``, ``absent_reference_present`` and ``absent_reference_lost``, then starts
the reference and waits for lock. ``reset_after_stop`` locks, stops the reference, pulses
``rst_n``, enables again and prints the same figures before it restarts the reference.
``band_write`` locks and then writes ``forced_band`` with force set, waits for FAIL or
``limit_s`` and prints ``band_changes_outside_preset`` (changes of ``band`` with the ring on in a
state other than PRESET and SEARCH). ``reference_gap`` stops the reference ``gap_delay_cycles``
after SEARCH begins, restarts it ``gap_s`` later and waits for lock.

Verification
------------

``benches/logic.py`` is a command bench with no corners. It runs the reset test
(``tests/logic/reset_tb.sv``, Icarus), which counts output bits left unknown while ``rst_n`` is
asserted and after its release with fb never clocked. It then runs the band search sweep, the
netlist check and every case of the model listed below. It prints ``unknown_outputs``,
``failures`` (the misses over all cases), ``cases`` and ``cpu_minutes``, lists each miss on
stderr, and exits non-zero when a tool, a compile or a run fails or a figure is missing. The
corners' parameters are derived in ``corner_parameters`` from ``tests/cases/model_corners.json``,
which holds figures of blocks runs at each corner (its source line names the runs).

The band search sweep (``tests/logic/search_tb.sv``) runs the sequencer alone. For every corner in
the corner file and every N from 12 to 16, it takes each band's true 32-cycle count at vmid from
that corner's table and feeds the sequencer an fb count that reads every window either one low
(the next integer below the true count) or one high (the next integer above). Every one of the 128
patterns of low and high over the search's windows is run. A table misses when any pattern ends
more than one band from the band nearest the target, or in FAIL while that band counts inside 27
to 37. The tables are read from the corner file at each run, so the sweep follows the file when it
is regenerated.

The netlist check synthesises the logic with Yosys and requires that the ``locked`` output and
the asynchronous reset of every lock detector flop are each driven by a flop output.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Case
     - Corner
     - Checked
   * - ``search_{corner}_n{12..16}``
     - each
     - band search sweep: within one band of the nearest for every pattern of low and high counts
   * - ``single_flop_lock_and_resets``
     - none
     - netlist check that ``locked``, the lock detector's reset and the fb reset synchroniser's reset
       are each driven by a flop
   * - ``cold_{tt,ff}_n{12,14,16}``, ``cold_ss_n{12..16}``
     - each
     - lock, band within one count of the nearest, lock time ≤ 15 µs (≤ 13.5 µs at ss), fb
       within 0.1 %
   * - ``fail_out_of_reach_n16``
     - tt
     - every band at 0.55 of its frequency: FAIL from the search itself
   * - ``ratio_in_{bias_early,bias,preset,search,acquire,lock}``
     - tt
     - a new ratio in each state: lock at the new N with its own band, no loss of lock
   * - ``ratio_in_lock_ff_n16_to_n12``
     - ff
     - N changed from 16 to 12 in lock: as above, and the band within one band of the nearest
   * - ``ratio_in_{off,fail}``
     - tt
     - a new ratio while disabled or in FAIL: no start, then lock at the new N after a new enable
   * - ``acquire_timeout_{retry,twice}``
     - tt
     - ``wide`` held high through the first (or both) acquisitions: lock after a second search,
       or FAIL
   * - ``loss_of_lock_{auto,manual}``
     - tt
     - vctrl kicked by 0.2 V in lock: loss of lock, relock through PRESET or in place, clear by W1C
   * - ``reference_stopped_2us``
     - tt
     - lock cleared within 200 ns, status read while stopped, relock after
   * - ``bad_ratio_code_6``
     - tt
     - code refused and flagged, lock kept
   * - ``band_forced``
     - tt
     - search skipped, lock on the forced band
   * - ``zero_fb_count_{restart,twice}``
     - ss
     - ring latched through one or two presets: one restart then lock, or FAIL
   * - ``monitor_sequence``
     - ff
     - result 94 for a share of 0.37, phase selects passed
   * - ``temperature_ff_n12_{up,down}``
     - ff
     - lock at one temperature end, 200 µs ramp to the other: lock held, vctrl inside 0.55 to 1.15 V
   * - ``phase_step_2ns``
     - tt
     - lock detector asserted within 4 µs, final phase error ≤ 300 ps
   * - ``reference_absent_at_enable``
     - tt
     - enable with no reference: OFF with reference present low and reference lost set, then
       lock once the reference starts
   * - ``reference_stopped_then_reset``
     - tt
     - reference stopped in lock, reset, enabled again: the same STATUS, then lock
   * - ``band_31_forced_in_lock``
     - tt
     - band 31 forced in lock at N = 14, auto relock off: no band change outside PRESET, no loss
       of lock, two acquisitions from PRESET, then FAIL
   * - ``reference_gap_{1,6}us_in_search``
     - tt
     - reference stopped for 1 or 6 µs in the first trial: back to PRESET, a second search, lock
       within one band of the nearest

The deliberate test bug ``tests/faults/band_search_sign.patch`` keeps a trial bit for a count
below 32. The bench must report ``failures`` above 0 with it applied.

Results
-------

From ``python3 benches/logic.py`` on commit cd3672d, with the corner file as committed (``blocks``
runs, schematic): ``unknown_outputs = 0``, ``failures = 0``, ``cases = 56``, 0.52 CPU minutes.
With the band-search fault applied to a copy of the same tree, 279 failures, and 52 of the 56 cases
missed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Cold start
     - N = 12
     - N = 13
     - N = 14
     - N = 15
     - N = 16
   * - tt
     - 10.21 µs, band 15
     -
     - 11.07 µs, band 10
     -
     - 8.67 µs, band 7
   * - ss
     - 9.97 µs, band 7
     - 10.71 µs, band 6
     - 11.35 µs, band 4
     - 8.01 µs, band 3
     - 9.79 µs, band 2
   * - ff
     - 10.11 µs, band 28
     -
     - 10.31 µs, band 21
     -
     - 9.25 µs, band 16

The 2 ns phase step at tt (N = 12, band 15, vctrl 0.85 V) asserted the lock detector 1.50 µs after
the step, and the phase error stayed inside 0.3 ns from 0.24 µs after the step and was −2.8 ps at
its end, 4 µs after the step. In the temperature ramps at ff (N = 12), vctrl stayed between 0.899
and 0.970 V heating from −40 to 125 °C (band 28) and between 0.826 and 0.898 V cooling (band 26),
with lock held.

From ``signoff sim signoff/laoquad.toml flow`` on commit cd3672d (``benches/flow.py``, the routed
block with the flow's own extraction): no violations after detailed routing, worst setup slack
0.79 ns at the slow corner and 2.84 ns at the fast one, both on the bus read from ``paddr`` through
the read multiplexer to ``prdata``, and worst hold slack 0.086 ns at the fast corner and 0.41 ns at
the slow one, both on the reference domain's reset release into ``monitor.busy``. The block holds
2106 cell instances (1506 logic cells and 600 taps, fill cells aside), 19511 µm² of cells in a die
of 217.5 µm by 217.5 µm, 42.8 % utilisation, and the run took 8.45 CPU minutes.
