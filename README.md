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
packages that are missing (`make setup`), then netlist the cells and build the logic. `make lock`
runs the loop at tt as the split settling run: a band search on the transistor ring at vmid, then
N = 12 from the searched band with a 2 ns phase step, the behavioural ring and divider with the
transistor pump, PFD, filter, vtoi and bias, and the logic's lock detector through `d_cosim`. It
prints the lock figures and draws the lock transient in `build/dev/lock-tt/lock.png`. On the cells
of commit 82e8266 it chose band 15, the detector asserted lock 1.54 µs after the step and the phase
error settled at −19.7 ps, in 12.3 CPU minutes (15 minutes of wall time, the band search and the
settling run one after the other, with other runs sharing the machine). `make test` is the whole of CI: the project's tests, then
`signoff run` on both configurations, about 35 minutes on 8 cores (the run of commit 4aa2d38 took 1800 s). `make loop` is the same settling
on the whole transistor IP, about 115 CPU minutes.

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
| ring | `cells/ring.sch`, drawn in `layout/ring.tcl` | four pseudo-differential current-starved stages, assist inverters, 5-bit MIM bank on all eight nodes (one MIM and one switch a bit and node), start switches |
| vtoi | `cells/vtoi.sch` | vctrl to the ring's starving gate voltages, I = I0 + gm·(vctrl − vmid); I0's mirror gates filtered near 3 kHz and bypassed during start-up; while en_ring is low the starving gates are held at the rails and the output mirror's current is steered to vdd |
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
| en_ring | in | releases the ring from its hold (starving gates at the rails, start switches on) |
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
`signoff/laoquad.toml` and `signoff/ring.toml`) and print every row at tt, ss and ff into
`build/signoff/*/report.json`. The rows of `tuning`, `bank`, `ring` and `duty` give the CI run of
commit d965bbe on 8 cores; those benches and the cells that they simulate have not changed since.
The PFD's flip-flops were replaced after that run, so the rows of `blocks` and `loop` give
`signoff sim` runs of those benches at tt, ss and ff on commit 82e8266, the `offset` row a
`signoff sim` run of its 30 samples at ss on commit d73cb7f, whose cells are those of 82e8266, and
the logic bench and flow rows the runs of those benches on commit cd3672d. The loop's figures come
from the schematic (transistors with junction areas and estimated wire loads) or from the model, as
each row says. The ring is drawn, but its layout is not yet in the loop (below), so the models
configuration still simulates the ring's schematic.

