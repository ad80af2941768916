Design failures
===============

Each failure met while designing, with its cause and its fix.

Behavioural oscillator ran slow at coarse time steps
    With the maximum step at 1/200 of the fb period, the quadrature oscillator of
    ``spice/vco_behavioural.sp`` ran 81 ppm slow and drifted 1.6 ps per cycle, because trap
    integration shortens the rotation of two integrators by (ωh)²/12. Runs of the model use a
    maximum step under 1/400 of the fb period, which leaves 0.32 ps per cycle.

``pi`` unknown in ``.param``
    ngspice's ``.param`` expressions do not know ``pi``, so the behavioural subcircuit failed to
    parse. The model writes 2π as a number.

Parameter measures fail under ``ngbehavior=hsa``
    ``.meas ... param='...'`` failed with "insertnumber fails" in the model's check deck. That deck
    does its arithmetic in ``.control`` with ``meas``, ``let`` and ``print``.

Spur amplitude biased by the ripple's harmonics
    Fitting the mean, a drift line and the fref sine together read the pump ripple 0.23 % low,
    because the harmonics leaked into the drift line. The drift is fitted to the mean of each
    reference cycle and the straight segments are integrated exactly.

Lock reported with fb stopped
    An fb that stopped halfway through the lock window still passed the lock check, because the
    frequency from its remaining edges looked right. The check requires exactly one fb edge for
    every reference cycle and reports the slipped cycles.

Weak PMOS headroom in the vtoi replica
    pfet_01v8 at L = 1 µm has a threshold near 1 V, so a scaled header replica sat at vpg ≈ 0.3 V
    and a plain copy of the footer diode went into triode and lost current. A wide, low-overdrive
    NMOS diode now carries the tuning current, and its copy drives the header replica.

Fold node too close to the rail in vtoi
    The folded node first sat at 1.5 V because the PMOS with its gate at vss was narrow, so its
    source PMOS lost current and compressed the top of the tuning range. It was widened to
    W = 20 µm with its bulk at its source, which brought the node to 1.2 V.

False DC solutions from xhigh_po
    The xhigh_po model's voltage-coefficient factor goes negative at high field. Newton and gmin
    stepping then converged to states with internal nodes at ±1200 V at ss and ff. A wider xhigh_po
    and a reordered string did not help, so every xhigh_po was replaced by high_po. The zero-TC mix
    of the plan is therefore not built, and the reference current carries high_po's temperature
    coefficient.

Slow bias start-up from the vmid filter
    The amplifier's reference shared its divider with the vmid filter, so the icp settling followed
    the vmid RC (about 1 µs at tt). A divider of its own for vmid brought the tt start-up to 120 ns.

Bias start-up read from a ringing ammeter
    The start-up deck seemed to show icp creeping for microseconds at ff and settling in 1.24 µs
    at ss. Plain trap integration leaves the kit's internal body-resistor nodes ringing from step
    to step, so the ammeter alternated by several µA while the transistor currents had settled.
    The deck uses ``method=trap xmu=0.45`` (gear gave the same result), and it fails if icp moves in
    its final window or differs from the DC solution.

Slow vmid settling
    vmid took 1.6 µs to settle to 1 % because its divider of 39 kΩ units drove 1.7 pF. The divider
    units were cut to a third of that length and the enable switch widened, so vmid settles in
    0.72 µs at worst for 7 µW more.

Off-state current path in the pump's matching amplifier
    With en low, an NMOS pulled nbias to ground, and the amplifier's lvt load then fed 66 µA through
    its input pair into that pull-down at ss. The pull-down was removed, because the series enable
    switches already turn both sinks off.

Down switch could not pass 1.2 V
    At 1.71 V and −40 °C a regular NMOS switch with its gate at vdd cannot pass 1.2 V, so the
    replica sink lost control and Idn fell to 0.01 µA. The down switches and their replica are lvt
    NMOS.

Pump amplifier's NMOS half died near 1.2 V at ss and −40 °C
    Its regular PMOS loads needed a source-gate voltage of 1.24 V, which pushed the pair into triode
    near 1.2 V and collapsed the output to 0.48 V. The loads are lvt PMOS.

Steering charge error from driver skew
    With up from a buffer and upb from an inverter, about 60 ps apart, the down side saw a gap with
    both switches off and recharged from vctrl, about 1.5 fC a cycle (roughly 75 ps of static phase
    error). The up switches are lvt devices and the complementary drives are matched in timing.

Slew-limited preset
    The preset driver's output gate had to swing 1.2 V through a 1 pF Miller capacitor on a 10 µA
    tail, so settling took 406 ns at ss and −40 °C. The input pair's W/L was halved and the tail
    doubled, which keeps the unity-gain frequency and brings settling to 300 ns.

The ring would not starve
    The first ring used 0.3 µm inverters with 0.4× assists and stayed inverter-limited at 460 to
    850 MHz, drawing far less than the replica current, so f did not follow I. Minimum-length
    inverters scaled up about 3× made the ring current-limited (f ∝ I^0.85).

Plain PMOS headers had no headroom
    pfet_01v8 at L = 1 µm needed a gate drive of about 1.5 V at 300 µA because its threshold is
    about 1 V. An lvt header of the same length fixed it, and widening it to 108 µm also evened
    rise and fall (from 156/139 to 144/141 ps).

Holding only n0 and n4 did not give a differential start
    With the starved rails cut, the two holds fought each other through the stage's back-fed rail
    (n0 and n4 ended at 0.20 and 0.24 V, with up to 420 µA flowing), and the ring once latched in
    its common mode. All eight nodes are now held in one snapshot of the oscillation through weak
    L = 1 µm switches, which leaves one stage in conflict, 9 to 29 µA, and a start at every corner.

A measure started exactly at a crossing skipped it
    ``meas ... td=`` set exactly at a crossing skips that crossing, which doubled the period in the
    spacing loop of the ring deck. Each next edge is searched from half a cycle earlier.

Lock window spread over corners
    The first ``wide`` discriminator clocked a flip-flop with the first edge of the pair, delayed
    through gates and a poly and MIM RC. Its threshold ran from 310 ps (ff) to 544 ps (ss), wider
    than the 0.3 to 0.5 ns window, because the passives spread with the corners like the gates.
    The RC is now driven from the XOR pulse itself, so gate delays cancel, with an NMOS gate
    capacitor and a PMOS detector about one threshold below vdd. The spread fell to 335 to 467 ps.

A discriminator that could miss a cycle
    The first discriminator was clocked only when the delayed edge crossed the receiver threshold,
    so a short phase pair could leave ``wide`` stale at 1. The result is captured at the end of
    every pair (NOR of the two flip-flops) and the detector is cleared after the capture.

Reset resistor broke the slow and fast corners
    A ``res_xhigh_po_0p35`` symbol writes ``m=1`` and the passives file re-includes the resistor
    models, so the PFD deck failed at ss and ff with "Too few parameters for subcircuit type pfd".
    The generic ``res_xhigh_po`` symbol with W = 0.35 µm fixed it.

Simulator stall on coincident breakpoints
    The PFD sweep stopped with "timestep too small" at some skews, because the breakpoints of the
    ref and fb pulse sources nearly coincided. ``.option minbreak=1e-12`` in the deck fixed it.

Slow start of the starving gates
    vtoi's replicas carry 1/9 of a stage's current into 3.7 pF of header gates, so vpg takes about
    30 ns to settle after the ring is released, and the first tuning runs read the frequency 2.5 %
    high. vtoi is enabled with the references (its own reference filter takes about 1 µs), the
    ring's start switches hold the starving gates until the ring is released, and the tuning decks
    average 16 cycles after the 40th.

Phase buffers dominated the spacing error
    With a first stage of 0.5/0.15 and 1.4/0.15 µm the buffers gave 30 to 49 ps of adjacent-phase
    spacing error under mismatch, while the ring nodes alone gave 3 to 10 ps. Four times the
    first-stage area cut the spread fourfold but cost 10 % of ring frequency, about 2 % per fF on a
    ring node. The first stage is now skewed, with its area in the NMOS (2.4/0.3 µm) and a small
    PMOS, and stages 2 and 3 are wider at minimum length. The worst of 12 seeds fell to 10.6 ps.

Wider later buffer stages made the spread worse
    A second buffer stage at L = 0.3 µm loaded the first stage's output and slowed its edge, so the
    spread rose. Stages 2 and 3 are wider at minimum length instead.

Pump charge depended on the time step
    With a 50 ps maximum step the pump gain of the offset deck read 16.4 µA and the offset 51.6 ps,
    against 24 µA and 27.2 ps at 2 to 10 ps, because the sub-nanosecond up and down pulses were
    under-resolved. ``reltol=1e-4 trtol=1`` with a 200 ps maximum step matches the fine-step answer
    within 0.4 ps at a quarter of the cost.

A deck's own seed is ignored after the header's
    ngspice keeps the first ``.option seed`` it reads, so the offset deck's own seed had no effect
    after a header that sets one. The characterisation script writes a copy of the corner's header
    with the sample's seed in front.

Tuning curves read with a netlist swapped mid-run
    A second hand run in the same run folder rewrote its cell netlist while the loop bench was
    running, so the ten-cycle run at N = 16 used buffers 8 % slower than the tuning that chose its
    vctrl, and it did not start in lock. Each hand-run bench now has a run folder of its own.

xhigh_po overflowed in the PFD at the slow corner
    The PFD's reset and lock-window resistors were xhigh_po. With the kit's high resistor corner at
    125 °C, the resistor's voltage-dependent body expression overflowed ("out of range for ^") in
    the first closed-loop run at ss. Both are high_po of the same resistance, and the lock-window
    resistor was trimmed by 6 % because high_po's temperature coefficient moved the slow-corner
    threshold above 0.5 ns.

The loop at ss did not lock within 3 µs
    In the CI run the transistor settling run at ss (band 4 from vmid, 2 ns step) was still 0.6 ns
    from the lock window after 3 µs, with fb 603 ppm slow. The preset leaves a frequency error that
    the pump must integrate through the 0.95 µs R·C1 zero, so the phase error decays slowly.
    The settling run is now the split with the logic's lock detector at every corner.

Behavioural oscillator stopped at ss
    The split comparison run at ss stopped with "timestep too small" in the output source of
    ``vco_behavioural`` at 253 ns, although the same model ran at tt and in its own check deck at
    every corner. The cause (the frequency clamp or the edge filter are the
    suspects) was not found. The oscillator was replaced by a phase integrator (below).

Settled-error fit refused a fast fb
    At ff the loop bench stopped in its own analysis with "edges is not strictly increasing".
    The phase-error list pairs each fb edge with its nearest reference edge, so when fb runs faster
    than ref two fb edges share a reference edge, and the tail fit refuses the repeated times. Not
    fixed yet: the fit must take the fb edge times, or the cycles after the last slip only.

