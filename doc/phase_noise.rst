Phase noise estimate
====================

The loop's phase noise is estimated by source from the ring's impulse sensitivity function (ISF),
the device noise at bias points of the ring's cycle and the loop's transfer functions. The jitter
is integrated from 10 kHz to 25 MHz. Every figure here is an estimate, because ngspice has no
periodic noise analysis and the cyclostationary noise is assembled in ``model/noise_budget.py``
from ordinary transient and ``.noise`` runs.

Loop model
----------

``model/loop.py`` holds the linear loop. The pump gain is Icp/2π, the filter is R in series with
C1 with C2 across both, and the oscillator adds 2π·Kvco/s::

    Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2)))
    G(s) = Icp·Z(s)·Kvco / (N·s)
    H(s) = G/(1 + G)        output phase over N times the reference phase
    E(s) = 1/(1 + G)        output phase over the free-running oscillator's phase

The bandwidth is the highest frequency at which the magnitude of H falls through −3 dB, and the
peaking is its maximum. ``spread`` takes every band's Kvco and every N and returns the least and greatest
bandwidth and the worst peaking.

.. list-table:: Nominal loop (Icp 20 µA, Kvco 400 MHz/V, N 14, R 11 kΩ, C1 86 pF, C2 2.4 pF)
   :header-rows: 1

   * - Figure
     - Value
   * - crossover
     - 0.98 MHz
   * - −3 dB bandwidth
     - 1.33 MHz
   * - peaking
     - 1.04 dB
   * - phase margin
     - 71.3°
   * - zero, pole
     - 168 kHz, 6.20 MHz

Impulse sensitivity function
----------------------------

``benches/decks/isf_ring.sp`` runs the ring, vtoi and bias with eight loaded phase buffers at a
middle band and vctrl = vmid. The ring's four stage rails (rp0..rp3, rn0..rn3) are internal nodes
of the ring, so the budget writes the ring's subcircuit again as ``ring_rails`` with the rails as
ports. The band bits are fields filled from the caller's ``band_fields``, so a wider bank needs no
change to the deck.

After 35 ns of settling, 40 charge kicks of 2 fC (20 ps current pulses) are placed one in each slot
of two ring cycles: 20 into n0 and 10 into each rail of stage 0. The kick phases are spread in
equal shares of the node's ISF period, which holds while the frequency passed in (``ring_hz``) is
within about 1 % of the ring's. The transient is run twice with kicks of opposite sign. The
difference of the two runs' edge times is twice the summed delay of the kicks so far, so the
settling drift, the time-step pattern and the even orders of the kick cancel. Edges less than 0.6
cycle after a kick are left out. Each kick gives one sample of its node's ISF (rad/C), and the ISF
is interpolated linearly and periodically between the samples. A rail feeds both sides of its
stage, so its ISF is folded over half a cycle.

The ISF of every other ring node and rail follows from the measured delays of the node's edges
after n0 and of each stage's input after stage 0. The cycle mean of a rail's ISF is its dφ/dt per
ampere of steady current, so the rail's dF/dI is that mean over 2π.

Device noise
------------

``benches/decks/noise_ring.sp`` takes 16 snapshots of the cycle before the first kick. At each one
the eight ring nodes and eight rails are held by sources at their snapshot voltages, vtoi and bias
run free, and vctrl is held quiet at vmid because the filter's and pump's noise are counted apart.
The ``.noise`` output is the sum of the currents injected into the held nodes, each weighted by
its node's ISF at that phase, so it is the phase rate dφ/dt in rad/s, and ngspice splits it by
device and by flicker. White noise is averaged in power over the snapshots. Flicker is slow, so it
is averaged in amplitude with the sign of the device's weight (the source node's ISF less the drain
node's), which gives the coherent cycle mean. The noise of vtoi, the bias block and every mirror
that sets the ring's current reaches the rails as a current and so takes the rails' dF/dI.