| figure | tt | ss | ff | row | run, source |
|---|---|---|---|---|---|
| band 0 / 31 at vmid (MHz) | 1166 / 396 | 913 / 286 | 1501 / 563 | plan ≥ 880 at ss, ≤ 580 at ff | `blocks`, schematic |
| range, lowest / highest over the bands (MHz) | 324 / 1391 | 238 / 1089 | 454 / 1779 | ≤ 600 / ≥ 800 | `tuning`, schematic |
| band overlap, largest band step | 88.3 %, 5.9 % | 83.1 %, 7.0 % | 91.1 %, 5.4 % | ≥ 10 % | `tuning`, schematic |
| bank step at a carry, monotonic | 5.9 %, yes | 7.0 %, yes | 5.3 %, yes | ≤ 10 % | `bank`, schematic |
| reference spur | −73.4 dBc | −76.9 dBc | −69.6 dBc | ≤ −35 dBc | `tuning` (pump ripple and Kvco), schematic |
| Kvco/f across the window, bands 0, 16, 31 (/V) | 0.48 to 0.59 | 0.41 to 0.66 | 0.49 to 0.63 | plan ≥ 0.50 | `blocks`, schematic |
| drift at band 16 and vmid, −40 to 125 °C | 1.01 % | 1.82 % | 2.78 % | plan ≤ 4 % | `blocks`, schematic |
| bandwidth over every band and N (MHz) | 1.11 to 1.37 | 0.85 to 1.42 | 1.23 to 1.56 | 0.7 to 2.5 | `blocks`, model |
| peaking | 1.19 dB | 1.17 dB | 1.38 dB | ≤ 2 dB | `blocks`, model |
| cold start to lock, worst N | 11.07 µs | 11.35 µs | 10.31 µs | ≤ 15 µs | `blocks`, model with the logic, with the ring's start from its hold (`signoff sim` at each corner on commit 982b004) |
| jitter, 10 kHz to 25 MHz, gain end | 14.3 ps | 17.0 ps | 11.9 ps | ≤ 12 ps (unmet, pending) | `blocks`, noise budget (estimate) |
| `wide` thresholds at both temperature ends | 375 to 425 ps | 425 ps | 325 to 375 ps | 300 to 500 ps | `blocks`, schematic |
| vtoi settled after enable, both temperature ends | 1029 ns | 1185 ns | 904 ns | ≤ 1920 ns | `blocks`, schematic |
| ring start from en_ring's release, band 16 at vmid, −40 / 125 °C | 22.3 / 27.6 ns | 26.7 / 30.9 ns | 19.7 / 25.6 ns | | `blocks`, schematic (`signoff sim signoff/laoquad.toml blocks` at each corner on commit 9f81bab) |
| ring current while held, −40 / 125 °C | 16.0 / 25.8 µA | 9.7 / 14.7 µA | 24.6 / 45.3 µA | | `blocks`, schematic (`signoff sim signoff/laoquad.toml blocks` at each corner on commit 9f81bab) |
| split settling, N = 12, 2 ns step: detector asserted | 1.54 µs | 3.20 µs | 1.86 µs | | `loop`, behavioural ring with transistor pump, PFD, filter, vtoi and bias |
| the model on the same step: difference | 7.4 % | 9.1 % | 6.4 % | ≤ 20 % | `loop`, model against the split run |
| pump and PFD offset over the window, nominal | 3.5 ps | 5.1 ps | 3.0 ps | | `loop`, schematic |
| static phase error under mismatch, worst of 30 samples | | 41.08 ps | | ≤ 80 ps | `offset`, schematic |
| ten cycles at N = 16 from lock | 16 counts, right signs | same | same | | `loop`, whole transistor IP |
| power in lock at 800 MHz | 12.0 mW | 10.0 mW | 14.8 mW | ≤ 14 mW at tt | `loop`, whole transistor IP |
| spacing error, worst of 20 samples, ring released from its hold | 8.86 ps | 13.08 ps | 5.78 ps | ≤ 10 ps, judged at tt | `ring`, schematic (`signoff sim` of the ring bench on c39f8d0); ss and ff are outside the row, and ss would miss it |
| duty of p0 to p7, every band at vmid | 49.5 to 50.2 % | 49.1 to 49.8 % | 50.6 to 51.0 % | 50 ± 2 % | `duty`, schematic |
| logic bench | 56 cases, 0 failures, 0 unknown outputs after reset | | | | `logic` |
| logic routed, violations after detailed routing | 0 | | | 0 | `flow`, OpenROAD flow on sky130hd |
| logic routed, worst setup / hold slack (ns), slow and fast Liberty corners, 5 % derate | 0.79 / 0.086 | | | ≥ 0 / ≥ 0 | `flow`, the flow's extraction of the routed logic |

The static phase error row (≤ 80 ps, judged at ss) takes the worst of the nominal offsets and the
split run's settled error. In the loop run at ss on commit 82e8266 the split run settled at
−23.4 ps, so the row reads 23.39 ps. The offset under mismatch has its own row, judged on each of
30 fixed-seed samples of the `offset` bench at ss. The five samples that the loop bench once drew
had hidden a sigma of about 37 ps and a worst sample of 107.4 ps, led by the PFD's kit
flip-flops; with the PFD's own flip-flops the sigma is 13 to 15 ps and the worst sample 41.08 ps
(`doc/failures.rst`, section Static phase error under mismatch at ss).