Ring current follows the corner's resistors
    The ring's I0 is k·VDD/R of the bias block's poly, which is −20 % at the high resistor corner
    and +25 % at the low one, on top of the devices' own speed. The slowest band then runs at
    711 MHz at vmid at ff, above the 600 MHz that the band plan needs there, while ss needs band 4
    for 600 MHz. Fixed by the 5-bit bank, whose code 31 runs at 529 MHz at ff.

Reference watch flagged a lost reference as the ring started
    The watch counted idle fb cycles from its reset, before its synchroniser had passed any
    reference edge, so it flagged a lost reference in PRESET at ff (band 0, fb at 2.3 times the
    reference, logic bench ``monitor_sequence``). The watch is now armed by the first reference
    edge it sees.

Reference toggle aliased with a slow fb
    With a reference toggle sampled by fb, a trial band that ran fb at half the reference rate saw
    two toggles in every fb cycle and no change, and the watch flagged a lost reference during the
    search at ss, N = 16 (logic bench ``cold_ss_n16``). The reference domain now keeps a 4-bit Gray
    count, which reads as changed for up to 15 edges in one fb cycle.

Reference watch sampled on the reference edge in lock
    In lock the fb edges sit on the rising reference edges, where the toggle changed. The samples
    fell on either side of the change from cycle to cycle, saw no change for 4 cycles, and cleared
    lock at ff, N = 12 (``monitor_sequence``). The count advances on the falling reference edge, half
    a period away from fb.

Monitor started before its phase selects arrived
    The start crossed through two flops and the mode and phase fields through a stable capture that
    needs three cycles, so the monitor latched the old selects (``monitor_phases`` read 0 instead of
    42). The start is delayed by two reference cycles.

Frequency assertion fired inside the detector's latency
    Checking the 0.1 % lock frequency over the last 64 cycles fired right after a 0.2 V vctrl kick,
    before the lock detector's 8 wide cycles and its synchroniser had dropped lock (1283 ppm at
    tt, ``loss_of_lock_auto``). The window is judged 16 cycles late, and lock must have been held
    through it.

Phase step started one ring cycle off
    The first fb period after the divider's reset is one ring cycle short, so a reference timed from
    it gave a first phase error of 3.63 ns instead of 2 ns at tt. The reference is now timed from
    the second full fb period, and the first error reads 1.995 ns.

A failed cold start reported a short lock time
    A cold start that ended in FAIL printed the time of the failure as its lock time (6.98 µs for
    ``fail_out_of_reach_n16``), under the 15 µs row. A run that never locks now reports its whole
    time limit.

Unknown outputs after a reset held from time 0
    Declaring ``rst_n`` with an initial value of 0 gives Icarus no negative edge, so the
    asynchronous resets never ran and the reset test counted 30 unknown output bits. The testbench
    and the model drive the reset from an initial block.

Icarus misread a concatenation in ``$isunknown``
    ``$isunknown({band, ratio})`` on known nets returned true in Icarus 13 and every cold start
    failed its band assertion. The model compares the XOR reduction with ``1'bx``. A ``case`` on a
    string also stopped vvp with an operand width error, so the case names are compared with
    ``if``.

Model spun at time 0 on a missing parameter
    ``$fatal`` ends an Icarus run only after the current time step, and the bus clock, whose period
    was still 0, looped there until the run was killed after 9 minutes. The clocks wait for a
    nonzero period.

ISF from one kicked transient moved with the kick times
    The first ISF fit took the edge times of one kicked transient and fitted a settling drift
    beside the kicks' delays. Two runs at tt (``isf_ring.sp``, band 8) whose kicks differed only by
    a 1.5 % change in spacing gave a header rail dF/dI of 0.25 and 0.16 MHz/µA, because the rising
    and falling edges drift in their own ways while the ring settles and the drift looks like the
    kicks' summed delays. The transient is now run twice with kicks of opposite sign and only the
    difference of the edge times is used, which cancels the drift and the even orders of the kick.
    The kicks start after 35 ns, since at 20 ns the ring still ran 3 % fast.

Rail ISF misread where its samples left a gap
    At ss the kicks were spaced from a frequency read at the end of the settling time, 478 MHz
    against the 469 MHz that the ring settled to, and the phases drifted off their shares. The
    footer rail's samples left a third of its half cycle empty next to its peak, and the
    interpolation across the gap read its dF/dI as −0.29 MHz/µA against −0.17 MHz/µA at tt. The
    budget now reads the frequency after twice the settling time, reports the widest gap
    (``isf_widest_gap``), and the blocks bench should pass the tuning run's frequency.

Ring current noise from vtoi and the bias mirrors
    The noise estimate (``isf_ring.sp`` and ``noise_ring.sp``, band 8 at vmid, nominal loop) gave
    74 ps of jitter at every N and 104 ps at the 0.65× gain end at tt, 71 and 101 ps at ss, and
    69 and 97 ps at ff, against the 12 ps row. The ring's own devices reach L(1 MHz) = −100 dBc/Hz referred to
    600 MHz, but the whole oscillator only −78 dBc/Hz. The ring's current is a fixed multiple of
    the small currents in vtoi and the bias block, so their relative noise becomes the ring's
    relative frequency noise. At 1 MHz the largest terms are the thermal noise of vtoi's gate filter
    resistors R1 and R2 (high_po, 320 µm long), which reaches the mirror gates below the filters'
    corner, then the vpg mirror (MN7, MN8), the bias block's MN2 and MN4, and vtoi's MN4 and MP4.
    The flicker at 10 kHz comes mostly from the bias block's MN2 and vtoi's MN9 and MN2. vtoi gives
    94 ps and the bias block 45 ps. The gate filters need a corner well below the loop bandwidth,
    and the mirrors after them need more current at a lower gm/I.

    The gate filters were changed first. R1 and R2 are now 2.5 MΩ of xhigh_po, and each gate has a
    MOS capacitor of about 8 pF under its 0.8 pF MIM (MP10 on pgate, the lvt MN14 on ngate), which
    puts both corners near 7 kHz. The thermal noise of R1 and R2 above the corner falls as 1/(RC²),
    and the noise of everything ahead of the filters (the bias block, MP2, MP3 and MN2) is filtered
    with it. The time constant is now about 23 µs, so MN15 and MN16 short R1 and R2 while en is low
    and for about 2 µs after it rises, timed by R5 and C6 from en. Gate filter R carries no DC
    current, so the bypass changes no DC figure. In the first try MP3 still fed 0.5 iref into the
    tail diode, which slewed the 9 pF tail gate too slowly: the bypass opened with ngate 50 mV low,
    and vpg was still 57 mV off its DC value 12 µs after en (``vtoi_startup.sp``, tt). MP3 now feeds
    1.5 iref into a diode six units wide. The start-up deck then gives vpg and vng within 0.5 mV of
    their DC values 1.17, 1.59 and 0.91 µs after en at tt, ss and ff, with the bypass opening at
    2.05, 2.88 and 1.46 µs and a step of at most 0.18 mV when it opens. The blocks bench at tt gave
    45.2 ps at the gain end and 35.0 ps at every N (schematic, estimate), with vtoi at 44.5 ps and
    the bias block at 5.2 ps. That figure lacks the thermal noise of R1 and R2, because the kit's
    xhigh_po body makes no noise in ngspice (see below). What is left of vtoi comes from the devices
    after the filters: the white noise of MN7, MN8, MN4 and MP4 and the flicker of MN9 and MN4.

    The mirrors after the filters then got eight times their current at the same ratios, with a
    lower gm/I where the headroom allows. The fold source MP4 carries 480 µA, the tails MN3 and MN4
    120 and 240 µA, and MN5, MN6, MN13, R3 and R4 are scaled with them, so the DC ratios stay.
    MP2, MP3 and MP4 are 4 µm long, and MN2, MN3 and MN4 are 8 µm long, which leaves MN3
    240 mV of headroom at the bottom of the window at ff (operating points of bias and vtoi at
    vctrl = 0.5, 0.85 and 1.2 V). The vpg diode MN7 and its copy MN8 are 8 µm long and wide enough
    to keep xlow under the fold cascode MP5, which keeps 80 mV of headroom at the top of the window
    at ss. The header replica MP6 carries 320 µA, and the footer
    branch (MP7, MN9) twice that, because MN9 must keep the ring footers' 1 µm length and its
    flicker led the list. From their gate areas the mirrors now put about 30 pF on pgate and 25 pF
    on ngate, so the MOS capacitors MP10 and MN14 were removed. The bias block's vtoi reference
    (its MN4) now gives 40 µA, so that these gates slew within the bypass time. R1, R2 and the
    timer's R5 are high_po again, R1 and R2 at 2.4 MΩ each, which puts the corners at 2 to 3 kHz.
    The vmid divider of the bias block is 1.41 µm wide, which quarters the thermal noise that
    reaches MN6's gate. The tuning path got faster: from vctrl to a ring header's current the phase
    lag at 1 MHz fell from 9.5° to 5.9° at tt (an AC run of bias and vtoi with four ring headers
    and footers as the load). vtoi now draws about 1.7 mA (3.0 mW at tt) against 0.17 mA before.

    ``vtoi_startup.sp`` gives vpg and vng within 0.5 mV of their DC values 1.24, 1.85 and 0.85 µs
    after en at tt, ss and ff, with the bypass opening at 2.46, 3.51 and 1.77 µs and a step of at
    most 0.06 mV when it opens. The blocks bench (schematic, estimate) gave 15.32 ps at the gain end
    and 11.85 ps at every N at tt, 19.54 and 15.31 ps at ss, and 12.07 and 9.24 ps at ff. At tt
    vtoi gives 13.9 ps, the ring's inverters 4.6 ps, the bias block 3.0 ps and the ring's starving
    devices 2.8 ps. The largest terms are still MN7, MN4, MN8 and MP4 (white) and MN9 (flicker).
    At tt the middle band at vmid runs 2.1 % slower than before (545.3 against 556.8 MHz), Kvco/f
    lies between 0.53 and 0.61 per volt (0.48 to 0.59 before), the drift is 0.80 %, the cold start
    takes 10.27 µs and the bias start-up 280 ns. The tuning bench at tt still covers 304 to
    1321 MHz with 88 % overlap, and the bank bench at ss stays monotonic with steps of 1.6 to 7.1 %.