As a check, the ratio of output to input noise at vctrl is the tuning gain that these weights
imply (``kvco_from_isf_mhz_per_v``). It reads 256, 175 and 361 MHz/V at tt, ss and ff, against
318, 216 and 482 MHz/V from the Kvco/f that the first loop's tuning runs measured in band 8 (0.50,
0.46 and 0.52 per volt) at the ISF runs' frequencies, so the current-setting sources may read up
to 2.5 dB low.

``benches/decks/noise_pump.sp`` holds vctrl at vmid with both pump switches on, as during the reset
pulse in lock. The pump's white noise is scaled by the on-time share of the reference period and its
flicker by that share squared, because the sources are steered to vctrl only during the pulse. The
budget takes an on-time of 0.5 ns unless the caller passes the measured reset pulse.

Shaping by the loop
-------------------

.. list-table::
   :header-rows: 1

   * - Source
     - Input
     - Transfer to the output phase
   * - oscillator (ring, vtoi, bias)
     - S\ :sub:`ω` / (2πf)², referred to f0 by (f0/f\ :sub:`ring`)²
     - \|E\|²
   * - pump
     - current PSD with both switches on, by the on-time share
     - \|2π·N·H/Icp\|²
   * - filter resistor
     - 4kTR in series with R, reaching vctrl through C1/(C1 + C2)/(1 + sRC1C2/(C1 + C2))
     - \|Kvco/f\|²·\|E\|²
   * - reference
     - −140 dBc/Hz at 10 kHz falling 10 dB a decade to a −150 dBc/Hz floor
     - \|N·H\|²

The jitter is evaluated at every N from 12 to 16 with Kvco/f held at its measured value, which keeps
the loop gain the same, and at the gain end: 600 MHz, N = 12, 0.65 times the loop gain. The divider,
the PFD and the phase buffers are not in the budget.

Results
-------

The blocks bench runs the budget at each corner in the middle band (code 16) at vmid, with that
corner's own pump current, filter, Kvco and reset pulse. The figures below come from
``signoff sim signoff/laoquad.toml blocks --corner C`` on the schematic of commit e65df2b, the ring
with its two starving pairs (``doc/failures.rst``, "Jitter with the two-path starving current
(attempt 4)"). Every figure is an estimate.

On the drawn ring's merged extraction (the same runs on the tree of the commit that puts the drawn
ring in the loop, with the phase buffer resized) the estimate at the gain end is 11.26, 12.72 and
8.48 ps at tt, ss and ff, of which vtoi gives 10.39, 11.60 and 7.74 ps. The ring's devices are then
classed by their kit model and terminal nets, not by name: inverters (1.35, 2.23 and 1.13 ps),
starving devices of the tuning pair (1.62, 1.64 and 1.38 ps), the fixed pair (1.92, 1.91 and
1.66 ps), its steering switches (under 0.1 ps) and the bank's switches (under 0.001 ps). A class
that comes back empty fails the run. The table below and the plot are those of the schematic.

.. list-table:: Estimate by corner
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ring frequency in the ISF runs (MHz)
     - 594.0
     - 447.4
     - 796.9
   * - integrated jitter, every N from 12 to 16 (ps)
     - 8.21
     - 10.61
     - 6.64
   * - integrated jitter at the gain end, ``jitter_ps`` (ps)
     - 10.54
     - 13.49
     - 8.61
   * - L(1 MHz), ring, vtoi and bias, referred to 600 MHz (dBc/Hz)
     - −95.3
     - −93.6
     - −96.6
   * - L(1 MHz), ring devices alone, referred to 600 MHz (dBc/Hz)
     - −107.3
     - −105.8
     - −107.9
   * - 1/f³ corner of the oscillator (kHz)
     - 2.3
     - 1.4
     - 3.7
   * - dF/dI of a header rail (MHz/µA)
     - 0.048
     - 0.052
     - 0.045
   * - dF/dI of a footer rail (MHz/µA)
     - −0.068
     - −0.059
     - −0.073
   * - CPU of the decks (s)
     - 179
     - 168
     - 199

