Control logic and model
=======================

The control logic is the synthesisable SystemVerilog in ``rtl/``, one module a file, with
``laoquad_ctrl`` as its top. It sequences the analog IP from power-up to lock, searches the band,
watches lock and the reference, runs the duty and spacing monitor, and holds the registers.

Three clocks are used. The sequencer, band search, lock detector and monitor run on ``clk_ref``
(50 MHz). The fb counter and the missing-reference watch run on ``fb``. The register block runs on
``pclk`` (up to 100 MHz). One asynchronous active-low reset, ``rst_n``, is asserted at once in every
domain and released through a two-flop reset synchroniser clocked by that domain. The fb domain is
also held in reset while ``en_ring`` is low.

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
     - APB3 registers, sticky flags, status synchronisers
   * - ``fb_counter``
     - fb
     - 8-bit free-running count of fb, registered in Gray code
   * - ``ref_watch``
     - fb
     - missing-reference detector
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
     - bus clock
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
     - lock, cleared at once by a missing reference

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
     - reads the band in use (the search result, or the override while force is set), writes the override
   * -
     -
     - 7
     - RW
     - force: the override is used and the search is skipped
   * - STATUS
     - 0x2
     - 0
     - RO
     - locked
   * -
     -
     - 1
     - W1C
     - loss of lock, sticky
   * -
     -
     - 2
     - W1C
     - reference lost, sticky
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
     - ``en_bias``, ``en_ring``, ``rstn``, ``preset``; ratio taken from CTRL
     - after 32 cycles with a nonzero fb count: SEARCH, or ACQUIRE when the band is forced. A zero
       count restarts the ring once (``en_ring`` and ``rstn`` low for 4 cycles, then 32 cycles
       again). A second zero count: FAIL.
   * - SEARCH
     - as PRESET, band under trial
     - after 7 counts: ACQUIRE, or FAIL when the winning count lies outside 26 to 38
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
LOCK restarts PRESET, clears the retry count and does not set loss of lock. A write in BIAS is kept
and latched when PRESET begins. A CTRL write that leaves the ratio code unchanged is not a ratio
write. The retry and restart counts are cleared in OFF, and the retry count also on reaching LOCK.

Band search
-----------

Each trial sets the band, waits 2 cycles and counts fb over the next 32 reference cycles. The count
is the difference of two samples of the Gray count taken 32 cycles apart, so the synchroniser's
delay cancels. The bits are tried from the MSB. A count above 32 means that the band is too fast,
so the bit stays set. The result c and then c + 1 are counted again, and the count nearer 32 wins
(c on a tie, and c alone when c is 31). The search takes 7 counts of 35 cycles, 4.9 µs.

Lock and loss of lock
---------------------

The lock detector counts cycles of the synchronised ``wide``. In LOCK, 8 consecutive high cycles
drop lock and set loss of lock. A restarted count from PRESET is not a loss of lock.

The missing-reference watch is clocked by ``fb``. The reference domain keeps a 4-bit Gray count
that advances on the falling edge of ``clk_ref``, and the watch samples it through two flops. When
the sample has not changed for 4 fb cycles, ``missing`` is set. It clears ``locked`` at once, sets
reference lost and, if the sequencer held lock, loss of lock. When the reference returns, the
sequencer sees ``missing`` and treats it as a loss of lock. The watch is armed by the first
reference edge it sees after its reset. In the model at tt, lock cleared 153 ns after the last
reference edge.

Monitor
-------

A start is accepted in LOCK only. The sequence sets ``mon_en``, ``mode``, ``sa`` and ``sb``, then
tries each bit of ``mon_code`` from the MSB, 64 cycles a step. ``mon_clk`` pulses in cycle 60 of
each step, and ``mon_cmp`` is read in cycle 63. A high comparator keeps the bit. The result is
written to MONRESULT and busy clears. Loss of lock aborts the sequence and keeps the old result.
A start written while busy is ignored.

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

Verification
------------

``benches/logic.py`` is a command bench with no corners. It runs the reset test
(``tests/logic/reset_tb.sv``, Icarus), which counts output bits left unknown while ``rst_n`` is
asserted and after its release with fb never clocked, then every case of the model listed below. It
prints ``unknown_outputs``, ``failures`` (the misses over all cases), ``cases`` and
``cpu_minutes``, lists each miss on stderr, and exits non-zero when a tool, a compile or a run
fails or a figure is missing. The corners' parameters are derived in ``corner_parameters`` from
``tests/cases/model_corners.json``, which holds the first loop's block figures at tt, ss and ff
and the plan's 5-bit bank and filter.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Case
     - Corner
     - Checked
   * - ``cold_{tt,ss,ff}_n{12,14,16}``
     - each
     - lock, band within one count of the nearest, lock time ≤ 15 µs, fb within 0.1 %
   * - ``fail_out_of_reach_n16``
     - tt
     - every band at 0.55 of its frequency: FAIL from the search itself
   * - ``ratio_in_{bias_early,bias,preset,search,acquire,lock}``
     - tt
     - a new ratio in each state: lock at the new N with its own band, no loss of lock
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

The deliberate test bug ``tests/faults/band_search_sign.patch`` keeps a trial bit for a count
below 32. The bench must report ``failures`` above 0 with it applied.

Results
-------

From ``python3 benches/logic.py`` with the parameters above (the first loop's figures, schematic):
``unknown_outputs = 0``, ``failures = 0``, ``cases = 31``, 0.23 CPU minutes. With the band-search
fault applied to a copy of the tree, 192 failures, and 28 of the 31 cases missed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Cold start
     - N = 12
     - N = 14
     - N = 16
   * - tt
     - 9.47 µs, band 13
     - 9.77 µs, band 9
     - 10.73 µs, band 5
   * - ss
     - 9.91 µs, band 6
     - 10.57 µs, band 3
     - 10.93 µs, band 1
   * - ff
     - 8.63 µs, band 29
     - 10.21 µs, band 21
     - 10.57 µs, band 16

The 2 ns phase step at tt (N = 12, band 13, vctrl 0.85 V) asserted the lock detector 3.16 µs after
the first reference edge, and fb was 18.6 ps early at 4 µs. Its phase error stayed inside 0.3 ns
from 2.04 µs after the step, where the first loop's transistor run at tt took 1.84 µs. In the temperature ramps at ff
(N = 12, first-loop drift of 9.5 %), vctrl moved from 0.843 to 1.047 V heating from −40 to 125 °C
(band 29) and from 0.840 to 0.661 V cooling (band 24), with lock held.