Slow tail gate in vtoi's start-up at ss and −40 °C
    At ss and −40 °C with high passives (``vtoi_startup.sp``, crossing ss_cold) vpg was still 10 mV
    from its final value 1.92 µs after en, when the first band-search count starts. The bypass
    opened at 2.84 µs, and a residue of 1.5 to 3 mV then decayed with the gate filters' time
    constant of about 80 µs. At ss_passives_low vpg and vng settled in 1.84 µs and ended 0.70 mV
    from the DC solution at 12 µs. In a 20 µs copy of the deck at ss_cold (schematic), iref and
    pgate had settled by 1.2 µs, while ngate lagged ntail by 11 mV at 1 µs and still by 2.5 mV at
    3 µs. The bypass switch MN16 was a standard NMOS 1 µm wide, and with its gate at 1.71 V it
    barely conducts at ngate's 0.79 V under the body effect of the cold slow corner. ngate charged
    through it with a time constant near 0.5 µs, and ntail, which supplies that charge, settled
    with it.

    MN15 and MN16 are now native devices (nfet_03v3_nvt, 0.5 µm long, MN16 2 µm wide). An lvt
    switch 4 µm wide settled as fast, but at 125 °C its junction and off-state leakage put 190 µV
    across R2 and moved vpg by 0.23 mV at tt, which the loop would see as drift. The native switches
    put 21 µV across R2 and 14 µV across R1 at tt and 125 °C, less than the standard switches did
    (35 µV each). Their off resistance stays above 600 MΩ against the 2.4 MΩ of R1 and R2 (operating
    points of the deck with en high, schematic). The lvt switch moved ngate by about 0.1 mV as it
    opened, so half-size native dummies with source and drain on ngate (MN21) and pgate (MN22) take
    the switches' charge back. Two minimum inverters after the slow bypass inverter (MP12 and MN19,
    MP13 and MN20) drive the switches and the dummies with fast, opposite edges, because a dummy
    driven from the slow bypass edge itself switched about 50 ns after the switch and left a 0.13 mV
    spike on vpg.

    ``vtoi_startup.sp`` gives the following at every corner and crossing (schematic). The step is the
    largest distance of vpg or vng from their final value after the bypass opens, and the DC error
    is the distance of that final value from the DC solution.

    .. list-table::
       :header-rows: 1

       * - Corner
         - Settled (ns)
         - Bypass opens (ns)
         - Step (mV)
         - DC error (mV)
       * - tt
         - 922
         - 2456
         - 0.009
         - 0.008
       * - tt at −40 °C
         - 829
         - 2274
         - 0.020
         - 0.005
       * - tt at 125 °C
         - 1071
         - 2806
         - 0.023
         - 0.032
       * - ss
         - 1229
         - 3511
         - 0.016
         - 0.035
       * - ss at −40 °C (ss_cold)
         - 999
         - 2838
         - 0.020
         - 0.004
       * - ff
         - 701
         - 1767
         - 0.015
         - 0.005
       * - ff at 125 °C
         - 943
         - 2164
         - 0.028
         - 0.029
       * - ss_passives_low
         - 1164
         - 2083
         - 0.037
         - 0.006
       * - ff_hot_low_supply
         - 1036
         - 2145
         - 0.034
         - 0.025
       * - ff_passives_high
         - 761
         - 2976
         - 0.019
         - 0.007

    The blocks bench runs the deck also at each corner's other temperature ends and prints
    ``vtoi_settle_max_ns``, which row ``reference_settle`` holds under 1920 ns. It gave 1071 ns at tt
    and 1229 ns at ss (schematic). At tt the jitter estimate is 15.38 ps at the gain end and 11.90 ps
    at every N, the middle band at vmid runs at 545.28 MHz, Kvco/f lies between 0.526 and 0.606 per
    volt, the drift is 0.82 % and the cold start takes 10.59 µs. At ss the figures are 19.73 and
    15.45 ps, 404.35 MHz, 0.446 to 0.662 per volt, 1.79 % and 11.43 µs. The same bench with the
    previous vtoi gave 15.33 ps, 545.27 MHz, 0.527 to 0.606 per volt, 0.80 % and 10.61 µs at tt,
    and 404.45 MHz with a drift of 1.80 % at ss, where it then stopped at the failing start-up at
    −40 °C. The bands and the drift moved with the lower leakage of the native switches at 125 °C.

xhigh_po makes no noise in ``.noise``
    The body of the kit's xhigh_po is a resistor whose value depends on its own voltage, and ngspice
    gives such an element no thermal noise, so only its two heads are counted. In a ``.noise`` run of
    one resistor of each kind at tt, 737 kΩ of xhigh_po gave 1.9 nV/√Hz and 737 kΩ of high_po
    110 nV/√Hz, which is 4kTR. Resistors whose noise counts are high_po.

Time step collapse on a band bit's buffer at ss
    The kicked transient at ss (``isf_ring.sp``, band 8, kicks spaced for 469.5 MHz) stopped at
    58.1 ns with "timestep too small" at the branch of the DC source feeding band bit b3's kit
    buffer, 18 ps before a kick, and ``minbreak`` did not help. The static band bits are driven
    through 1 kΩ instead of a buffer, and the same run to 62 ns then passed.

    for 600 MHz. The five-bit bank now reaches 529 MHz at ff in its slowest band at vmid
    (``bank_sweep.sp``).

The five-bit bank slowed the empty band
    With the first loop's inverters and a fifth bit, one MIM a bit and node, the empty band at vmid
    fell from 879 to 801 MHz at ss (``osc_tuning.sp``, code 0), because the off switches, twice as
    wide in all, and their MIMs in series load every node even with the bank empty. The headers and
    footers were made 1.5 times wider together with the 1.6 times wider inverters, which brought the
    empty band to 998 MHz at ss (``bank_sweep.sp``).

The shortened ring deck ran out of cycles
    Cut to 40 ns, the ring deck first measured 16 cycles from 16 ns and its last measures failed at
    tt, because the middle band (code 16) runs near 610 MHz. It now measures 12 cycles from 14 ns.

Weak assists left an even-odd spacing error
    With the mains 1.6 times wider and the assists still 0.28 of them, the ring deck's worst of 20
    samples at tt was 13.8 ps at code 16 and 13.3 ps at code 11, both from sample 11, whose
    spacings alternated by about ±12 ps between even and odd phases. Doubling the mains alone in
    that sample raised the error to 54 ps, and stronger assists lowered it, so the coupling between
    the two halves sets the spacing. The assists are now 0.56 of the mains (sample 11 at 8.4 ps),
    with the headers and footers 1.4 times the first loop's to keep the frequency.

A larger bank unit and 2.5 times the assists lowered the empty band
    Assists 0.7 of the mains and a 1.5 µm unit gave 8.5 ps in the ring deck, but the empty band ran
    at 777 MHz at ss, under the 880 MHz target, while the slowest band reached 458 MHz at ff
    (``osc_tuning.sp``, vmid), far below the 580 MHz that was needed. The assists went back to 0.56
    of the mains and the unit to 1.4 µm, which gives 940 and 529 MHz (``bank_sweep.sp``).

The start hold sags against the wider ring
    With the 0.42/1 µm holds and the wider ring, the conflicting stage pulls the held nodes towards
    each other while en is low: n0 sits at 0.08 V and n4 at 0.84 V at ss, 1.71 V and −40 °C, and
    n0 at 0.65 V and n4 at 1.16 V at ff, 1.71 V and 125 °C (``osc_startup.sp``, operating point,
    code 0). Three times wider holds moved n0 to 0.27 V but n4 down to 0.91 V at ff, because the
    two holds share one path through that stage, so they were kept. The ring started from the
    hold in bands 0 and 31 at both crossings.

The start-up deck is too short for the slowest band when cold
    At ss, 1.71 V and −40 °C the slowest band runs near 280 MHz and its start takes 74 ns, so the
    36th rise of p0 falls after the 150 ns of ``osc_startup.sp`` and the frequency measure failed.
    That crossing was run with the same deck lengthened to 250 ns.

Enable switch leakage through the vtoi mirror filters
    At ff and 125 °C the ring current at vmid fell 12 % from its 27 °C value while icp fell 5 %, and
    band 8 at vctrl = 0.85 V ran 8.5 % slow against 27 °C (``osc_tuning.sp``, ff). The PMOS that pulls
    the mirror gates to vdd when en is low leaked about 35 nA through the 300 kΩ filter resistor, so
    the copies' gates sat 11 mV below the diode and the fold source lost 10 % of its current. Both
    enable switches of vtoi now act on the diode side of their filters, where the leakage only
    shifts the diode, and the ff drift with the high_po reference fell to 2.3 %.

Kvco/f fell at the top of the window at ss
    With I linear in vctrl, Kvco/f of band 8 at ss fell from 0.56/V on the lowest quarter of the
    window to 0.37/V on the highest (``osc_tuning.sp``, ss), because the ring's frequency follows
    I^0.85 at low current and only I^0.71 near 1.2 V. The vmid follower of vtoi now has a tail of
    3 iref, so that it never starves, and a native copy of one of its fingers (MN13, degenerated by
    R4 of the same poly as R3) adds current that grows over the upper half of the window.

Ring slow at cold at ss with high_po alone
    With the leakage above removed, band 8 at vctrl = 0.85 V still drifted from −5.2 % at −40 °C to
    +4.5 % at 125 °C at ss, against +0.4 % and −2.3 % at ff (``osc_tuning.sp``). At fixed current the
    ring runs about 0.06 %/K faster with temperature at ss and tt and slightly slower at ff, so no
    single reference TC centres every corner. The reference resistor is now 63 % generic_po
    (TC 0.89e-3/K) and 37 % high_po, which steepens the reference TC by about 0.02 %/K. The
    worst corners are then ss at −40 °C (−3.88 %) and ff at 125 °C (−3.82 %), close to the 4 % limit.

Minimum-width generic_po widened the reference's corner spread
    At W = 0.33 µm the generic_po share moved icp to 15.8 µA at ss and 25.3 µA at ff
    (``bias_dc.sp``), against 16.9 and 24.4 µA with high_po, because the poly CD corner adds to the
    sheet corner at that width. At W = 1 µm icp is 16.4 µA at ss and 24.6 µA at ff.

vtoi settles slowly after a supply ramp
    From a supply ramp the PMOS mirror gate of vtoi starts near vdd and discharges through its
    300 kΩ filter with the gates of the copies, about 0.6 µs, and the tail gate filter follows it,
    so vpg is within 1 mV only after about 3 µs (``bias_dc.sp``, tt). The DC-solution deck compares
    its ramped copy at 8 µs.

Down charge grew with vctrl
    The first loop's pump offset grew with vctrl. The charge deck ``cp_charge.sp`` integrates the
    current of each steering switch over one locked cycle with ref and fb aligned. At tt the up
    switch carried Icp for 346, 346 and 343 ps at vctrl 0.50, 0.85 and 1.20 V, and the down switch
    for 355, 386 and 408 ps, while both gate pulses stayed at 352 and 372 ps. The down pair's
    common source sits just below vctrl, so near 1.2 V both NMOS switches were off over the middle
    of their gate swing. The sink then discharged that node, and the vctrl switch refilled it. Each
    pair is now driven by a cross-coupled NAND latch of its own (an inverter follows it for the PMOS
    pair), so the incoming switch is on before the outgoing one turns off. The down on-time then
    varied by 17 ps over the window instead of 53 ps.

