# Laoquad

Laoquad is an eight-phase receive-clock PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference
by N = 12 to 16 and delivers eight phases, 45° apart, at 600 to 800 MHz to the data and edge
samplers of four 3.2 Gb/s serial lanes. The oscillator is a four-stage pseudo-differential ring of
current-starved inverters with cross-coupled assist inverters and a 5-bit capacitor bank on every
node. The loop is an integer-N charge-pump loop with a passive second-order filter and a bandwidth
near 1.3 MHz.

The loop bandwidth is set by ratios. The ring's current is I0 + gm·(vctrl − vmid), where I0 and the
pump current come from one k·VDD/R reference and gm from a degeneration resistor of the filter's own
poly. Kvco/f = gm/I0 is then the same in every band, and the crossover Icp·R·Kvco/N depends on
resistor and current ratios and on fref, not on the band, N, VDD or the absolute R and C.

## Quick start

```
make lock
make test
```

Both commands first check that the tools and the SKY130 kit are present and install the Python
packages that are missing (`make setup`), then netlist the cells, extract the drawn ring and build
the logic. `make lock` runs the loop at tt as the split settling run: a band search on the drawn
ring's extraction at vmid, then
N = 12 from the searched band with a 2 ns phase step, the behavioural ring and divider with the
transistor pump, PFD, filter, vtoi and bias, and the logic's lock detector through `d_cosim`. It
prints the lock figures and draws the lock transient in `build/dev/lock-tt/lock.png`. On the cells
of commit 82e8266 it chose band 15, the detector asserted lock 1.54 µs after the step and the phase
error settled at −19.7 ps, in 12.3 CPU minutes (15 minutes of wall time, the band search and the
settling run one after the other, with other runs sharing the machine). `make test` is the whole of
CI: the project's tests, then `signoff run` on both configurations, about 35 minutes on 8 cores.
`make loop` is the same settling on the whole transistor IP, about 140 CPU minutes.

## Block diagram

```
 ref ──► pfd ══up/dn══► cp ──vctrl──┬── lpf (R, C1, C2)
          ▲   └─wide──► logic        ├──► vtoi ══vpg/vng══► ring + bank ══► pbuf x8 ──► p0..p7 (100 fF)
          │                          │          b0..b4 ──►                      └─aux─► div, monitor load
          └──────── fb ◄── div ◄── aux of pbuf 0
 bias ──► icp, iring, vmid
```

| block | cell | contents |
|---|---|---|
| ring | `cells/ring.sch`, drawn in `layout/ring.tcl` | four pseudo-differential current-starved stages with low-threshold nmos, assist inverters, two starving pairs a stage (a tuning pair on vpg/vng and a fixed pair on vpf/vnf, whose current is steered into a dummy stage while en_ring is low), 5-bit MIM bank on all eight nodes (one MIM and one switch a bit and node), start switches |
| vtoi | `cells/vtoi.sch` | vctrl to the tuning pair's gate voltages, I_T = I_T0 + gm·(vctrl − vmid), and the fixed pair's gates vpf and vnf, a copy of the bias current through their own diodes behind 2.4 MΩ filters under 3 kHz; the mirror gates filtered near 3 kHz and bypassed during start-up, with dummy switches that take back the bypass's charge; while en_ring is low the tuning gates are held at the rails and the output mirror's current is steered to vdd |
| bias | `cells/bias.sch` | k·VDD/R reference with start-up, its resistor 63 % generic_po and 37 % high_po for a flat ring frequency over temperature; Icp, I0 and vmid (9/19 of VDD) |
| cp | `cells/cp.sch` | current-steering pump with a replica amplifier and a preset path from vmid |
| lpf | `cells/lpf.sch` | 11 kΩ poly resistor, 86 pF and 2.4 pF MIM capacitors |
| pfd | `cells/pfd.sch` | tri-state PFD of its own static flip-flops with a reset delay, `wide` flag from the up/down pulse width against an RC sensed by an lvt inverter |
| div | `cells/div.sch` | TSPC ÷2/3 prescaler, program and swallow counters, N = 12 to 16 |
| pbuf | `cells/pbuf.sch` | phase buffer, its first stage tripping at the ring's mid-swing, main output into 100 fF and an auxiliary output |
| divdummy, monload | `cells/divdummy.sch`, `cells/monload.sch` | the divider's input load and the monitor's future input load, on every auxiliary output |

The whole analog IP is the subcircuit `laoquad` in `spice/laoquad.sp`.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref | in | 50 MHz reference, logic levels |
| en_bias | in | references, vtoi and pump on |
| en_ring | in | releases the ring from its hold (tuning gates at the rails, fixed current steered into the dummy stage, start switches on) |
| rstn | in | divider and PFD reset, active low |
| preset | in | holds vctrl at vmid with the pump off |
| b0..b4 | in | band code, 0 (bank empty, fastest) to 31 |
| r0..r2 | in | ratio code, N = 12 + code, codes 0 to 4 |
| p0..p7 | out | the eight phases, 45° apart, each for a 100 fF load |
| wide | out | high for the reference cycle after one whose phase error exceeded the lock window |
| vctrl | out | control voltage, for observation only |

The control logic that sequences these inputs is the SystemVerilog in `rtl/` (top `laoquad_ctrl`),
described with its ports, registers and states in `doc/logic.rst`. The real-number model around it
is in `model/`, and the loop model and noise budget in `model/loop.py` and `model/noise_budget.py`
(`doc/phase_noise.rst`).
`spice/laoquad_split.sp` replaces the ring, phase buffers and divider by the behavioural oscillator
and divider of `spice/vco_behavioural.sp`, for settling runs at corners where the whole transistor
deck is too slow.