The latest whole CI run, on commit 4aa2d38 in a fresh clone with an empty `HOME` on 8 cores, took
1800 s (30.0 minutes) of wall time and 202 CPU minutes (12011 s user and 108 s system), and ended
SIGNOFF OPEN on both configurations with only `jitter` and `ring_fmax` open, both on the pending
list. `ring_fmax` read 615.7 MHz at ss and 785.0 MHz at tt and gave no value at ff, where ngspice
had not finished within the ring bench's time-out of 3 minutes (finding 33 of the design review).
The commit after it changes only this README. Its benches printed `tuning` 14.5, 12.3 and
17.5 CPU minutes at tt, ss and ff, `bank` 1.4, 1.0 and 1.7, `blocks` 10.7, 8.9 and 11.6 and `loop`
17.9, 17.6 and 20.4, so `blocks` and `loop` at ff were just over their caps of 11 and 20 on a loaded
machine. `offset` took 15.1 CPU minutes for its 30 samples, `ring` 5.1 for its 20, `duty` 2.4,
`logic` 0.4 and `flow` 7.4, inside its cap of 10, with the same figures as the run in the routed
logic's table. The faults took 278 s. On a 2-core machine the same CPU would take about 100
minutes plus the build, inside CI's 120; that is an estimate from this run, not a run on 2 cores.

The CI run of commit d965bbe took 1605 s (26.7 minutes) of wall time and 119 CPU minutes (7033 s user and 108 s
system), and ended SIGNOFF OPEN on both configurations with every miss on the pending list. Each
bench prints its `cpu_minutes`; in that run `tuning` took 9.9, 8.3 and 11.8 at tt, ss and ff,
`bank` 0.7, 0.5 and 0.9, `blocks` 7.4, 6.3 and 7.7, and `loop` 10.6, 12.0 and 11.8, inside the
plan's caps of 12, 8 and 20. `signoff run signoff/ring.toml` took about 1.3 CPU minutes. On a 2-core
machine the same CPU would take about 60 minutes plus the build, inside CI's 120; that is an
estimate from the 8-core run, not a run on 2 cores.

The `signoff sim` runs of commit 82e8266 ran three corners at a time with other runs on the
machine, and their CPU figures read high: `blocks` took 11.3, 9.4 and 12.4 CPU minutes and `loop`
13.0, 11.6 and 14.6 at tt, ss and ff. Run alone on a quiet machine, `blocks` at tt took 7.9 CPU
minutes on that commit and 7.9 on commit 5b4891f, before the PFD change, so the rise comes from the
shared machine and not from the PFD. The `offset` bench's 30 samples took 17.5 CPU minutes with four
samples at a time, about 0.38 CPU minutes a sample when run alone.

The whole CI run of commit f76ae3b took 2589 s (43.2 minutes) of wall time and 189 CPU minutes,
over the 35 minutes allowed on 8 cores, and ended SIGNOFF OPEN on both configurations with every
miss on the pending list. Its loop bench at ff started last and ran its runs one after another for
20 minutes (`doc/failures.rst`, section CI over its 35 minutes). The loop bench now runs its
settling beside its ten locked cycles and its band search in two halves; a `signoff sim` run of
the loop at ff then took 11.6 minutes of wall time, with the same bands and figures.

The whole CI run of commit 9f5013f took 2100 s of wall time (1643 s in the spec stage and 442 s in
the faults) and 212 CPU minutes. Its benches printed `tuning` 17.7, 14.6 and 21.3 CPU minutes at
tt, ss and ff, `blocks` 12.4, 10.4 and 12.8 and `loop` 18.1, 19.8 and 20.2, so `blocks` was over
its cap at every corner and `tuning` and `loop` at ff. Much of that comes from the load of the
other runs: at ff on two cores of this machine, with other work on the remaining six, `tuning`
took 14.2 CPU minutes and `loop` 14.4 to 19.5, and the same deck of the loop's band search took
108 s or 136 s depending on that load alone.