.. list-table:: Jitter by source at the gain end (ps)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - vtoi
     - 9.70
     - 12.38
     - 7.90
   * - bias
     - 2.42
     - 3.13
     - 1.94
   * - ring fixed pair
     - 1.76
     - 1.91
     - 1.61
   * - filter resistor
     - 1.72
     - 2.26
     - 1.34
   * - ring starving devices (tuning pair)
     - 1.49
     - 1.64
     - 1.34
   * - ring inverters
     - 1.39
     - 2.33
     - 1.11
   * - pump
     - 1.02
     - 1.45
     - 0.75
   * - reference
     - 0.20
     - 0.19
     - 0.21
   * - ring steering switches
     - 0.09
     - 0.13
     - 0.06

The sources add in power. The fixed pair has about 0.62 of the ring's starving width, fed from its own
diodes behind 3 kHz filters, so above 10 kHz only its own channel noise reaches the ring, and it
gives 1.6 to 1.9 ps. The tuning pair carries the rest from vtoi, whose relative noise still becomes
the ring's: vtoi's output is the difference of its fold source and the degenerated pair's current,
so the white noise of both lands on the smaller tuning current. The ring's own devices meet the
−101 dBc/Hz budget at every corner. The row (12 ps) is met at tt and ff and missed at ss, and
stays on the pending list.

The ring's own figures carry the ISF's sampling. Two ff runs of an earlier design whose kicks landed
at slightly different phases gave ring-inverter shares of 3.3 and 5.9 ps, while the vtoi and bias
shares moved by 3 %.

.. image:: phase_noise.png

The plot is drawn by ``noise_budget.plot`` from the table ``phase_noise.txt`` that the blocks run at
tt on commit e65df2b left in its run folder.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``loop.loop_figures(icp, r, c1, c2, kvco_hz_per_v, n, fref=50e6)``
     - its inputs and ``crossover_mhz``, ``bandwidth_mhz``, ``peaking_db``, ``phase_margin_deg``,
       ``zero_khz``, ``pole_mhz``
   * - ``loop.spread(icp, r, c1, c2, kvcos, ratios, fref=50e6)``
     - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``, ``peaking_db``, ``phase_margin_min_deg`` and
       the three extreme cases
   * - ``noise_budget.estimate(context, band_fields, loop, ring_hz=None, ratios=range(12, 17),
       gain_end=0.65, low_end_hz=600e6, pump_on=0.5e-9)``
     - ``jitter_ps`` (worst case), ``jitter_gain_end_ps``, ``jitter_n12_ps`` to ``jitter_n16_ps``,
       ``share_<source>_ps``, ``ring_l1mhz_dbc``, ``ring_core_l1mhz_dbc``,
       ``flicker_corner_khz``, ``ring_mhz``, ``dfdi_header_mhz_per_ua``,
       ``dfdi_footer_mhz_per_ua``, ``kvco_from_isf_mhz_per_v``, ``noise_cpu_s``, the CPU of each
       deck and the fit checks ``isf_scatter_ps`` and ``isf_widest_gap``

``context`` is a ``benches.spice.Context``, whose header, netlist and run folder the decks use.
``band_fields`` maps each band port of the ring (``b0``, ``b1`` and so on) to 0 or 1 and must name
exactly the ring's band ports. ``loop`` carries ``icp``, ``r``, ``c1``, ``c2``, ``kvco_hz_per_v``
and ``n`` at the corner, as ``loop_figures`` returns them. ``ring_hz`` should be the tuning run's
frequency of that band at vmid, and without it a short run of its own measures it. ``pump_on`` is
the PFD's reset pulse. The run folder receives ``phase_noise.txt`` (phase noise by source and the
free-running oscillator, dBc/Hz, at 36 offsets) and ``noise_devices.txt`` (every oscillator
device's phase-rate PSD). A failed run, a missing or garbled output, a device sum that misses the
total and a nan all raise.