## Results

The figures of record are those of the whole CI run (`.ci/run`, which runs `signoff run` on
`signoff/laoquad.toml` and `signoff/ring.toml`), which prints every row at tt, ss and ff into
`build/signoff/*/report.json`. The drawn ring is in the models configuration: every bench that
holds the ring simulates Magic's merged extraction of its layout (`make merged`, capacitance only),
and `phase_spacing` is judged on signoff's own extraction of the same layout. Every other block is
simulated from its schematic.

The table gives `signoff sim` runs of one bench at one corner on the tree of the commit that puts
the drawn ring into the loop, several benches at a time on 8 cores. A source marked "extracted" has
the ring from its extracted layout and the other blocks from their schematics. The `offset` row
gives its 30 samples at ss in the whole CI run of commit 84302d2, whose pump, PFD and bias are those
of this tree, and the logic bench and flow rows the runs of those benches on commit cd3672d. Figures
over the window, or at its ends, take vctrl from 0.50 to 1.20 V, the window that the plan sets
for the pump's compliance at 1.71 V (Laoquad architecture, section Frequency plan and loop).

| figure | tt | ss | ff | row or plan | run, source |
|---|---|---|---|---|---|
| band 0 / 31 at vmid (MHz) | 1033 / 401 | 822 / 289 | 1303 / 563 | plan ≥ 830 at ss (unmet), ≤ 580 at ff | `blocks`, extracted |
| range, lowest / highest over the bands (MHz) | 319 / 1210 | 232 / 955 | 446 / 1525 | ≤ 600 / ≥ 800 | `tuning`, extracted |
| band overlap, largest band step | 87.4 %, 5.6 % | 85.6 %, 5.9 % | 88.1 %, 5.7 % | ≥ 10 % | `tuning`, extracted |
| bank step at a carry, monotonic | 5.6 %, yes | 5.8 %, yes | 5.7 %, yes | ≤ 10 % | `bank`, extracted |
| reference spur | −75.4 dBc | −79.5 dBc | −72.0 dBc | ≤ −35 dBc | `tuning` (pump ripple and Kvco), extracted |
| Kvco/f across the window, bands 0, 16, 31 (/V) | 0.40 to 0.70 | 0.30 to 0.84 | 0.49 to 0.60 | plan ≥ 0.50 (unmet) | `blocks`, extracted |
| drift at band 16 and vmid, −40 to 125 °C | 0.94 % | 2.31 % | 2.91 % | plan ≤ 4 % | `blocks`, extracted |
| bandwidth over every band and N (MHz) | 1.16 to 2.09 | 0.77 to 2.34 | 1.52 to 1.87 | 0.7 to 2.5 | `blocks`, model from the extracted ring's gain |
| peaking | 1.15 dB | 1.26 dB | 1.18 dB | ≤ 2 dB | same |
| cold start to lock, worst N | 10.63 µs | 11.39 µs | 10.41 µs | ≤ 15 µs | `blocks`, model with the logic and the extracted ring's start from its hold |
| jitter, 10 kHz to 25 MHz, gain end | 11.26 ps | 12.72 ps | 8.48 ps | ≤ 12 ps (unmet at ss, pending) | `blocks`, noise budget (estimate) |
| of which vtoi / fixed pair / ring inverters / starving devices / bias | 10.39 / 1.92 / 1.35 / 1.62 / 2.58 ps | 11.60 / 1.91 / 2.23 / 1.64 / 2.89 ps | 7.74 / 1.66 / 1.13 / 1.38 / 1.88 ps | | same |
| `wide` thresholds at both temperature ends | 375 to 425 ps | 425 ps | 325 to 375 ps | 300 to 500 ps | `blocks`, schematic |
| starving gates settled after enable, both temperature ends | 1357 ns | 1552 ns | 1202 ns | ≤ 1920 ns | `blocks`, schematic |
| ring start from en_ring's release after a 5 ns pulse, band 16 at vmid, −40 / 125 °C | 32.3 / 34.7 ns | 36.6 / 41.4 ns | 26.9 / 31.1 ns | plan ≤ 100 ns | `blocks`, extracted |
| ring current while held, −40 / 125 °C, without the dummy stage | 17.9 / 28.8 µA | 10.9 / 16.0 µA | 28.3 / 50.0 µA | plan ≤ 50 µA | `blocks`, extracted |
| fixed current in the dummy stage while held, −40 / 125 °C | 1.43 / 1.57 mA | 0.79 / 1.09 mA | 2.19 / 2.13 mA | | `blocks`, extracted |
| fixed pair's gate step across the release, −40 / 125 °C | 2.62 / 0.72 mV | 4.77 / 1.67 mV | 1.26 / 0.79 mV | plan ≤ 0.5 mV (unmet) | `blocks`, extracted |
| held ring node farthest from its rail, share of vdd | 58.4 % | 56.8 % | 62.0 % | plan ≤ 10 % (unmet) | `blocks`, extracted |
| ring frequency step for a 50 mV supply step in 1 ns, band 16 at fixed vctrl = vmid | −1.41 % | −1.62 % | −1.19 % | plan ≤ 0.2 % (unmet) | `blocks`, extracted |
| power in band 16 at vmid: ring / vtoi / bias / phase buffers (mW) | 4.42 / 1.91 / 0.13 / 3.74 | 3.21 / 1.41 / 0.10 / 2.57 | 6.19 / 2.54 / 0.18 / 5.53 | plan at tt: ring ≤ 5.2, vtoi and bias ≤ 1.8 (unmet) | `blocks`, extracted |
| split settling, N = 12, 2 ns step: detector asserted | 2.58 µs | 3.32 µs | 2.32 µs | | `loop`, behavioural ring with transistor pump, PFD, filter, vtoi and bias |
| the model on the same step: difference | 7.4 % | 9.0 % | 6.3 % | ≤ 20 % | `loop`, model against the split run |
| pump and PFD offset over the window, nominal | 2.9 ps | 4.6 ps | 2.5 ps | | `loop`, schematic |
| static phase error (nominal offsets and the split run's settled error) | 19.8 ps | 25.8 ps | 12.6 ps | ≤ 80 ps at ss | `loop`, schematic |
| static phase error under mismatch, worst of 30 samples | | 35.13 ps | | ≤ 80 ps | `offset`, schematic |
| ten cycles at N = 16 from lock: counts, first / last cycle's error, slope of the net pulse | 16, +9.8 / −26.0 ps, 1.05 | 16, +9.3 / −79.9 ps, 1.04 | 16, +7.9 / −9.9 ps, 1.19 | | `loop`, whole transistor IP, extracted |
| power in lock at 16 times the reference | 12.5 mW | 10.5 mW | 15.3 mW | ≤ 14 mW at tt | `loop`, whole transistor IP, extracted |
| spacing error, worst of 20 fixed-seed samples (sigma) | 6.41 ps (1.34) | 9.19 ps (1.99) | 4.77 ps (0.99) | ≤ 10 ps | `ring`, signoff's own extraction |
| the same at the ring nodes | 5.05 ps (0.92) | 6.37 ps (1.22) | 3.85 ps (0.67) | | same |
| duty of p0 to p7, every band at vmid | 50.25 to 50.79 % | 50.05 to 50.58 % | 51.00 to 51.59 % | 50 ± 2 % | `duty`, extracted |
| logic bench | 56 cases, 0 failures, 0 unknown outputs after reset | | | | `logic` |
| logic routed, violations after detailed routing | 0 | | | 0 | `flow`, OpenROAD flow on sky130hd |
| logic routed, worst setup / hold slack (ns), slow and fast Liberty corners, 5 % derate | 0.79 / 0.086 | | | ≥ 0 / ≥ 0 | `flow`, the flow's extraction of the routed logic |

The `ring` run at ss was made in a second working tree holding the same cells and benches. The
rows of the `loop` bench come from the whole CI run of commit f8b057f, which holds the benches and
cells of this commit, with the ten locked cycles in two runs and the band search in two; the figures
of the other benches in that run are those of the table. The static phase error row
(≤ 80 ps, judged at ss) takes the worst of the nominal offsets and the split run's settled error,
which at ss was −25.8 ps. The offset under mismatch has its own row, judged on each of 30
fixed-seed samples of the `offset` bench at ss (`doc/failures.rst`, "Static phase error under
mismatch at ss"); its cells did not change with the drawn ring.

The ten locked cycles at N = 16 start within about 10 ps of lock (`doc/failures.rst`, "Locked
cycles far from lock"). After the first cycle the error falls by about 10 ps a cycle at ss, 4 ps
at tt and 2 ps at ff, although the reference runs at 16 times the ring's own settled rate. The
fall has the sign of the whole transistor IP's static phase error (about −50 ps at tt and ss,
below), toward which the loop pulls. Every cycle counts 16 ring edges, and the detector's net pulse
follows the error at a slope near 1.

The jitter estimate is met at tt and ff and missed at ss (12.72 ps), where vtoi's tuning output
gives 11.60 ps (`doc/phase_noise.rst`), so the row stays on the pending list with its four attempts.
The noise budget classes the ring's devices by model and terminal nets into inverters, starving
devices, fixed pair, steering switches and bank, so that each class's flicker keeps its sign on the
extraction. Kvco/f spans 0.30 to 0.84 /V across the window at ss, because band 0 at the window's top
runs into the limit of its inverters, against the plan's 0.50 /V. The least bandwidth at ss is
0.77 MHz against the 0.7 MHz row. The power in lock at tt is 12.5 mW. While en_ring is low the fixed
current (0.8 to 2.2 mA over the corners) flows through the dummy stage. The fixed pair's gates move
by up to 4.8 mV across the release against the plan's 0.5 mV, and the held ring leaves n4 at 57 to
62 % of the supply from its rail (findings 29 and 36 of `doc/design_review.rst`). The ring's
frequency steps by −1.2 to −1.6 % for a 50 mV supply step at fixed vctrl, against the plan's 0.2 %,
because its starving devices run in triode (finding 35). `make supply` makes that step while locked
at N = 16 at tt on the whole transistor IP, 1.2 µs into a run started in lock as the loop bench's
locked cycles are. On the tree of the commit that puts the loop bench in fewer runs, with the drawn
ring's merged extraction, it locked in band 6 at 0.8446 V with the reference at 49.9776 MHz, and
took 35.4 CPU minutes on one core. The phase error went from −31.7 ps before the step to
+962.4 ps after it, `wide` was high for 13 consecutive reference cycles, which the logic reads as
lost lock, the error was 52.4 ps 2 µs after the step, inside the plan's 100 ps, and vctrl rose by
6.5 mV. On the ring's schematic the same run had given +1036 ps, 15 cycles and 47 ps. The crossings of supply, temperature and passives (`make crossings`, run on these cells with
the merged extraction) are in `doc/crossings.rst`: every block passes its own limits there, but
band 0 at vmid at ss, 1.71 V and −40 °C reads 791.2 MHz, under the 800 MHz that `ring_fmax` asks at
ss, and is listed as `fmax_margin`.

The whole transistor settling run (`make loop`: every analog block on transistors, the ring from its
merged extraction and the divider included, with the logic's lock detector through `d_cosim`), N = 12
from the searched band with a 2 ns phase step for 5 µs, ran on the cells of commit 5a7504a, which
have not changed since, at tt and at ss (`python3 benches/characterise.py settle --corner ss`).

| whole transistor settling | tt | ss |
|---|---|---|
| band, detector asserted after the step | 14, 2.52 µs | 7, 2.72 µs |
| fb against N·fref over the last microsecond | −8.0 ppm | +23.6 ppm |
| settled phase error (tail fit over the last 3 µs), mean of the last microsecond | −50.4 ps, −57.9 ps | −54.5 ps, −31.4 ps |
| split run at the same corner (`loop` bench) | −19.8 ps | −25.8 ps |
| CPU minutes on one core | 136.7 | 111.4 |

The detector held lock to the end of both runs. The settled errors above were read from the runs'
waveforms with the bench's own `measure.settled_error`. The static phase error row is judged on
the split run, which holds a behavioural ring and divider, and on the whole transistor IP the error
is about 30 ps larger at both corners, still inside the row's 80 ps. Its cause has not been found.
The last whole transistor run on the ring's schematic (commit 7703bee) had settled at −12.0 ps.

### The layout against the schematic

Every bench that holds the ring was run at tt with the ring's extraction (the runs of the table
above) and compared with the schematic, whose nodes carried estimated wire loads (42 fF a node, 58
and 21 fF on each stage's rp and rn). The schematic's figures are
those of the table in the README of commit da84020 (`signoff sim` runs on commit e65df2b). The
extracted figures are those of the table above, so they include the rescaled bank and the phase
buffer resized for `phase_spacing`, and the schematic's wire estimates have since been removed.

| figure at tt | schematic with wire estimates | extracted |
|---|---|---|
| band 0 / 31 at vmid | 1082 / 413 MHz | 1033 / 401 MHz |
| range, lowest / highest | 330 / 1256 MHz | 319 / 1210 MHz |
| band overlap, largest step | 88.9 %, 4.7 % | 87.4 %, 5.6 % |
| Kvco/f across the window | 0.37 to 0.70 /V | 0.40 to 0.70 /V |
| bandwidth, peaking | 1.07 to 2.08 MHz, 1.22 dB | 1.16 to 2.09 MHz, 1.15 dB |
| cold start | 10.27 µs | 10.63 µs |
| jitter estimate (vtoi share) | 10.54 ps (9.70 ps) | 11.26 ps (10.39 ps) |
| ring start −40 / 125 °C | 30.1 / 32.5 ns | 32.3 / 34.7 ns |
| fixed pair's gate step −40 / 125 °C | 1.69 / 2.17 mV | 2.62 / 0.72 mV |
| ring / buffer power in band 16 | 4.33 / 3.85 mW | 4.42 / 3.74 mW |
| static phase error | 17.4 ps | 19.7 ps |
| power in lock | 12.2 mW | 12.5 mW |
| spacing error, worst of 20 | 8.29 ps | 6.41 ps |
| duty | 48.4 to 49.6 % | 50.25 to 50.79 % |

Band 0 is 4.5 % slower on the extraction, 2.8 % of it from the phase buffer's larger first stage,
so the loop locks N = 16 in band 6 instead of band 7 at tt. The duty moved above 50 % with the
resized buffer. The wide thresholds and the starving gates' settling did not change, the supply
step moved by 0.03 % and the drift from 1.19 to 0.94 %.

### Two extractions of the ring

signoff's own extraction of the ring writes each finger as a device (548 in all) and costs 2.2 to
4 times the schematic on the same deck, which would have put CI near 440 CPU minutes. `make merged`
extracts the same GDS with Magic, capacitance only, with parallel fingers merged into one kit
device that carries both `m=N` and `mult=N` (166 devices), and `layout/merged_netlist.py` writes it
as the subcircuit `ring` in the schematic's port order. The models configuration takes it through
the ring's `extracted` key, and signoff checks it against the schematic. The spacing bench
instantiates the same drawing under the cell name `ring_fingers` (`make layout` writes both), which
signoff extracts finger by finger, because the spreads under mismatch of the two netlists were not
shown to agree on earlier cells, and that cause was not found.

| figure, ring deck of `signoff/ring.toml` | tt | ss | ff |
|---|---|---|---|
| band 0 at vmid, merged / signoff's own (MHz) | 1061.8 / 1060.8 | 843.45 / 842.54 | 1340.6 / 1339.5 |
| band 31 at vmid, merged / signoff's own (MHz) | 405.10 / 404.79 | 291.82 / 291.55 | 570.26 / 569.89 |
| CPU minutes, merged / signoff's own | 0.66 / 1.62 | 0.56 / 1.54 | 0.70 / 1.68 |

These were run with the rescaled bank and the phase buffer before its resizing (`signoff sim` of a
copy of `signoff/ring.toml` with the ring's `extracted` key, against `signoff run
signoff/ring.toml`). The merged netlist is within 0.11 % of signoff's own at every corner.

| spacing bench, 20 fixed-seed samples | tt | ss |
|---|---|---|
| merged: worst (sigma), ring nodes worst (sigma) | 8.03 ps (1.46), 5.83 ps (0.84) | 11.68 ps (2.13), 7.84 ps (1.06), 2 of 20 over 10 ps |
| signoff's own: worst (sigma), ring nodes worst (sigma) | 6.41 ps (1.34), 5.05 ps (0.92) | 9.19 ps (1.99), 6.37 ps (1.22) |
| CPU minutes a sample, merged / signoff's own | 0.31 to 0.46 / 0.76 to 1.18 | 0.27 to 0.41 / about 0.87 |

The merged runs took a copy of `signoff/laoquad.toml` whose spacing deck instantiates `ring`.
The sigmas now agree within 10 % at both corners, but the same seed draws different devices on
the two netlists, so their worst samples differ: at ss the merged netlist's worst two samples
exceed 10 ps. The spread at ss is dominated by the phase buffers (below), and the row's margin at
ss is small on either netlist. A single kit nfet with `m=4 mult=4` gave a current spread of 1.43 %
over 60 instances against 1.44 % for one device of the same total width, so the kit's mismatch
term does scale with `mult` as the merged netlist assumes.

### CPU and time

Each bench prints its `cpu_minutes`. The whole CI run of commit 711b2d9, the first with the drawn
ring in the loop (fresh clone beside `../shared`, empty HOME, 8 cores), was green in 2270 s and 239.5
CPU minutes, over the plan's 35 minutes and about 180 CPU minutes. In that run `tuning` took 11.6,
9.7 and 13.9 CPU minutes at tt, ss and ff, `blocks` 13.7, 11.9 and 15.5, `loop` 21.8, 18.7 and 26.2,
`duty` 2.8, 2.7 and 3.3, `bank` 1.2, 0.8 and 1.2, the spacing bench 18.6 for its 20 samples and
`offset` 15.7 for its 30, and the pump mirror fault reran `blocks` at every corner.

Since then the pump mirror fault is judged on the `gain` bench (0.9 to 1.5 CPU minutes
a corner). The loop bench's locked cycles take two runs instead of three, its band search reads
codes 31, 16 and 0 and then the pair around each target in two runs instead of four, and its
behavioural settling run takes a 200 ps maximum step, which moved the settled error by under
0.3 ps at ss and ff once `measure.settled_error` refines its time constant. `blocks` reads the
drift at each temperature end from that end's start-up run and counts two fb periods a ratio.
Magic writes the merged extraction's elements in a new order on every run, which moved the locked
cycles' first error by up to 5 ps between two builds of the same tree, so `layout/merged_netlist.py`
now sorts them by nets and values. `signoff sim` runs of one bench at one corner, with other runs sharing the machine, then gave:

| bench, CPU minutes | tt | ss | ff | plan's cap |
|---|---|---|---|---|
| `tuning` | 8.1 | 6.9 | 9.2 | 14 |
| `gain` | 1.5 | 0.9 | 1.4 | (none) |
| `blocks` | 8.3 | 6.9 | 9.1 | 10 |
| `loop` | 10.8 | 8.3 | 13.9 | 16 |

The `gain` runs at ss and ff had the machine to themselves and give the same least bandwidth as
`blocks` (0.7718 and 1.5153 MHz). The whole CI run of commit f8b057f, which holds the benches and cells of this commit (fresh clone
beside `../shared`, empty HOME, 8 cores), was green in 1366 s and 143.9 CPU minutes, inside the
plan's 35 minutes and about 180 CPU minutes. Its benches took:

| bench, CPU minutes in CI | tt | ss | ff | plan's cap |
|---|---|---|---|---|
| `tuning` | 8.0 | 6.7 | 9.7 | 14 |
| `gain` | 1.4 | 1.1 | 1.6 | (none) |
| `blocks` | 9.7 | 8.7 | 11.1 | 10 (over at ff) |
| `loop` | 11.8 | 9.2 | 13.9 | 16 |
| `bank` | 1.0 | 0.8 | 0.9 | (none) |

`flow` took 6.3 and `logic` 0.4 CPU minutes, and the three faults of `signoff/laoquad.toml` 85 s of
wall time. `blocks` at ff was 1.1 CPU minutes over its cap. The whole CI run of commit d2cebc9
(same conditions) was green in 1273 s and 140.0 CPU minutes, with `tuning` at 8.39, 6.89 and 9.93,
`gain` 1.23, 0.92 and 1.63, `blocks` 8.18, 7.16 and 9.47, `loop` 10.95, 10.15 and 12.36 and `bank`
0.75, 0.55 and 0.84 CPU minutes at tt, ss and ff: `blocks` at ff inside its cap by 5 %.

The `signoff sim` runs above are not CI's minutes. The same deck cost up to twice its CPU under
CI's full load: `gain_0` of `blocks` at tt took 43.9 CPU seconds in the CI run of commit 711b2d9
and 18.9 s alone. The load was the benches' own: signoff runs up to eight benches side by side, one
core each, and a bench runs up to six decks at once, so about thirty ngspice runs shared eight
cores. Copies of one divider deck took 8.14, 8.20, 8.76 and 9.68 CPU seconds each with 1, 8, 16
and 40 of them at once, so a busy core is no slower, a shared one is. Every ngspice run of the
benches now takes one of as many slots as the machine has cores, first come first served
(`CoreSlot` in `benches/spice.py`), and each run's line in its bench's `runs.txt` gives the seconds
it waited. `blocks` at ff took 7.28 CPU minutes in a `signoff sim` run of commit d2cebc9's tree
alone on the machine. The figures of a bench are the same either way.

The whole CI run of commit 013d89d, the first with the queue (fresh clone beside `../shared`,
empty HOME, 8 cores), was green in 1123 s of wall time and 119.6 CPU minutes (`ci time: 1122.79 s
wall, 7073.42 s user, 101.15 s system`), inside the plan's 35 minutes and about 180 CPU minutes.
No run waited more than 100 s for a core. The static phase error, lock times, power and jitter
estimate were those of commit d2cebc9's run to the printed digit. Its benches took:

| bench, CPU minutes in CI | tt | ss | ff | plan's cap |
|---|---|---|---|---|
| `tuning` | 6.77 | 5.88 | 8.30 | 14 |
| `gain` | 1.10 | 0.82 | 1.38 | (none) |
| `blocks` | 6.73 | 5.93 | 8.37 | 10 |
| `loop` | 9.49 | 8.03 | 11.30 | 16 |
| `bank` | 0.58 | 0.42 | 0.82 | (none) |

At about 120 CPU minutes, a 2-core machine would need about 60 minutes of simulation, plus the
serial tail of the loop bench; CI has not been run on one with the queue.

The whole CI run of commit 6fb30bb, whose benches and cells are those of commit 013d89d, on a
second machine (fresh clone beside `../shared`, empty HOME, 8 cores), was green in 1940 s and
190.8 CPU minutes (`ci time: 1939.87 s wall, 11278.84 s user, 170.21 s system`): inside the plan's
35 minutes, over its about 180 CPU minutes, and over the caps of `blocks` and `loop` at ff. Its
benches took 1.2 to 2.2 times their CPU in the run of commit 013d89d, and one run waited 149.6 s
for a core. The static phase error, its worst under mismatch, power, bandwidth, peaking, cold
start and jitter estimate were those of the results table. Its benches took:

| bench, CPU minutes in CI | tt | ss | ff | plan's cap |
|---|---|---|---|---|
| `tuning` | 10.48 | 8.75 | 12.82 | 14 |
| `gain` | 2.18 | 1.83 | 2.11 | (none) |
| `blocks` | 9.86 | 8.32 | 10.81 | 10 (over at ff) |
| `loop` | 15.72 | 14.79 | 19.38 | 16 (over at ff) |
| `bank` | 0.90 | 0.70 | 1.01 | (none) |

A six-cycle spacing deck took 16 to 28 % less CPU, but read the spacing 0.2 to 0.3 ps higher at tt
and ss, because the ring is still settling over the shorter window, so the deck keeps its twelve
cycles.

The pump mirror fault reruns the whole `blocks` bench at three corners, because the locked row
`bandwidth_low` names the figure `blocks.bandwidth_min_mhz`, which only the bench named `blocks`
can print. The plan's short bench for that fault would need the row's figure to change.

### The drawn ring

The ring and its bank are drawn as one flat cell by `layout/ring.tcl`, a Magic script run by
`make layout`. The four stages are square cells of 67.8 µm in two rows of two around a cross-shaped
channel, each turned a quarter turn from the one before it, so that every hop between stages has the
same shape and the same neighbours. Because the stages are turned rather than mirrored, the ring
transistors of stages 1 and 3 have their gates at 90° to those of stages 0 and 2. A mirrored stage
would face its outputs towards the next stage's outputs, so every hop would have to pass through the
crossing and the hops would not share their neighbours.

In each stage the two halves sit one diagonal step apart at the corner next to the channel. Bank B
is drawn mirrored above half B, lifted by 7 µm so that B's route to it is as long as A's, with its
control lines and start switches rising to the static lines above it. The tuning header sits to its
left under the static lines and the fixed header beyond it, with the fixed pair's steering pmos
hanging from its drain strap and a quarter of the dummy stage under the tuning header. To the left
of half A a slot holds, from the left, the fixed footer, its steering nmos to dn and to rn, and the
tuning footer, and bank A sits left of the slot with its start switches in a column beside it. A
stage's inputs arrive from the channel below it, and its outputs cross the channel to its right
onto two risers that span the same stretch of the channel in every stage, with a vss shield between
them. The nodes end on these risers, where the phase buffers are to be placed in the channel's
arms. The wrap from stage 3 to stage 0 swaps the halves on the same risers. Each half A input takes
a jog that adds one diagonal step of wire, so that every input is as long as half B's. The static
lines (vpg, vpf, vdd, vss, en, enb, vng, vnf, dp, dn, dx and b0 to b4) run as rings around the
outside, and the enable devices sit in stage 0's start columns.

Every position follows from the variables at the top of the script: the device sizes, the inverter
types, the longest starving finger, start_w, bank B's lift and the bank table (capacitor side,
switch finger width and fingers, and row). The bank's switches and capacitors are packed from the
table against the edge that faces the half, and a table whose switches cannot reach their own
capacitors stops the script with an error. `make stage` draws stage 0 alone and extracts it with
Magic, capacitance only, outside signoff.

| figure | tt | ss | ff | limit | run, source |
|---|---|---|---|---|---|
| area | 20967 µm² (stage cells of 67.8 µm) | | | | `signoff run signoff/ring.toml`, layout |
| DRC (KLayout deck and Magic's full rules), LVS, layout fault `ring_contact` | pass | | | zero errors, match, LVS fails | same |
| wiring on each node, n0 to n7 | 34.29 to 34.82 fF (0.53 fF apart) | | | ≤ 40 fF, within 1 fF | `signoff extract signoff/ring.toml ring`, capacitance only, summed by `layout/node_wiring.py` |
| wiring on stage 0's rp and rn, on vpf and vnf | 65.7 fF, 23.6 fF; 218 fF, 168 fF | | | | same |
| wiring on stage 0's outputs, drawn alone | 28.7 fF (n1), 28.7 fF (n5) | | | | `make stage`, Magic, capacitance only |
| frequency with the bank empty at vmid, eight loaded buffers | 1030.8 MHz | 819.0 MHz | 1301.3 MHz | ≥ 800 MHz (plan ≥ 830 at ss, unmet) | `ring` of `signoff/ring.toml`, signoff's own extraction |
| frequency with the bank full at vmid | 399.8 MHz | 288.2 MHz | 562.3 MHz | ≤ 580 MHz at ff (`band31_slow`) | same |
| ring power with the bank empty | 4.86 mW | 3.52 mW | 6.74 mW | plan ≤ 5.2 mW at tt | same |
| spacing error, mismatch off, at the outputs / ring nodes | 2.03 / 1.98 ps | 2.87 / 2.57 ps | 1.49 / 1.50 ps | plan about 1 ps (unmet) | `ring` of `signoff/laoquad.toml`, `--samples 0`, signoff's own extraction |

The ring meets `ring_fmax` on its layout. Each stage has two starving pairs. The fixed pair
(lvt headers of 187.5 µm and footers of 57 µm at 1 µm) carries about 0.62 of the stage current by
its share of the starving width, from vtoi's filtered copy of the bias current, and the tuning pair
(117 µm and 34.5 µm) carries the rest from vtoi's tuning output. Together they give the ring 1.5
times the first ring's current, and low-threshold nmos in the main and assist inverters (assists at
0.5 of the mains) give the speed that the drawn load takes. While en_ring is low the fixed current
is steered through a pair of switches a stage into a dummy stage (a diode-connected lvt pmos of
170 µm and nmos of 26 µm between dp and dn, drawn as a quarter in each stage), so that the fixed
pair never stops. The bank was sized on the extraction: every capacitor's side is 1.05 times the
one fitted to the schematic's wire estimates, so that band 31 at vmid at ff is at 562 to 570 MHz
(`doc/failures.rst`, "Band 31 too fast on the extraction"). The schematic has no wire estimates
left. The phase buffer's first-stage nmos is 2.4/0.53 µm and its third-stage nmos 3.6 µm wide for
the spacing at ss (`doc/failures.rst`, "Phase spacing at ss on the extracted ring"), which slowed
band 0 at ss from 842.5 to 819.0 MHz, under the plan's 830 MHz and over the 800 MHz row.

The ring's layout plot, beside the routed logic's below, is drawn from `build/layout/ring.gds` by `doc/layout_plot.py`
(`make doc/ring_layout.png`).

### The routed logic

The control logic is placed and routed by the stock OpenROAD flow on sky130hd (`flow/run.sh`, with
`flow/config.mk` and `flow/constraint.sdc`), at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C,
1.95 V) Liberty corners in one run with a 5 % derate. `clk_ref` is timed at 20 ns, `pclk` at 10 ns
and `fb` at 6.5 ns, band 0 at the top of the window at ff divided by 12. Every crossing between
them is bounded by one period of the faster clock, so that the Gray counts and the stable captures
keep their skew. `doc/logic.rst` (section Place and route) gives the constraints.

| figure | value | run, source |
|---|---|---|
| violations after detailed routing | 0 | `signoff sim signoff/laoquad.toml flow` on commit cd3672d, routed layout |
| worst setup slack, slow / fast | 0.79 / 2.84 ns, on the bus read from `paddr` to `prdata` | same, the flow's extraction |
| worst hold slack, slow / fast | 0.41 / 0.086 ns, on the reference domain's reset release | same |
| cell instances | 2106 (1506 logic cells and 600 taps, fill cells aside) | same |
| cell area, die, utilisation | 19511 µm², 217.5 µm by 217.5 µm, 42.8 % | same |
| CPU | 8.45 minutes on two threads, against the plan's 10 | same |

The fb domain's reset synchroniser takes the `en_ring` flop alone as its asynchronous reset. That
flop is cleared at once by `rst_n` through the reference domain's reset, so no gate stands ahead of
the synchroniser, and the logic bench's netlist case checks that a flop drives it.

| ring, drawn in Magic | logic, routed by OpenROAD |
|---|---|
| ![ring layout](doc/ring_layout.png) | ![routed logic](doc/logic_layout.png) |

The logic's plot is drawn from `build/flow/results/sky130hd/laoquad_ctrl/base/6_final.gds` by
`doc/layout_plot.py` (`make doc/logic_layout.png` after `make flow`), from the run of the table.

![ring tuning curves](doc/tuning.png)

![closed-loop settling](doc/lock.png)

Both plots are drawn by `doc/plots.py` from the run folders of `tuning` and `loop` at tt in the
`signoff sim` runs of the table (the extracted ring; the settling plot is the split run, whose
ring and divider are behavioural, fitted to the extracted ring's band). The ring's layout plot is
drawn from the GDS of this tree.

## Using it

| command | what it does |
|---|---|
| `make lock` | the split settling run at tt with the logic's lock detector, its lock transient drawn in `build/dev/lock-tt/lock.png` |
| `make layout` | draws the ring and its bank with Magic into `build/layout/ring.gds`, writes the ring's devices for LVS, the same drawing as `ring_fingers` for the spacing bench, and the merged extraction |
| `make merged` | Magic's extraction of the drawn ring, capacitance only, parallel fingers merged with `m=N mult=N`, into `build/merged/ring.spice`: the ring of every bench but the spacing bench, and of every hand run |
| `make stage` | draws stage 0 of the ring alone, extracts it with Magic (capacitance only) and prints the wiring on its two outputs |
| `make doc/ring_layout.png` | the layout plot, with the `klayout` module of `$PYTHON_EXE` |
| `make loop` | the settling run on the whole transistor IP at tt with the lock detector, about 140 CPU minutes on one core, outside CI |
| `make supply` | a 50 mV supply step in 1 ns while locked at N = 16 on the whole transistor IP at tt: phase error and the longest run of `wide` cycles, about 35 CPU minutes, outside CI |
| `make crossings` | each block's shortest bench at the crossings, outside CI |
| `make checks` | the pump's charge per switch, its DC mismatch and the bias's one-DC-solution check, outside CI |
| `python3 benches/offset_sensitivity.py` | each pump and PFD device's threshold moved by the kit's sigma in turn, the offset's shift for each, outside CI |
| `make rtl` | lint, synthesis without latches, and the lock detector compiled for `d_cosim` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, with its slack at both corners (`benches/flow.py`, about 8 CPU minutes) |
| `make doc/logic_layout.png` | the routed logic's plot, after `make flow` |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on `signoff/laoquad.toml` with `signoff/ring.toml` beside it |

The project needs ngspice, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest,
and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which CI prints. `.ci/run` installs what CI needs and calls `make test`.

CI prints its wall time and CPU total on its line `ci time:`. The plan's CPU caps are tuning 14, blocks 10
and loop 16 CPU minutes a corner and 10 for `flow`, about 180 in all with the faults, and each bench prints its `cpu_minutes`.

## Verification

| bench | kind | figures |
|---|---|---|
| `tuning` | `benches/characterise.py tuning` | every band at the window's ends and at vmid from three stepped transients, range, overlap, band step, reference spur |
| `bank` | `benches/characterise.py bank` | each bit's step at vmid, monotonic, in one transient |
| `gain` | `benches/characterise.py gain` | Kvco/f across the window in three bands, the pump current over the window and the filter; the loop model's least and greatest bandwidth and peaking |
| `blocks` | `benches/characterise.py blocks` | Kvco/f in three bands, drift, pump, filter, PFD and its lock window at both temperature ends, divider, bias, vtoi start-up at both temperature ends and preset, the ring's start from en_ring's release after a 5 ns pulse, its held current apart from the dummy stage, its held nodes and the fixed pair's gate step at both temperature ends; the loop model, the noise budget and the model's cold start |
| `loop` | `benches/characterise.py loop` | band search, split settling with the lock detector through `d_cosim`, ten cycles at N = 16 on transistors, nominal offsets, the model on the same step |
| `offset` | `benches/characterise.py offset` | PFD and pump offset with vctrl held at 0.50 V, vmid and 1.20 V in one run, 30 mismatch samples at ss |
| `ring` | `benches/ring.sp` | adjacent-phase spacing error, 20 mismatch samples, on signoff's own extraction of the drawn ring (`ring_fingers`) |
| `duty` | `benches/duty.sp` | duty of the eight loaded phase outputs in every band at vmid, one stepped transient |
| `ring` of `signoff/ring.toml` | `benches/ring_fmax.sp` | the drawn ring's frequency with the bank empty at vmid, through the schematic vtoi and bias, into eight loaded phase buffers (extracted layout) |
| `logic` | `benches/logic.py` | Icarus reset test and the self-checking cases around the model |
| `flow` | `benches/flow.py` | `flow/run.sh`, then violations after detailed routing and the worst setup and hold slack of the slow and fast corners from the flow's own reports; a missing or unread report, or one without a corner, fails the bench |

Every bench that runs the ring starts it as the logic does. en_bias is high from time 0, so that
the operating point is the hold, and en_ring rises through a kit buffer a few ns later. No bench sets
the ring's nodes with `.ic`. Frequencies, spacings and duties are read only after the ring is within
0.1 % of its frequency. The loop bench's ten locked cycles start with vctrl on the filter at the band fit's lock value and
the divider in reset, release the ring, and release the divider 100 ns later. A first run reads the
ring's settled frequency, extrapolated from three windows before the divider's release, the first
fb edge and the reference buffer's delay from one reference edge 15 ns after the release. The
second run is the same circuit up to its first reference edge, with the reference's period set to
16 ring periods at that frequency (within 0.2 % of 20 ns, printed as `locked_reference_mhz`) and its
first edge placed so that fb is 10 ps late at the detector. It prints each cycle's error, and passes
when every cycle counts 16 ring edges, every cycle beyond 20 ps of error gets a net pulse of its
sign, and the net pulse follows the error at a slope of at least 0.5 wherever the errors spread over
5 ps. The start-up figure
`ring_start_ns` is the time from en_ring's release until n0 and n4 run half a period apart with every
period within 1 % of the final one (`benches/decks/ring_start.sp`, measured by `measure.ring_start`).
That run pulses en_ring high for 5 ns and holds it again before the release, and prints the fixed
pair's gate step (vpf and vnf before the pulse against their mean over the run's last 20 ns), the
held node farthest from its rail and the current that the dummy stage takes while held.
The model's ring starts that long after en_ring rises, so the cold start includes it.

Four faults are planted by patches in `tests/faults/`: a band-search sign slip (logic bench), a pump
mirror slip that halves Icp (`gain_bandwidth_low`), a bank switch slip in the schematic and the
drawing alike (bank_monotonic) and a missing via in the drawn ring, which LVS must find
(`signoff/ring.toml`). The pump mirror fault is judged on the `gain` bench, which runs only the
pump, the filter and the ring's gain in three bands (0.9 to 1.5 CPU minutes a corner) and prints
the same least bandwidth as `blocks`, so that the fault does not rerun `blocks`. Under the fault
the least bandwidth fell to 0.62, 0.43 and 0.82 MHz at tt, ss and ff, against 1.16, 0.77 and
1.52 MHz clean (the fault's own runs in `signoff run --only faults` on the tree of the commit that
adds the bench, a run stopped before its clean copy had finished, so it gave no verdict).