The benches were then changed without moving any printed figure (the runs at ff before and after
print the same value for every figure). The divider, PFD, ripple, preset, vtoi and bias decks use
KLU as the ring decks do, which takes 23 % off a divider run and 8 % off a PFD or ripple run at
ff. The offset decks keep the default solver, because KLU moved a nominal offset at ff by 0.03 ps.
The divider run ends at six fb periods instead of seven, 13 % fewer time points, after the last
edge that it measures. `blocks` runs its drift and start-up runs beside its gain runs and queues
the two ISF runs as soon as the gain curves are read, beside its divider, pump, PFD, vtoi and bias
decks, so the ISF runs no longer follow everything else one after the other. `tuning` runs its
three ripple runs beside its band runs, and `loop` its nominal offsets and the model's pump,
filter and PFD beside its settling and locked chains. Each run's CPU, start and wall time are
written to `runs.txt` in the bench's folder.

These changes shorten the benches' wall time where cores are free, and they save little CPU. In a
paired run of `blocks` at ff, the old and the new bench each on one core of its own under the same
load, both took 10.5 CPU minutes and 10.6 minutes of wall time, with the same figures. The divider
and PFD runs took 25 to 40 % less, while the ISF and gain runs, now sharing their core with other
decks instead of running alone at the end, took 10 to 35 % more. A deck's CPU time on this machine
rises with the number of runs beside it and with the load on the other cores, so `blocks` stays
near its cap of 11 CPU minutes at ff, and CI's CPU total is not much lower than before.

The jitter estimate is led by the mirrors of vtoi after its gate filters (`doc/phase_noise.rst`), so
the row is on the pending list with its three attempts. vtoi carries eight times its old current for
noise, so the power at tt is 12.0 mW against the plan's 10 mW. The headers and footers of the ring
were widened by 15/14 to keep the empty band at vmid above 880 MHz at ss, which took Kvco/f at ss to
0.41/V at the window's end against the plan's 0.50/V; the bandwidth rows still hold. The crossings of
supply, temperature and passives are in `doc/crossings.rst`; they were run on the cells of an earlier
commit and were not run again.

