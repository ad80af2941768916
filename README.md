# Laoquad

Laoquad is an eight-phase receive-clock PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference
by N = 12 to 16 and delivers eight phases, 45° apart, at 600 to 800 MHz to the data and edge
samplers of four 3.2 Gb/s serial lanes. The oscillator is a four-stage pseudo-differential ring of
current-starved inverters with cross-coupled assist inverters and a 4-bit capacitor bank on every
node. The loop is an integer-N charge-pump loop with a passive second-order filter and a bandwidth
near 1.3 MHz.

The loop bandwidth is set by ratios. The ring's current is I0 + gm·(vctrl − vmid), where I0 and the
pump current come from one k·VDD/R reference and gm from a degeneration resistor of the filter's own
poly. Kvco/f = gm/I0 is then the same in every band, and the crossover Icp·R·Kvco/N depends on
resistor and current ratios and on fref, not on the band, N, VDD or the absolute R and C.

## Block diagram

```
 ref ──► pfd ══up/dn══► cp ──vctrl──┬── lpf (R, C1, C2)
          ▲   └─wide──► logic        ├──► vtoi ══vpg/vng══► ring + bank ══► pbuf x8 ──► p0..p7 (100 fF)
          │                          │          b0..b3 ──►                      └─aux─► div, monitor load
          └──────── fb ◄── div ◄── aux of pbuf 0
 bias ──► icp, iring, vmid
```

| block | cell | contents |
|---|---|---|
| ring | `cells/ring.sch` | four pseudo-differential current-starved stages, assist inverters, 4-bit MIM bank on all eight nodes, start switches |
| vtoi | `cells/vtoi.sch` | vctrl to the ring's starving gate voltages, I = I0 + gm·(vctrl − vmid) |
| bias | `cells/bias.sch` | k·VDD/R reference with start-up and a zero-TC resistor, Icp, I0 and vmid |
| cp | `cells/cp.sch` | current-steering pump with a replica amplifier and a preset path from vmid |
| lpf | `cells/lpf.sch` | 11 kΩ poly resistor, 86 pF and 2.4 pF MIM capacitors |
| pfd | `cells/pfd.sch` | tri-state PFD of kit flip-flops with a reset delay, `wide` flag from up XOR dn |
| div | `cells/div.sch` | TSPC ÷2/3 prescaler, program and swallow counters, N = 12 to 16 |
| pbuf | `cells/pbuf.sch` | phase buffer, main output into 100 fF and an auxiliary output |
| divdummy, monload | `cells/divdummy.sch`, `cells/monload.sch` | the divider's input load and the monitor's future input load, on every auxiliary output |

The whole analog IP is the subcircuit `laoquad` in `spice/laoquad.sp`.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref | in | 50 MHz reference, logic levels |
| en_bias | in | references, vtoi and pump on |
| en_ring | in | releases the ring from its start switches |
| rstn | in | divider and PFD reset, active low |
| preset | in | holds vctrl at vmid with the pump off |
| b0..b3 | in | band code, 0 (bank empty, fastest) to 15 |
| r0..r2 | in | ratio code, N = 12 + code, codes 0 to 4 |
| p0..p7 | out | the eight phases, 45° apart, each for a 100 fF load |
| wide | out | high for the reference cycle after one whose phase error exceeded the lock window |
| vctrl | out | control voltage, for observation only |

The control logic that sequences these inputs is not built yet.
`spice/laoquad_split.sp` replaces the ring, phase buffers and divider by the behavioural oscillator
and divider of `spice/vco_behavioural.sp`, for settling runs at corners where the whole transistor
deck is too slow.

## Results

Every figure here comes from the schematic (transistors with junction areas and estimated wire
loads), since nothing is drawn yet. Unless marked otherwise, each comes from one whole CI run
(`.ci/run` in a fresh clone, `signoff run signoff/laoquad.toml`, verdict SIGNOFF OPEN), which prints
every figure at tt, ss and ff. The model's rows (bandwidth, peaking, jitter, cold start, agreement)
and the logic's rows are not built yet.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 384 MHz | 281 MHz | 568 MHz | blocks |
| range_high | ≥ 800 MHz | 1226 MHz | 994 MHz | 1602 MHz | blocks |
| band_overlap | ≥ 10 % | 80 % | 72 % | 90 % | blocks |
| reference_spur | ≤ −35 dBc | −72.5 dBc | −77.8 dBc | −67.1 dBc | blocks |
| phase_spacing | ≤ 10 ps | 10.62 ps, worst of 20 mismatch samples (unmet) | | | ring |
| static_phase_error | ≤ 80 ps at ss | 80.6 ps (not judged) | not printed: the bench stopped (unmet) | not printed | loop |
| power | ≤ 14 mW at tt | 7.66 mW at 800 MHz, outputs loaded | | | loop |
| lock_typical | locked at tt | locked | | | loop |
| lock | locked at every corner | locked | not locked within 3 µs (unmet) | not printed: the bench stopped (unmet) | loop |