Dummy node offset over the window
    With overlapping drives, the remaining trend followed the dummy amplifier. In a DC sweep at tt,
    dum sat 17.6 mV above vctrl at 0.50 V and 9.3 mV below it at 1.20 V, because its input pairs
    (L = 0.5 µm) and load mirrors (L = 1 µm) saw very different drain voltages at the two ends of the
    window. Each steering node then changed its charge between the two states of its switches,
    about 0.03 fC a cycle for each mV. The pairs are now L = 2 µm and the loads L = 4 µm, which brings
    the offset to 4.3 and −2.9 mV. The up switch now carries Icp for 351, 351 and 347 ps and the
    down switch for 351, 355 and 356 ps at the three points (``cp_charge.sp``, tt).

``meas integ`` misread the charge into vctrl
    Over one cycle at tt and 0.85 V, ``meas tran ... integ i(vc)`` read −0.259 fC. A trapezoidal sum
    of the same saved points and ngspice's own ``integ()`` both gave −0.068 fC, in line with the
    switch currents (−0.041 fC). The current into vctrl is a train of spikes of tens of µA that
    nets to a fraction of a fC, so the error reached 10 ps of offset. The offset and charge decks
    now read the running ``integ()`` vector at both ends of each window.

Complementary halves of the steering switches changed nothing
    NMOS halves were placed in parallel with the PMOS up switches and PMOS halves with the NMOS down
    switches, each gated by the other switch of its pair. The charge per cycle stayed within
    0.03 fC of the plain switches at tt and ss (``cp_charge.sp``), so the halves were taken out
    again.

Behavioural oscillator replaced by a phase integrator
    The quadrature pair of the first behavioural oscillator needed a step of 1/500 of a reference
    cycle and stopped at ss with "timestep too small". The oscillator now integrates f/N on a
    capacitor (one volt a cycle) and shapes fb from the sine of that phase. Its first version left
    the integrator's current on in the operating point, so the phase node solved to about 5e10 V
    and gmin stepping failed. The current is now switched on after time zero. A 2 µs settling run
    at tt gave the same phase errors within 5 ps at a 40 ps and a 200 ps maximum step, so the split
    runs at 200 ps (86 CPU seconds for 2 µs against 148).

Tail fit now on fb edges
    The settled-error fit takes fb's own edge times (``fb_phase_errors``), which increase even
    when fb runs faster than the reference and two fb edges share a reference edge.

Band steps pull the starving gates
    In one transient that steps the band code, a band read right after a step to a slower band
    ran low, by 0.25 % after one code and 1.3 % after eight, and recovered over tens of ns, while a
    step to a faster band moved it by under 0.1 % (``tuning_steps.sp``, tt). The change of node
    charge pulls the wide header gates through their overlap capacitance, and vtoi restores them
    slowly. The stepped runs go from the slowest band to the fastest and read each band over the
    last 5.5 ns of its 8 ns slot.

XSPICE bridges cut the time step
    With the lock detector's ``adc_bridge`` and ``dac_bridge`` in the whole transistor deck, a 60 ns
    run took 6906 time points and 101 CPU seconds against 2749 points and 41 s without them, and
    a ``d_buffer`` in place of ``d_cosim`` cost the same, so the bridges and not Icarus set the
    step. The ten cycles started in lock carry no detector, and only the settling runs do.

Stepped PFD sweep
    The first PFD sweep ran 23 decks of 22 CPU seconds each at a 5 ps step. One transient now holds
    each of 17 skews for two reference cycles (33 CPU seconds at tt). At the default tolerances the
    reset pulse read 358 ps against 351 ps at ``reltol=1e-4``.

Model and split settling disagreed at ss
    The last CI run gave ``model_error_pct`` = 186 at ss. The split run's phase error first grew
    from 1.8 to 3.3 ns and then decayed over 4 µs, while the model's corrected at once. The bias
    block sets vmid as a share of VDD, 0.809 V at ss and 0.893 V at ff, but the benches fitted every
    tuning curve with its middle point at a fixed 0.85 V. In the split run the preset held vctrl at
    the real vmid, so the behavioural ring started 2.4 % slow, and the model started at vmid on the
    right frequency. The stepped runs now read vmid from their own run (``vmid_v``) and use it as
    the fit's centre, the split ring's ``vcenter`` and the model's ``vmid_v``. ``loop --corner ss``
    then gave a model error of 7.95 %, the detector asserting 2.36 µs after the step against the
    model's 2.64 µs (schematic with the behavioural ring).

Lock window wide at ss and cold
    At the crossing ``ss_cold`` (ss, 1.71 V, −40 °C, passives high) the stepped PFD run set
    ``wide`` only between 0.6 and 2.0 ns on both sides, and a sweep in 0.2 ns steps put both
    thresholds between 0.6 and 0.8 ns. The detector PMOS on the RC node tripped one threshold below
    vdd, and at ss and −40 °C the pfet's threshold left it almost no overdrive there. A kit inverter
    on the RC node in its place still gave 0.75 ns, and a regular-Vt inverter 0.51 ns, because such
    a pair is close to weak inversion at its trip at ss cold. The regular-Vt pair let the node fall
    to 0.37 vdd before it switched, against 0.46 vdd at ff.

    The RC node is now sensed by an lvt inverter (p 2/0.35 µm, n 0.42/0.15 µm), which switches
    within the pulse at every corner and drives the detector PMOS through a kit inverter. Its narrow
    n side puts the trip at 0.52 vdd at ff and 0.58 vdd at ss, which offsets part of the high
    resistor at ss. The XNOR of the two flip-flops now drives the resistor without the XOR's
    inverter, which had shortened the pulse by 70 ps at tt and 150 ps at ss cold, and ``qd`` on its
    A input evens the two sides. The resistor was lengthened to 19.3 µm to centre the window. The
    bench's reference ramp started at the edge while the fb steps were centred on it, so fb led by
    50 ps at zero skew and the two thresholds differed by 100 ps. Both ramps are now centred on the
    edge, which also moved the reset pulse (358 to 364 ps at tt, 443 to 460 ps at ss_cold).

    Two other changes were tried and dropped. A PMOS gate capacitor to vdd shortened the ff
    threshold more than the ss_cold one. Stretching the XNOR pulse by a kit buffer's delay narrowed the
    signoff corners but moved the passive crossings apart (310 to 450 ps). A share of
    ``res_xhigh_po`` in the resistor was meant to cancel the ``res_high_po`` temperature
    coefficient, but the kit's xhigh_po varied by under 2 % from −40 to 125 °C in ngspice, so it
    did not.

    Thresholds and reset pulse from the schematic, ``pfd_skew_steps.sp`` with skews from 0.26 to
    0.54 ns in 20 ps steps (each threshold is the middle of the step where ``wide`` sets, ±10 ps):

    .. list-table::
       :header-rows: 1

       * - Corner
         - Late (ps)
         - Early (ps)
         - Reset pulse (ps)
       * - tt
         - 390
         - 410
         - 364
       * - tt at −40 °C
         - 390
         - 390
         - 352
       * - tt at 125 °C
         - 410
         - 410
         - 394
       * - ss
         - 450
         - 450
         - 510
       * - ff
         - 350
         - 330
         - 282
       * - ff at 125 °C
         - 370
         - 370
         - 314
       * - ss_cold
         - 430
         - 430
         - 460
       * - ff_hot_low_supply
         - 370
         - 370
         - 355
       * - ff_passives_high
         - 430
         - 430
         - 296
       * - ss_passives_low
         - 370
         - 390
         - 494

    ``wide`` stays low at zero skew and sets monotonically with skew in every run.

Charge dummies with nan noise at ff
    The half-size native dummies on ngate and pgate (source and drain on the gate node) stopped the
    blocks bench at ff: the kit's nfet_03v3_nvt model gave their drain noise as nan at zero drain
    voltage, and the noise budget refuses a raw file with a nan. The dummies were removed. The
    step on vpg and vng when the bypass opens is now 0.20 to 0.26 mV, which the filters hold and
    decay over tens of µs, against 0.04 mV with the dummies, and ``vtoi_startup.sp`` still finds
    vpg and vng within 0.5 mV of their DC values by 1.19 µs at ss, the slowest case (tt 0.89 µs,
    ff 0.68 µs, ss_cold 0.98 µs, ss_passives_low 1.13 µs, ff_hot_low_supply 1.00 µs,
    ff_passives_high 0.74 µs, schematic). The shift of 0.26 mV is estimated to move the ring by a
    few tenths of a percent at most, far below the search's 3 % count resolution; it was not
    simulated on the ring.

Settled phase error extrapolated 47 ps too far at ss
    The CI run of e2c5e44 gave a static phase error of 58.5 ps at ss, from the split settling
    run's tail fit, although the pump and PFD offset there is under 9 ps at nominal. The fit of
    e = final + a·exp(−t/τ) took the last 1.5 µs of the 5 µs run, about 1.5 of the tail's time
    constants (the filter zero, near 1 µs), and chose τ = 3.5 µs and a final value of −58 to −72 ps.
    The same decks run to 12 µs by hand (split, schematic pump, PFD, filter, vtoi and bias with the
    behavioural ring) settle to −10.4 ps at tt, −12.0 ps at ss and −6.6 ps at ff over their last
    microsecond. The fit now takes the last 3 µs, which gives −9.6, −14.2 and −5.3 ps on the first
    5 µs of those runs.

Whole transistor settling run wrote no waveform
    The first complete ``make loop`` run at tt simulated its 5 µs and then stopped at ``wrdata``
    with "no such vector xip.vctrl": vctrl is a port of the IP, so the node is ``vctrl`` at the
    top of the deck. The bench now probes ``v(vctrl)``, and the second run gave its result.

Wider starving devices lowered Kvco/f
    To bring the empty band at vmid from 856 MHz to 880 MHz at ss, the four headers and four
    footers of the ring were widened together by 15/14 (header W = 240 µm in fingers of 8 µm,
    footer W = 72.85 µm, nf = 10). The band reached 911 MHz, but the least Kvco/f at ss fell from 0.447
    to 0.406/V at the top of the window and the least bandwidth from 0.93 to 0.85 MHz (``blocks``,
    schematic). The starving devices do not set the ring's current. At vmid at ss the header drops
    0.18 V and the footer 0.14 V, both in triode, so the ring is limited mostly by its inverters,
    and a wider starving pair leaves a smaller share of the drop under control. Moving the share to
    the header restores Kvco/f but not the drift. A footer twice as wide with a header of 208 µm
    (nf = 26) gave 918 MHz and 0.483/V, while band 16 at ss drifted by −4.9 % at −40 °C against
    −1.8 % before, because the reference's resistor mix was centred for the old share. The
    uniform scaling is kept. It leaves the drift at 1.9 % and the jitter estimate at ss at 19.6 ps
    (20.0 ps before). The drawn header has the same width in 16 fingers of 15 µm.