The whole transistor settling run (`make loop`: every analog block on transistors, the ring and
divider included, with the logic's lock detector through `d_cosim`) was run once, on the cells of
commit 7703bee at tt, N = 12 from the searched band 13 at vmid with a 2 ns phase step, for 5 µs. The
detector asserted lock after 2.08 µs and held it to the end, with fb 4.9 ppm from N·fref; the phase
error over its last microsecond averaged −18.2 ps (tail fit −12.0 ps), and the run took 115.2 CPU
minutes on one core. It was not run again on the present cells.

### The drawn ring

The ring and its bank are drawn as one flat cell by `layout/ring.tcl`, a Magic script run by
`make layout`. The four stages are square cells of 54.3 µm in two rows of two around a cross-shaped
channel, each turned a quarter turn from the one before it, so that every hop between stages has the
same shape and the same neighbours. Because the stages are turned rather than mirrored, the ring
transistors of stages 1 and 3 have their gates at 90° to those of stages 0 and 2. A mirrored stage
would face its outputs towards the next stage's outputs, so every hop would have to pass through the
crossing and the hops would not share their neighbours.

In each stage the two halves sit one diagonal step apart at the corner next to the channel. Bank B
is drawn mirrored directly above half B, with its control lines and start switches rising to the
static lines above it, and the header sits to its left under the static lines. The footer is placed
to the left of half A and bank A to the left of the footer, with its start switches in a column
beside it. A stage's inputs arrive from the channel below it, and its outputs cross the channel to
its right onto two risers that span the same stretch of the channel in every stage, with a vss
shield between them. The nodes end on these risers, where the phase buffers are to be placed in
the channel's arms. The wrap from stage 3 to stage 0 swaps the halves on the same risers. Each half
A input takes a jog that adds one diagonal step of wire, so that every input is as long as half
B's. The static lines (vdd, vss, vpg, vng, en, enb and b0 to b4) run as rings around the outside, and the
enable devices sit in stage 0's start columns.

Every position follows from the variables at the top of the script: the device sizes, the inverter
types, the longest starving finger, start_w and the bank table (capacitor side, switch finger width
and fingers, and row). The bank's switches and capacitors are packed from the table against the
edge that faces the half, and a table whose switches cannot reach their own capacitors stops the
script with an error. `make stage` draws stage 0 alone and extracts it with Magic, capacitance only,
outside signoff.

| figure | tt | ss | ff | limit | run, source |
|---|---|---|---|---|---|
| area | 13596 µm² (stage cells of 54.3 µm) | | | | `signoff run signoff/ring.toml` on commit 0171a52, layout |
| DRC (KLayout deck and Magic's full rules), LVS, layout fault `ring_contact` | pass | | | zero errors, match, LVS fails | same |
| wiring on each node, n0 to n7 | 30.5 to 31.1 fF (1.9 % apart) | | | 30 fF (unmet), within 2 % | same, the extracted layout with capacitance only, summed by `layout/node_wiring.py` |
| wiring on each stage's rp and rn | 58.5 fF, 21.0 fF | | | | same |
| wiring on stage 0's outputs, drawn alone | 25.1 fF (n1), 25.3 fF (n5) | | | | `make stage`, Magic, capacitance only |
| frequency with the bank empty at vmid, eight loaded buffers | 785 MHz | 616 MHz | 1016 MHz | ≥ 800 MHz (unmet, pending) | `ring` of `signoff/ring.toml` on commit 0171a52, extracted layout |

The drawn ring is still too slow. The third floorplan took the wiring on each node from 36.9 to
31.1 fF, against the plan's budget of 30 fF, and the ring from 581 to 616 MHz at ss. Of n1's
30.5 fF, 6.9 fF go to vss (the substrate and the shield), 6.8 fF to its stage's rp and 3.0 fF to
rn, mostly from the stripes of its own devices, 2.4 fF to the other half's node and about 3.5 fF
to its own bank's switch nodes. The nodes of half B carry 0.6 fF more than those of half A,
because B's route climbs over its own pmos to the bank above it. With the starving devices resized
and nothing else changed, the drawing stays clean in DRC and LVS against the schematic netlist
resized to match, and the nodes carry 30.5 to 31.1 fF (1.8 % apart) with headers of 312 µm and
footers of 95 µm a stage (cells of 60.8 µm), and 30.6 to 31.3 fF (2.4 % apart) with headers of
480 µm, footers of 145 µm and low-threshold inverter nmos (cells of 75.0 µm), from hand runs of
`layout/extract.tcl` on the whole ring (`doc/failures.rst`, "Third floorplan over its wiring
budget"). The ring current is still the first ring's, which the plan raises by about 30 %
(`doc/failures.rst`, "Drawn ring too slow for 800 MHz at ss", has the three attempts on the first
drawing). A sizing for 32 fF a node, with main inverters 1.75 times wider and low-threshold nmos
and 1.1 times the current, was drawn in this floorplan by changing only the script's variables. It
carried 37.8 to 38.8 fF a node and ran at 750, 936 and 1200 MHz at ss, tt and ff (`signoff run
signoff/ring.toml`, extracted layout), but it raised the jitter estimate at tt and ff, so it was not
merged (`doc/failures.rst`, "Ring sizing for 32 fF a node"). The schematic with its wire estimates
set to the extracted wiring reads 10 to 12 % faster than the extracted ring ("Schematic wire
estimates against the extracted ring"). The layout is therefore not yet in the models configuration, and the loop's rows,
`phase_spacing` and `static_phase_error` still come from the schematic with its estimated wire
loads. Both are on the pending list.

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

Both plots are drawn by `doc/plots.py` from the run folders of `tuning` and `loop` at tt in the CI run
of commit d965bbe (schematic; the settling plot is the split run).

## Using it

| command | what it does |
|---|---|
| `make lock` | the split settling run at tt with the logic's lock detector, its lock transient drawn in `build/dev/lock-tt/lock.png` |
| `make layout` | draws the ring and its bank with Magic into `build/layout/ring.gds`, and writes the ring's devices for LVS |
| `make stage` | draws stage 0 of the ring alone, extracts it with Magic (capacitance only) and prints the wiring on its two outputs |
| `make doc/ring_layout.png` | the layout plot, with the `klayout` module of `$PYTHON_EXE` |
| `make loop` | the settling run on the whole transistor IP at tt with the lock detector, about 115 CPU minutes, outside CI |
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

CI prints its wall time and CPU total on its line `ci time:`. The benches' CPU caps are tuning 20, blocks 11
and loop 20 CPU minutes a corner, 16 for the 20 samples of `ring` and 10 for `flow`, and each bench prints its `cpu_minutes`.

## Verification

| bench | kind | figures |
|---|---|---|
| `tuning` | `benches/characterise.py tuning` | every band at the window's ends and at vmid from three stepped transients, range, overlap, band step, reference spur |
| `bank` | `benches/characterise.py bank` | each bit's step at vmid, monotonic, in one transient |
| `blocks` | `benches/characterise.py blocks` | Kvco/f in three bands, drift, pump, filter, PFD and its lock window at both temperature ends, divider, bias, vtoi start-up at both temperature ends and preset, the ring's start from en_ring's release and its held current at both temperature ends; the loop model, the noise budget and the model's cold start |
| `loop` | `benches/characterise.py loop` | band search, split settling with the lock detector through `d_cosim`, ten cycles at N = 16 on transistors, nominal offsets, the model on the same step |
| `offset` | `benches/characterise.py offset` | PFD and pump offset with vctrl held at 0.50 V, vmid and 1.20 V in one run, 30 mismatch samples at ss |
| `ring` | `benches/ring.sp` | adjacent-phase spacing error, 20 mismatch samples |
| `duty` | `benches/duty.sp` | duty of the eight loaded phase outputs in every band at vmid, one stepped transient |
| `ring` of `signoff/ring.toml` | `benches/ring_fmax.sp` | the drawn ring's frequency with the bank empty at vmid, through the schematic vtoi and bias, into eight loaded phase buffers (extracted layout) |
| `logic` | `benches/logic.py` | Icarus reset test and the self-checking cases around the model |
| `flow` | `benches/flow.py` | `flow/run.sh`, then violations after detailed routing and the worst setup and hold slack of the slow and fast corners from the flow's own reports; a missing or unread report, or one without a corner, fails the bench |

Every bench that runs the ring starts it as the logic does. en_bias is high from time 0, so that
the operating point is the hold, and en_ring rises through a kit buffer a few ns later. No bench sets
the ring's nodes with `.ic`. Frequencies, spacings and duties are read only after the ring is within
0.1 % of its frequency. The loop bench's ten locked cycles start with vctrl on the filter at its lock
value and the divider in reset, release the ring, release the divider 50 ns later and place the first
reference edge from the fb edge that a short first run of the same deck found. The start-up figure
`ring_start_ns` is the time from en_ring's release until n0 and n4 run half a period apart with every
period within 1 % of the final one (`benches/decks/ring_start.sp`, measured by `measure.ring_start`).
The model's ring starts that long after en_ring rises, so the cold start includes it.

Four faults are planted by patches in `tests/faults/`: a band-search sign slip (logic bench), a pump
mirror slip that halves Icp (bandwidth_low), a bank switch slip (bank_monotonic) and a missing via in
the drawn ring, which LVS must find (`signoff/ring.toml`).