The closed loop on transistors at tt reached the 0.3 ns lock window 1.84 µs after a 2 ns phase step
from the preset band (9) and vmid, and held it to 3 µs, with the fb frequency 186 ppm from the
reference over the last microsecond. The same step with the behavioural ring and divider reached the
window at 1.92 µs. The ten cycles at N = 16 started in lock counted 16 ring cycles in every fb period,
and the pump's net correction had the sign of the phase error on all 10 judged cycles. The settling
run took 28.9 CPU minutes, under the 30 minutes that would call for the behavioural ring and divider,
and the whole bench 62.9.

![ring tuning curves at tt](doc/tuning.png)

![closed-loop settling at tt](doc/lock.png)

Both plots are drawn by `doc/plots.py` from the run folders of the CI run above (blocks and loop at
tt, schematic). The phase error in the lower plot is fb's rising edge less the nearest reference
edge at the PFD inputs, and the band is the 0.3 ns lock window.

Supporting figures (blocks, CI run):

| figure | tt | ss | ff | plan |
|---|---|---|---|---|
| Kvco/f at vmid, band 8 | 0.50/V | 0.46/V | 0.52/V | 0.57/V |
| least Kvco/f across the window, bands 0, 8, 15 | 0.375/V | 0.320/V | 0.417/V | ≥ 0.50/V |
| drift of band 8 at fixed vctrl, −40 to 125 °C | 3.2 % | 4.9 % | 9.5 % | ≤ 4 % |
| largest band step | 7.9 % | 9.5 % | 6.1 % | ≤ 12 % |
| pump current, up/down mismatch | 20.0 µA, 0.01 % | 16.0 µA, 0.04 % | 24.9 µA, 0.02 % | 20 µA, ≤ 3 % |
| PFD reset pulse | 366 ps | 504 ps | 272 ps | 0.15 to 0.7 ns |
| `wide` threshold, fb late / early | 425 / 375 ps | 475 / 425 ps | 325 / 325 ps | 0.3 to 0.5 ns |
| divider, every N at the ring's fastest frequency | right at 1226 MHz | right at 994 MHz | right at 1602 MHz | |
| bias start-up, preset settling | 199, 188 ns | 273, 279 ns | 147, 123 ns | ≤ 1000, ≤ 500 ns |
| ring start-up from enable | 32 ns | 38 ns | 26 ns | |

Known shortfalls of this first loop, each on the pending list or in `doc/failures.rst`: the ring's
frequency spreads about 2:1 between ss and ff because its current follows the corner's resistors,
so the band plan does not cover N = 12 near vmid at ff; the zero-TC resistor mix was replaced by
high_po after xhigh_po gave false DC solutions, and the drift at ff is 9.5 %; Kvco/f falls below the
plan's 0.50/V at the window's ends; the PFD and pump offset grows with vctrl and with mismatch; the
loop bench stopped at ss in its behavioural comparison run and at ff in its own analysis.

## Using it

| command | what it does |
|---|---|
| `make loop` | builds the netlists and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run signoff/laoquad.toml` |

The project needs ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest,
and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which CI prints. `.ci/run` installs what CI needs and calls `make test`.

A whole CI run (`.ci/run`) took 75 minutes on 8 cores. The loop bench takes about an hour a corner,
mostly in series, and the blocks bench about 45 CPU minutes a corner.

## Verification

| bench | kind | figures |
|---|---|---|
| `blocks` | `benches/characterise.py blocks` | tuning curves of all 16 bands, range, band overlap, drift from −40 to 125 °C, Kvco/f across the window, pump currents and mismatch, reference spur, PFD reset pulse and `wide` sweep, divider count at every N, bias start-up, preset settling and ring start-up |
| `loop` | `benches/characterise.py loop` | band search, the closed loop at N = 12 from the preset band with a 2 ns phase error, ten cycles at N = 16 started in lock (count, sign of the correction, power), CPU time |
| `ring` | `benches/ring.sp` | adjacent-phase spacing error of the loaded outputs, 20 mismatch samples |

The loop is in lock when, over the last 1 µs, the fb frequency is within 0.1 % of the reference and
the phase error at the PFD inputs is inside the 0.3 ns lock window on every reference cycle. Once the
control logic exists, its lock detector takes over this judgement in the run.

Every figure names its source: these are all schematic figures (transistors with junction areas and
estimated wire loads), since nothing is drawn yet. The behavioural oscillator is used only where
`settling_run` says so.