Phase outputs ran at 53 to 55 % duty
    The ring nodes cross mid-supply at 49 to 51 % duty, but every loaded phase output ran high, and
    most in band 0. The first stage of ``pbuf`` had its gate area in the NMOS (2.4/0.3 µm) and a
    PMOS of 1.68/0.15 µm, so it tripped at 0.83, 0.82 and 0.85 V at tt, ss and ff (DC at the
    corner's supply and temperature). The ring node itself is at 50 % duty at a threshold between
    0.86 and 0.93 V, depending on corner and band. Node a therefore fell early and rose late through
    the weak PMOS, which added 40 to 80 ps to every high time. The auxiliary output, one inverter
    after node a, ran at up to 58 %.

    MP1 is now 2.0 µm wide and MN1 is 1.8/0.4 µm, which puts the trip point at 0.87, 0.87 and
    0.89 V. MN1 keeps its 0.72 µm² of gate because the rising output edges, which the spacing row
    times, follow MN1's threshold mismatch more than MP1's. The first try, MP1 2.7/0.15 µm and MN1
    1.7/0.3 µm with a second stage of 4.2/1.8 µm, held the duty within 50 ± 0.7 % but raised the
    worst spacing error of the 20 samples from 7.14 to 8.61 ps. With the present sizes the nine
    worst samples of that run, rerun one by one with their seeds, give at most 7.52 ps, and the
    nominal spacing error is 0.88 ps (0.85 ps before). The input gate area rises from 0.97 to
    1.02 µm² while the overlap width falls, so the empty band at vmid at ss stays at 852.6 MHz
    (852.2 MHz before), and the supply current and the output edges are unchanged. The auxiliary
    output now runs at 50.8 to 52.9 % in bands 0 and 31.

    Outputs p0 to p7 over all 32 bands at vmid, from hand runs of the ``duty`` bench
    (``signoff sim``). The schematic columns use the ring of commit 7703bee, and the last column the
    extracted ring of a trial layout run at 1.5 times the present ring current, which was not kept:

    .. list-table::
       :header-rows: 1

       * - Corner
         - Before, schematic (%)
         - After, schematic (%)
         - After, extracted ring (%)
       * - tt
         - 52.53 to 54.50
         - 49.56 to 50.24
         - 50.48 to 50.67
       * - ss
         - 52.22 to 54.63
         - 49.10 to 49.75
         - 50.46 to 50.65
       * - ff
         - 53.04 to 54.91
         - 50.70 to 51.04
         - 50.89 to 51.50

Drawn ring too slow for 800 MHz at ss
    The ring and its bank are drawn in ``layout/ring.tcl`` as eight slices, one for each node, on
    a bus of node tracks that every node crosses in the same way, so that the nodes carry equal
    wiring (the extracted wiring of n0 to n7 lies between 50.4 and 50.5 fF). The ``ring_fmax``
    row asks for 800 MHz with the bank empty at vmid on the extracted ring. Each figure below is from a hand run
    of the ``ring`` bench of ``signoff/ring.toml`` (``signoff sim``, extracted layout with the
    schematic vtoi, bias and phase buffers) at ss.

    Attempt 1, the first drawing, had 24.5 µm slices and tracks at the minimum spacing. Each node
    carried 79 fF of wiring, 42 fF of it to the two neighbouring tracks, and the ring ran at
    473 MHz against 856 MHz for the schematic with its 4 fF wire estimate.

    Attempt 2 set the track pitch to 1.4 µm (64 fF, 498 MHz), then narrowed the slices to 13.7 µm
    by drawing each half header as 8 fingers of 15 µm and the bank in two rows, which shortened
    the bus from 200 to 116 µm (50 fF, 543 MHz). Pitches of 2.1 and 2.8 µm gained nothing more,
    because the longer crossings of the bus added what the wider spacing saved.

    Attempt 3 raised the ring's current by 1.5 times, by narrowing vtoi's header replica (MP6 from
    96 to 42 µm, with MP7 and MN9 scaled to keep the footer path's current). The ring reached
    824 MHz at ss and drew 5.1 mW at tt, but its headers went into deep triode. Kvco/f fell to
    0.16 to 0.38/V at ss (0.19 to 0.36/V at tt, 0.20 to 0.37/V at ff), so bandwidth_low (0.38,
    0.49 and 0.58 MHz) and peaking (2.25, 2.33 and 2.59 dB) were missed at every corner, and band
    31 at vmid at ff rose to 794 MHz, so 600 MHz fell out of the band plan there and the cold
    start did not lock (``blocks`` with the ring's layout key, hand runs). It was not kept.

    The cause is the load. Each node carries about 78 fF of devices and 50 fF of drawn wiring, 1.6
    times the schematic's, and with that load the ring at ss is limited by its inverters near
    830 MHz, so more header current buys speed only by giving up the control of the current. The
    models configuration therefore still simulates the ring's schematic. A ring for the drawn load
    needs inverters whose own limit lies well above 800 MHz at ss, a bank scaled to the larger
    node capacitance so that band 31 stays under 580 MHz at ff, and a pump current raised for
    whatever Kvco/f that ring has. The row stays pending with the drawn ring's present figures.

Redrawn ring over its wiring budget
    The second floorplan (four square stages turned around a channel, ``layout/ring.tcl`` at
    commit 0fddfe1) gave every node 36.8 to 36.9 fF of extracted wiring, and 38.0 to 38.3 fF with
    the starving devices 30 % wider (headers 312 µm and footers 95 µm a stage), against the budget
    of 30 fF. The figures below are from hand runs of Magic's capacitance-only extraction
    (``layout/extract.tcl``) on the whole ring, summed by ``layout/node_wiring.py``. The trial
    drawings remove wires for the measurement only and were not kept.

    .. list-table::
       :header-rows: 1

       * - Drawing
         - Present sizes (fF)
         - 312/95 µm (fF)
       * - as committed
         - 36.83 to 36.94
         - 38.01 to 38.29
       * - exit risers and shield ended in the channel, 1 µm above the crossing
         - 31.81 to 32.23
         - 32.25 to 32.91
       * - the same without the input jog and the stub
         - 30.19 to 31.82
         - 30.86 to 32.26
       * - the same without the banks' metal-4 routes, so without the banks
         - 22.96 to 23.78
         - 22.95 to 23.78

    The cause is the bank's distance from its half. Each bank and its start switches add 7 to
    8.5 fF, of which 0.07 to 0.1 fF/µm is the metal-4 route past the footer (21.5 µm for half A
    at 312/95 µm) or along the header's rp strap (about 29 µm for half B). The exit risers to the
    outer edge add 4.7 to 5.8 fF, and the jog and stub 0.8 to 2.0 fF on the nodes they even out.
    The wider starving devices widen the cell from
    52.7 to 59.1 µm, which lengthens both the routes and the risers, while the slice itself stays
    at 23 fF (6.8 to 7.0 fF of it to rp and 2.7 to 2.9 fF to rn, from the device stripes).

    The second attempt weighed the levers on the extracted ring. Ending the nodes in the channel
    saves 5.5 fF but still leaves 32.3 to 32.9 fF at 312/95 µm. Header fingers of 20 µm instead
    of 15 µm narrow the 312 µm header, so the banks move 5.7 µm closer and the cell shrinks to
    54.2 µm, and this saves only 1 fF (37.0 to 37.4 fF). Footer fingers of 20 µm short rp to
    vss in the present drawing and were not pursued. No setting of the present floorplan reaches
    30 fF, so the drawing was not changed and the stages are still turned, which leaves the gates
    of stages 1 and 3 at 90° to those of stages 0 and 2.

    A third drawing needs each bank against its own half, with a route of a few micrometres, and
    the nodes ending at the channel with the phase buffers placed in the channel's arms. From the
    figures above that gives about 29 to 30 fF at 312/95 µm before the halves are evened out,
    which is the budget itself, so the bank's own wiring (its top-plate straps and the start
    switches' risers, about 5.5 fF) must shrink as well.

Third floorplan over its wiring budget
    The third floorplan (``layout/ring.tcl`` at commit 0171a52) ends the nodes on short risers in
    the channel and draws bank B mirrored directly above half B, with the header moved to its left.
    Its extracted nodes carry 30.52 to 31.10 fF (1.9 % apart) in ``signoff run signoff/ring.toml``,
    and the ring runs at 785, 616 and 1016 MHz at tt, ss and ff. The steps below are hand runs of
    ``layout/extract.tcl`` on the whole ring at the present sizes, summed by
    ``layout/node_wiring.py``.

    .. list-table::
       :header-rows: 1

       * - Drawing
         - Nodes (fF)
         - Spread
       * - nodes ended on risers of one span in the channel, no stub, a jog of one step on A's input
         - 30.37 to 31.78
         - 4.65 %
       * - bank B mirrored above half B, reached from B's output strap beside its input riser
         - 29.97 to 30.82
         - 2.85 %
       * - bank positions packed from the table, top plates contacted at the edge facing the half
         - 30.04 to 30.94
         - 2.98 %
       * - B's route from the top of its output joiner (as committed)
         - 30.52 to 31.09
         - 1.87 %
       * - B's route midway between its two gate risers
         - 30.25 to 30.98
         - 2.40 %

    The packed bank shortened both routes by 3.8 µm and gained nothing, because metal 4 over the
    footer or the pmos costs little. Beside its input riser B's route put 1.75 fF on the input node
    (n0 for n5), against 1.17 fF from the joiner, which couples to the stage's other node instead.
    With the starving devices resized alone, the nodes carry 30.54 to 31.10 fF (1.8 %) with headers
    of 312 µm and footers of 95 µm, and 30.55 to 31.30 fF (2.45 %) with headers of 480 µm, footers
    of 145 µm and low-threshold inverter nmos, where A's route over the wider footer grows. Both
    sets are clean in DRC and LVS against the schematic netlist resized to match.

    The cause is the stage arrangement. Half A covers half B's left side at the height of B's output
    straps, so B's route climbs about 9 µm over its own pmos and rp to reach a bank above it, about
    1 fF on n2, n5 and n7. Bank A stays beyond the footer, because the footer must lie next to
    half A's rn and the bank's and start switches' taps run left through the space it would need.
    The slice itself (the device stripes to rp and rn, the next stage's gates and the hop) gives
    about 23 fF and the bank's switch nodes about 3.5 fF, which leaves little for the routes. A
    next drawing needs both halves to reach their banks alike in a few micrometres, for example a
    bank narrow enough to stand above each half within the diagonal step, with the footer and
    header beside the pair.

Schematic wire estimates against the extracted ring
    With its node estimates at the extracted 37 fF and its rail estimates at the extracted 55 fF
    (rp) and 21 fF (rn), the ring's schematic of commit 9f5013f runs at 649, 824 and 1060 MHz at
    ss, tt and ff with the bank empty at vmid, against 581, 740 and 957 MHz for the extracted ring.
    The schematic therefore reads 10 to 12 % fast at the same wiring, and the gap is about 12 fF
    a node at ss (32 fF gives 681 MHz). Three parts of the extracted load are not in the estimate.
    The banks' switch nodes carry 2.5 to 10.3 fF of wiring each, which lies in series with each MIM
    while its switch is off. A node couples 2.8 fF to its complement, which swings the other way.
    A node also couples about 10 fF to its own stage's rails, which move with the ring. Adding the
    first two to the schematic gives 546 MHz, so a lumped estimate to vss cannot stand for them,
    and a node estimate of about 49 fF matches the extracted ring at ss. Each figure is from a hand
    run at vmid of the ``tuning_steps`` deck on the schematic, with bank code 0.

Ring sizing for 32 fF a node
    The ring was sized with its node estimates at 32 fF (the 30 fF budget and margin) for band 0 at
    vmid ≥ 860 MHz at ss, which gave 681 MHz with the sizes of commit 9f5013f. Each figure below
    is from a hand run of the ``tuning_steps`` deck at ss through ``characterise.py``'s own
    stepping, with vctrl at 0.50 V, vmid and 1.20 V in bands 0, 16 and 31 and band 16 at the
    other temperatures, the same runs that ``blocks`` makes for Kvco/f and drift.

    Attempt 1 widened the headers and footers together with vtoi's replicas MP6, MP7 and MN9 (ring
    current unchanged) and gave the ring inverters nfet_01v8_lvt. Band 0 reached 852 MHz with
    twice the widths (headers 480 µm, nf = 32) and 942 MHz with three times, and 928 MHz with
    twice the widths and 1.16 times the current. The least Kvco/f in band 0 fell to 0.34 to
    0.35/V at the top of the window, and the drift at ss rose to 3.8 % (twice) and 5.2 %
    (three times). Wider main inverters (1.3 times, assist included) slowed the ring to 759 MHz.
    The ring was limited by its assist inverters, which at 0.56 of the main fight every edge. With
    the assist at 0.6 of its width band 0 ran at 1161 MHz, and with the main at 1.25 and the assist
    at 0.8 times the least Kvco/f rose to 0.37/V, so the sizing moved to the inverters.

    Attempt 2 kept the main inverters at 1.5 times and the assist at 0.8 times, with headers and
    footers 1.5 times wider (360 µm, nf = 24, and 109.3 µm, nf = 15) and the replicas scaled
    alike. Band 0 ran at 921 MHz and the least Kvco/f was 0.50/V, but the drift at ss was
    −4.65 % at −40 °C. With the standard nfet and 1.1 times the current it was −5.27 %. The closer
    the headers come to saturation, the more the ring follows I0, whose temperature coefficient the
    bias's resistor mix was centred for with headers in triode. With the present headers
    (240 µm) the drift at ss is 3.5 to 4.2 % in the variants tried. Headers in saturation at
    1.71 V therefore need the bias's resistor mix to be centred again, which was not done.

    Attempt 3 had the last sizes below with pbuf's MP1 at 2.0 µm. The phase outputs ran at 47.44 to
    48.89 % at ss (``duty``, ``signoff sim`` on the schematic), because the lvt nmos lowers the
    level at which the ring nodes run at 50 % duty. MP1 at 1.7 µm lowers pbuf's trip point and
    gives 49.08 to 49.73 % at ss.

    The last sizes tried (branch size2, commit a2b7dce, not merged) keep the headers and footers
    and raise the ring's current 1.1 times through the replicas (MP6 87.2 µm, MP7 174.4 µm, MN9
    51.84 µm). The main inverters are 1.75 times wider
    (37.8 and 12.6 µm) and the assist inverters 0.8 times (9.6 and 3.2 µm), with nfet_01v8_lvt in
    both. The bank's MIMs have 1.35 times their area, with the switches unchanged, so that band 31
    at vmid stays under 580 MHz at ff. R3 and R4 are 0.95 times as long, which takes the least
    Kvco/f at ff from 0.491 to 0.521/V. The headers stay in triode, with 0.21 to 0.24 V across
    them at ss over the window against a saturation voltage of 0.33 to 0.38 V.

    These sizes raise the jitter estimate at tt and ff. ``blocks`` (``signoff sim`` at each
    corner on the cells of commit a2b7dce) gives 15.79, 16.42 and 11.80 ps at tt, ss and ff at the
    gain end, against 12.34, 17.57 and 9.71 ps before, and vtoi leads at every corner (14.92,
    15.31 and 11.07 ps). The likely cause is that the ring now follows its current. Kvco/f at tt
    rose from 0.48 to 0.59/V to 0.60 to 0.68/V, so vtoi's current noise reaches the frequency
    with about 1.2 times the gain it had while the inverters limited the ring, close to the rise
    at tt. With R3 and R4 at their earlier lengths the estimate at tt is 15.31 ps (``blocks`` at
    tt, hand run with only that change), so the shorter degeneration adds about 0.5 ps of it.
    Lowering vtoi's noise (fewer mirror stages, degenerated, as in the jitter plan) is the
    next step, since giving back the ring's tracking would give back Kvco/f and band 0.

    The third floorplan drawn with these sizes (only the variables at the top of ``layout/ring.tcl``
    changed, clean in DRC and LVS) carries 37.8 to 38.8 fF of wiring a node, 65 fF on each rp and
    23 fF on each rn, because the wider main inverters add about 2.5 fF a node to rp through their
    own stripes. The ring runs at 750, 936 and 1200 MHz at ss, tt and ff with the bank empty at
    vmid (``signoff run signoff/ring.toml``, extracted layout), up from 616 MHz at ss, still under
    the 800 MHz of ``ring_fmax``. The whole loop on the schematic locked at tt and ss (``signoff
    sim`` of the ``loop`` bench, detector asserted at 2.06 and 2.82 µs) and drew 13.25 mW at tt,
    over the plan's 13.1 mW. The sizes were not merged, because they raise the jitter estimate at
    tt and ff and the power at tt and still miss the row, and the drawn ring keeps the sizes of
    the schematic in use.

Static phase error under mismatch at ss
    The ``static_phase_error_mismatch`` row takes the worst offset over the window in each of 30
    fixed-seed samples at ss. Each figure below is from the ``offset`` bench (``signoff sim
    signoff/laoquad.toml offset --corner ss``, schematic, 30 samples) unless it names another run.
    Before any change the offsets spread with a sigma of 37.3, 36.7 and 36.9 ps at 0.50 V, vmid
    and 1.20 V, and seed 22 reached 107.39 ps (mean of the worst magnitudes 36.2 ps). The spread
    was nearly the same at every hold, so the pump's headroom at 1.20 V was not its cause.

    The sensitivity study (``benches/offset_sensitivity.py`` at ss and 1.20 V, schematic, nominal
    models) moves the threshold of each transistor of the pump and the PFD, the switching kit cells
    included, by one sigma of the kit's mismatch for its W and L, one at a time, through a source
    in series with its gate. The shifts added in squares to 28.8 ps against the samples' 36.9 ps,
    because the study is linear and leaves out the kit cells' pass devices (special_nfet_01v8).
    The kit flip-flops led. In each ``dfrtp_1`` the 0.42 µm nfet that pulls the slave's output
    node low (X11, 9.2 ps, whose sigma is 55 mV at that size), the reset pull-up X26 (7.7 ps), the
    output pull-down X5 (6.5 ps), the output pull-up X19 (5.6 ps) and the clock inverter X17
    (5.3 ps) came first, then the PFD's own drivers (MNU4 and MND4 7.1 ps, MNU2 and MND2 3.5 ps),
    the pump's down switch and its steering twin (M10 and M11, 6.1 ps) and the four current
    sources (M13 and M19 4.9 ps, M6 and M14 4.1 ps). The PFD held about 78 % of the variance and
    the pump about 20 %.

    Attempt 1 replaced the two kit flip-flops with the PFD's own static flip-flops. The slave sets
    through a stack of clock, master and reset devices 2 µm wide and clears through a 2 µm
    pull-up, its output inverter is 2 and 4 µm wide, and the clock reaches q through two stages
    where the kit cell used five. The up and down drivers were made three times wider. The sigma
    fell to 15.3, 13.2 and 13.6 ps and the worst sample to 41.08 ps (seed 16, mean of the worst
    magnitudes 15.0 ps), inside the row with margin. The study repeated on the new PFD (sum of
    squares 17.3 ps) now puts the pump first, with about 73 % of the variance: M10 and M11
    (6.7 ps), M13 and M19 (6.1 ps) and M6 and M14 (5.3 ps). The slave's reset pull-ups MSU5 and
    MSD5 follow (4.3 ps), then the slave's clock devices and output pull-downs (1.6 to 1.9 ps). The
    pump's shifts grew with the longer reset pulse (571 ps at ss), so these devices are the next
    to enlarge if the row tightens.

    The PFD's other figures held (``signoff sim signoff/laoquad.toml blocks`` at ss, tt and ff,
    schematic and model). The reset pulse is 571 and 544 ps at ss (125 and −40 °C), 447, 429 and
    471 ps at tt (27, −40 and 125 °C), and 350 and 392 ps at ff (−40 and 125 °C). The ``wide``
    thresholds are 425, 375 to 425 and 325 to 375 ps, the bandwidth 0.85 to 1.42, 1.11 to 1.37
    and 1.23 to 1.56 MHz, and the peaking 1.17, 1.19 and 1.38 dB, as before the change. The pump
    was not changed. Its up and down currents differ by 0.04 % at ss, it leaks 0.28 nA at ss
    (125 °C), and preset settles in 279 ns there. The nominal offset over the window is at most
    5.0, 3.5 and 3.1 ps at ss, tt and ff (``offset`` by hand, nominal models). The loop bench at ss
    (``characterise.py loop --corner ss`` by hand, schematic) locked, with the detector asserted
    at 3.20 µs, a settled error of −23.4 ps, a static phase error of 23.39 ps and the model 9.1 %
    from the split run.

Band search two bands off at ff
    At ff one band step (about 2.3 %) is smaller than one 32-cycle count (3.1 %), so a trial whose
    true count was 32.84 read 32 and dropped its bit, and the final comparison of two counts that
    both read 33 kept the slower band. After a ratio change from 16 to 12 in lock the search ended
    on band 23, 5.1 % off, where band 25 was best. A count of 31 to 33 is now continued to 64
    cycles, and the final comparison reuses the counts already taken for the result and its slower
    neighbour, so a search takes 5 or 6 counts instead of 7 and the cold start stays at 10.77 µs
    at ss in the model (logic bench, ``cold_ss_n14``).

Reference faults that the fb watch could not see
    The missing-reference watch ran on fb, which is held while the ring is off, so a part enabled
    without a reference sat in OFF with STATUS at 0x00. A 1 µs reference gap in SEARCH counted 64
    in one trial and sent the part to FAIL, and because the 8-bit count difference wrapped, a
    longer gap could land inside 26 to 38 and give a wrong band with no error. A second watch now
    runs on pclk with a live reference-present bit in STATUS, a missing reference in PRESET,
    SEARCH or ACQUIRE returns to PRESET, and counts saturate at 255.

BAND write switched the band in lock
    A BAND write while locked, with auto relock off, changed the band at once. Lock fell, vctrl
    went to 1.20 V 34 % off, and the part stayed in LOCK unlocked without reaching FAIL. A write
    that changes force, or the override while force is set, now returns to PRESET as a ratio write
    does, and the forced band is latched there.

CI over its 35 minutes
    The whole CI run of commit f76ae3b (``.ci/run`` in a fresh clone on 8 cores) took 2589 s (43.2
    minutes) of wall time and 189 CPU minutes. ``signoff run`` starts the loop bench at ff last,
    after the 30 samples of ``offset``, the 20 of ``ring`` and ``blocks``, so it began 9 minutes in
    and its chain of runs (band search 4.5, fits 1, settling 7.3, ten locked cycles 5.8 and the
    offsets and model 1.2 minutes) ended the spec checks 28.7 minutes in. The faults then took 13
    minutes, ``pump_mirror`` running ``blocks`` at two corners and then the third, and the ring's
    configuration 2.5 minutes after that. With eight benches sharing the machine every bench's CPU
    rose, ``tuning`` from 30 to 42 CPU minutes over the three corners on the same cells. The loop
    bench now runs the settling beside the ten locked cycles, and its band search in two runs of
    16 bands side by side, which took the loop at ff from about 20 to 11.6 minutes of wall time in
    a ``signoff sim`` run with the same figures. ``blocks`` runs four decks at a time instead of
    three, and ``make test`` runs the ring's configuration beside the IP's.

CI at 49.8 minutes with the two-path ring
    The whole CI run of commit 84302d2, the first on the two-path ring, took 2987 s of wall time and
    338 CPU minutes. The ring now has 126 transistors and vtoi 60 devices, and the stepped ring deck
    that ``tuning``, ``bank``, ``blocks`` and ``loop`` run also simulated the counting divider on
    the phase buffer's auxiliary output 0, which cost about half of the deck's CPU (``steps_mid``
    at tt, 82 against 43 CPU seconds to 120 ns). With eight
    benches at once the machine's load reached 20, which raised every deck's CPU further. The ring
    deck now loads that output with the divider's input stage (``divdummy``), which moved the
    frequency by at most 15 ppm, the split settling run takes a step of at most 100 ps (its settled
    error at tt within 2.6 ps of the run at 40 ps), ``blocks`` and ``loop`` run more of their decks
    side by side, and the ring's configuration runs on two threads. The run of commit ca82a5c took
    2051 s and 220 CPU minutes, inside 35 minutes but over the plan's 180 CPU minutes.

Ring's frequency step for a 50 mV supply step
    ``blocks`` reads the ring in band 16 at vctrl = vmid from 1.5 to 11 ns after the supply falls
    from 1.80 to 1.75 V in 1 ns: −1.44 % at tt against the plan's 0.2 %. Hand runs of copies of that
    deck at tt, on the cells of commit ca82a5c, split the step by source. With vmid into vtoi held
    at its value before the step the ring moved by −1.436 %, because vmid has fallen by only 7 mV
    of its 23.7 mV at the end of the slot. With vtoi and bias on an unstepped supply, so that the
    starving gates stay put against ground, it moved by −5.45 %, and with only vtoi and bias
    stepped by +1.98 %. vtoi's gate lines follow vdd (MP6, MF6 and C1 are referred to it) and take
    back most of the ring's own step. What remains, about −3.4 % at fixed gate-source voltages, is
    the starving devices in triode, whose current falls with their drain-source voltage faster
    than the smaller swing speeds the ring. While locked at N = 16 at tt (``make supply``) the
    step drove the phase error from −15 ps to +1036 ps and held ``wide`` high for 15 consecutive
    cycles. Not fixed: the plan's fix is headers and footers in saturation, which needs the ring
    redrawn, and the row stays pending.

Slow release from vtoi's first hold
    The first hold pulled xlow, the gate of vtoi's output mirror, to vss while en_ring was low. On
    release the fold current had to charge about 39 pF of mirror gates (MN7 and MN8, 576 by 8 µm)
    before MN8 could pull vpg down, so at tt the ring's first edge came 53 ns after the release and
    its frequency came within 1 % only 96 ns after it, which added about 100 ns to every ring run. A
    switch in MN8's source was tried next: it kept xlow up, but its source step coupled through
    MN8's gate capacitance into xlow, and the ring still took 68 ns. xlow now keeps its operating
    point while held. MN8's drain reaches vpg through MN24 (20/0.15 µm), and while the ring is held
    MP17 (4/0.15 µm) takes MN8's current from vdd, so MN8 stays in saturation and only vpg has to
    slew. The ring now starts 7 ns after the release and is within 1 % after 26 ns at tt. vtoi's
    gain across the window changed by +0.27 % and I0 by −0.11 %.

Logic's detailed routing over its CPU cap at 40 % utilisation
    The first run of the stock flow placed the logic at 40 % core utilisation with a placement
    density of 0.60. Detailed routing left four metal-1 shorts after its guided iterations and
    cleared them only in its stubborn-tile iterations, so the flow took 10.5 CPU minutes against the
    plan's 10, 7.5 of them in routing. At 30 % and at 35 % with a density of 0.50 the router cleared
    every violation in its first iterations, and the run took about 7.1 CPU minutes with two runs
    sharing the machine. The flow now runs at 35 % with a density of 0.50. About 4.5 of its
    8.45 CPU minutes go to the router's pin access, which the flow runs once in global and once in
    detailed routing.

Two-path starving with the fixed pair far above its running current
    The first split of the ring's starving current kept the total header width at 1.6 times the
    first ring's and gave 0.65 of it to the fixed pair (250 µm of 384 µm a stage, footers alike).
    The fixed pair's mirror current, about 780 µA a stage at tt, was more than twice what the ring
    drew while it ran, so the fixed headers sat 63 to 94 mV below vdd in triode. When the tuning
    pair pushed rp up, the fixed current fell, and Kvco/f came to 0.20 /V at tt, 0.37 /V with
    vtoi's gain made 2.9 times steeper (hand runs of the ``ring_fmax`` deck on the schematic with
    42.5 fF a node, ±0.1 V about vmid). Each pair is now sized so that its mirror current is near
    the running current (117 µm tuning and 187.5 µm fixed header, 34.5 and 57 µm footers, 1.5 times
    the first ring's current in all), and the speed that this gives up comes from low-threshold
    nmos in the main and assist inverters. At the same current they took the ring at ss from 758 to
    864 MHz, and Kvco/f at vmid is 0.55, 0.51 and 0.58 /V at tt, ss and ff on the same decks.

The bypass's channel charge held on vtoi's filtered gates
    vtoi's quiescent fold current was cut to about a third (MP4 from 864 to 565 µm), so that the
    tuning share swings from about 0.2 to 2.1 times I_T0 across the window. The chain from pgate
    and ngate to vpg then gains about twice as much, and the charge that the bypass switches MN15
    and MN16 leave on pgate and ngate as they open (−62 and −73 µV) moved vpg and vng by 0.51 mV,
    which the 60 µs filters still held at the end of the start-up run. ``reference_settle`` read
    2464 ns at tt against 1920 ns, and the run's own check that it ends at the dc solution failed.
    Switches twice as wide doubled the error. Dummy switches on the filtered side of each bypass
    switch, turned on by bypassb as the bypass opens, take the charge back. Native dummies of half
    the switch's width gave 1102 ns at tt, but in ``.noise`` at ff a shorted native device reads
    nan, so the dummies are standard nmos sized for the same charge (0.47 to 1.2 µm at 0.5 µm):
    1101 ns at tt and 0.015 mV from the dc solution (hand runs of ``vtoi_startup.sp`` from the
    blocks bench at tt).

Fixed pair's gates kicked at the release
    While en_ring is low the fixed current is steered into a dummy stage (a diode-connected lvt
    pmos and nmos between dp and dn), sized so that dp and dn sit within 11 to 44 mV of the running
    hp and hn at the three corners at 27 °C (dc runs of the schematic, 170 and 26 µm). The fixed
    headers and footers still run in triode, where their drain-gate capacitance is about half the
    channel's, and their current differs between the hold and the running ring. Across the
    release, with a 5 ns pulse of en_ring before it, vpf moved by 1.41 and 1.92 mV at −40 and
    125 °C at tt and vnf by at most 0.32 mV (``blocks`` at tt), against the plan's 0.5 mV. The
    filters hold that error for about 60 µs, which the loop sees as a small frequency step at every
    restart. The drawing adds to it: in the band of static lines vpf runs beside vpg (47.3 fF) and
    vnf beside vng (60.3 fF) and dp (48.3 fF), and vpg falls by about 0.8 V at every release, so
    the extracted ring would move vpf by roughly 1.5 mV more (``layout/node_wiring.py`` on the
    extraction of ``signoff run signoff/ring.toml``, commit e65df2b). A shield between those lines
    and fixed pairs that stay in saturation are the repairs still to make. Not yet mended; the step
    is printed at every corner as ``fixed_gate_step_mv``.

Loop bandwidth at ss under its row with the two-path ring
    With the two-path ring, Kvco/f across the window in bands 0, 16 and 31 spans 0.28 to 0.82 /V at
    ss, against 0.41 to 0.66 /V on the first ring, because band 0 at the window's top runs into the
    limit of its inverters. The model's least bandwidth over every band and N fell to 0.599 MHz at
    ss against the 0.7 MHz row (``blocks`` at ss). The loop filter's resistor was raised first, from
    11 to 13.7 kΩ: the bandwidth at ss came to 0.72 to 2.30 MHz, but the filter zero moved to
    1.2 µs and the settling tail with it, so the split run at ff did not assert lock within its
    4 µs (the model asserted at 4.08 µs) and the model differed from the transistors by 23.2 %
    (``loop`` at ff). The resistor is back at 11 kΩ and the pump current is 1.25 times the first
    loop's (the bias block's Icp mirror from 32 to 40 µm), which gives 0.73 to 2.31 MHz at ss with
    1.31 dB of peaking. The margin at ss is small on both sides: the spread of the gain at ss, not
    the loop's scale, is the thing to mend.

Band 31 above 580 MHz at ff with the two-path ring
    The faster ring left the first bank too small: band 31 ran at 652 MHz at ff at vmid against the
    plan's 580 MHz, so the band search put N = 12 at ff into band 31 with vctrl at 0.749 V, 0.14 V
    below vmid, where the window's margin is spent (``loop`` at ff). Every bank capacitor is now
    1.24 times larger in area: band 31 sits at 576 MHz at ff, N = 12 locks in band 29 at 0.900 V,
    the largest bank step is 5.4 % at ss, and the drawn ring still runs at 846.5 MHz at ss with the
    bank empty, its nodes at 34.00 to 34.52 fF (commit e65df2b).

Jitter with the two-path starving current (attempt 4)
    Splitting the starving current into a fixed pair behind 3 kHz filters (0.62 of the stage's
    starving width) and a tuning pair took the jitter estimate from 12.34, 17.57 and 9.71 ps to 10.54,
    13.49 and 8.61 ps at tt, ss and ff (``blocks`` at each corner on commit e65df2b). vtoi still
    gives 12.38 ps of the 13.49 ps at ss. Its output current I_T0 is now the difference of the fold
    source MP4 (313 µA at tt) and the pair's MN6 (225 µA), so the white noise of both lands on
    88 µA, and the relative noise at the ring fell less than the plan's 8 to 10 dB. The row stays
    pending at ss.

Benches that named a device inside the ring
    ``benches/decks/ring_start.sp`` read the dummy stage's current through the schematic's
    instance ``xm150``, and the noise budget kept only devices whose names begin with ``xm``. The
    extraction names its devices X0 onwards and splits fingers, so on the drawn ring the start-up
    measure failed and ``blocks`` stopped at every corner, and every ring device fell into one
    noise class. The start-up deck now pulls the fixed pair's gates to their rails through two
    deck switches for a second operating point, so that the dummy stage's current is the
    difference of the ring's supply current with and without the fixed pair. The noise budget
    classes each kit transistor by its model and terminal nets and fails where a class comes back
    empty.

Band 31 too fast on the extraction
    The schematic's wire estimates were fitted to band 0, so band 31 at vmid ran at 606.5 MHz at ff
    on the extraction against 575.3 MHz on the schematic. Every bank capacitor's side is now 1.05
    times larger (1.10 in area). On signoff's own extraction band 31 at vmid ran at 569.9 MHz at ff
    and band 0 at 842.5 MHz at ss, and the eight nodes carry 34.29 to 34.82 fF (``signoff run
    signoff/ring.toml``, which now prints ``band31_slow``). With the phase buffer resized for the
    spacing (below) the two are 562.3 and 819.0 MHz.

signoff's extraction too slow for CI
    signoff's finger-by-finger extraction of the ring (548 devices) cost 2.2 to 4 times the
    schematic on the same deck, which would have put CI near 440 CPU minutes. The models
    configuration takes Magic's merged extraction (``make merged``, 166 devices, each with ``m=N``
    and ``mult=N``) through the ring's ``extracted`` key. On the ring's own deck it gave band 0
    and band 31 at vmid within 0.11 % of signoff's extraction at tt, ss and ff in 0.36 to 0.42 of
    its CPU. The spacing bench keeps signoff's extraction, under the cell name ``ring_fingers``,
    because the two spreads under mismatch have not been shown to agree.

Locked cycles far from lock
    The loop bench's ten locked cycles at N = 16 started with vctrl from the band's fit and the
    reference 0.2 ns ahead of fb, so the phase error ran from +39.9 to +115.4 ps at tt and every
    correction had a large, obvious sign. Correcting vctrl from the ring's frequency in the first
    run made it worse (the error ran to −541 ps by cycle 9), because the ring was still 0.3 % slow
    30 ns after its release, inside the window that was measured. The locked runs now release the
    divider 100 ns after the ring and take three runs. The first holds the divider and reads the
    settled frequency at the fit's vctrl, the second reads it again at the corrected vctrl with the
    first fb edge and the reference buffer's delay, and the third starts 10 ps late with vctrl
    corrected once more by the gain measured between the first two. At tt the first cycle's error
    is 9.7 ps. A small error cannot be judged cycle by cycle, because the detector's up pulse is
    about 8 ps wider than its down pulse at zero error, so a −6 ps error gave a positive net pulse.
    The check now asks, besides the sign of every cycle beyond 20 ps, that the net pulse rise with
    the error at a slope of at least 0.5 wherever the errors spread over 5 ps (1.05 at tt).
    The three runs cost 6.7 to 11.8 CPU minutes a corner, and the fit's gain missed the measured
    one by up to 18 %, so a single correction left up to 0.03 % of frequency error. The chain is
    now two runs at the fit's vctrl: the first reads the settled frequency, the first fb edge and
    the reference buffer, and the second is the same circuit up to its first reference edge, with
    the reference at 16 ring periods of that frequency. The first cycle's error is then +9.8, +9.3
    and +7.9 ps at tt, ss and ff in CI, and the reference runs 0.04 to 0.19 % from 50 MHz.

Phase spacing at ss on the extracted ring
    On signoff's own extraction the spacing bench at ss gave a worst sample of 10.99 ps (sample 5,
    1 of 20 over the 10 ps row, sigma 2.24 ps), while the ring nodes' worst was 6.29 ps (sigma
    1.21 ps), so the phase buffers added about 1.9 ps of sigma. Hand runs with a 20 mV source in
    series with each buffer device's gate gave each device's delay per mV on the rising output
    edge, which the row times. Times the kit's threshold sigma for its area, the first stage's
    nmos (W/L 1.8/0.4 µm) gave 1.53 ps, the second stage's pmos and the third stage's nmos about
    0.8 ps each, and the rest at most 0.26 ps each. The first-stage nmos is now 2.4/0.53 µm (W/L), at the
    same W/L so that the trip point holds, the third-stage nmos 3.6 µm (from 2.7) with its pmos
    6.6 µm (from 7.5) to keep the load on its input, and the output nmos 7.5 µm (from 6.0) to give
    the falling edge back. The worst sample at ss fell to 9.19 ps (sigma 1.99 ps, ring nodes
    6.37 ps), the duty error to 0.58 % at ss and 0.79 % at tt, and band 0 at ss to 819.0 MHz from
    842.5 MHz. A first-stage nmos of 2.7/0.6 µm gave 8.68 ps on sample 5 but took band 0 at ss to
    805.1 MHz, and was not kept. The duty deck then lost its last measure at ss, whose final cycle
    ran past the run's end, and its run is now 1.5 ns longer. On the merged extraction the same
    bench at ss gives 11.68 ps with 2 of 20 samples over 10 ps (sigma 2.13 ps), so the row's margin
    at ss is small.

Six cycles in the spacing deck
    A spacing deck of six cycles from 27 ns instead of twelve took 16 to 28 % less CPU, but read the
    nominal spacing error 0.17 ps higher at tt and 0.33 ps higher at ss, because the ring is still
    settling over the shorter window and the common drift no longer cancels. The deck keeps its
    twelve cycles.

Bank switch fault on the drawn ring
    The planted bank switch slip changed only the ring's schematic. With the ring simulated from
    its extraction, signoff refused the extraction as no longer the schematic's ("port b3 lacks 1
    nfet_01v8 gate"), so the bank bench gave no value instead of a bank that is not monotonic. The
    patch now wires the same switch to b3 in the drawing too, and the fault rebuilds the netlists
    and the layout. On a copy at tt the bank bench then read code 16 faster than code 15 (593.9
    against 552.8 MHz) and code 8 at 680.4 MHz, a 13.95 % step from code 7, and failed
    ``bank_monotonic`` and ``bank_step``.

CI over its CPU caps with the drawn ring
    The whole CI run of commit 711b2d9, the first with the drawn ring in the loop, took 2270 s and
    239.5 CPU minutes against 35 minutes and about 180. The locked cycles had grown to three runs,
    the spacing bench runs on signoff's own extraction, and the pump mirror fault reran the whole
    ``blocks`` bench at three corners (about 41 CPU minutes). The fault is now judged on a short
    ``gain`` bench (pump, filter and the ring's gain in three bands) with its own least-bandwidth
    row, the locked cycles take two runs, the band search reads three codes and then the pair
    around each target, the behavioural settling run takes a 200 ps step, and ``blocks`` reads its
    drift from the start-up runs. A 100-step ISF run per ring cycle would save another 10 % of
    ``blocks`` but moves the jitter estimate by up to 0.78 ps at tt, because the kicks then land
    at other ring phases, and the pump ripple runs did not hold their figures at a 50 ps step, so
    neither was taken. A deck under CI's full load also costs up to twice its CPU alone (43.9
    against 18.9 s for the same run), which ``signoff sim`` runs do not show. The whole CI run of
    commit f8b057f took 1366 s and 143.9 CPU minutes, with ``blocks`` still 1.1 CPU minutes over
    its cap at ff (11.13); that of commit d2cebc9 took 1273 s and 140.0 CPU minutes, with
    ``blocks`` at 9.47 at ff, inside its cap by 5 %.

    The cause of the load is the benches' own: signoff runs up to eight benches side by side, one
    core each, and ``blocks`` runs six decks at once, ``tuning`` and ``gain`` three and ``loop``
    two, so that up to about thirty ngspice runs shared the eight cores. ``blocks`` at ff took
    7.28 CPU minutes in a ``signoff sim`` run of commit d2cebc9's tree alone on the machine, and
    1, 8, 16 and 40 copies of one divider deck run at once took 8.14, 8.20, 8.76 and 9.68 CPU
    seconds each: the cores themselves do not slow down when all eight are busy, but a core shared
    by several runs does. Every ngspice run of the project's benches now takes one of as many
    slots as the machine has cores, in the order in which the runs asked, before it starts
    (``benches/spice.py``, ``CoreSlot``); a bench's decks and figures are unchanged.

    Merging the supply-step run into ``gain_1`` of ``blocks`` (the middle band once more, stepped)
    was tried and taken back: it saved 6 % of ``blocks`` at ff, but ``vmid`` is read over the
    whole run, so the stepped supply moved it by 1.8 mV and every gain with it, and the step read
    after band 0 instead of after the same band gave −1.455 % against −1.187 % at ff.

Extraction order moved the loop's figures
    Magic writes the merged extraction's elements in a new order on every run. Two builds of the
    same tree gave the locked cycles' first error as 8.23 and 13.05 ps at ff, and the ring's band
    0 at ss as 821.41 and 821.42 MHz, because ngspice's matrix is ordered by the netlist.
    ``layout/merged_netlist.py`` now sorts the elements by nets and values and numbers them afresh,
    and two runs of ``make merged`` give the same file.
