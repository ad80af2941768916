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
`signoff run` on both configurations, about 35 minutes on 8 cores (the run of commit c6d3fda took 1641 s). `make loop` is the same settling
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
`signoff/laoquad.toml` and `signoff/ring.toml`) and print every row at tt, ss and ff into
`build/signoff/*/report.json`. The table gives `signoff sim` runs of one bench at one corner on
commit e65df2b, the two-path ring, with two benches at a time sharing the machine: `tuning`,
`bank`, `blocks`, `loop`, `ring` and `duty` at each corner where the table shows a figure. The
`offset` row gives its 30 samples at ss in the whole CI run of commit 84302d2, whose cells are
those of e65df2b, and the logic bench and flow rows the runs of those benches on commit cd3672d. The loop's figures come from the schematic (transistors with junction areas and wire
estimates set to the extracted ring) or from the model, as each row says. The ring is drawn and
meets `ring_fmax` on its layout (below), but its layout is not yet in the models configuration.

| figure | tt | ss | ff | row | run, source |
|---|---|---|---|---|---|
| band 0 / 31 at vmid (MHz) | 1082 / 413 | 863 / 301 | 1360 / 576 | plan ≥ 830 at ss, ≤ 580 at ff | `blocks`, schematic |
| range, lowest / highest over the bands (MHz) | 330 / 1256 | 242 / 996 | 457 / 1577 | ≤ 600 / ≥ 800 | `tuning`, schematic |
| band overlap, largest band step | 88.9 %, 4.7 % | 84.3 %, 5.4 % | 91.5 %, 4.4 % | ≥ 10 % | `tuning`, schematic |
| bank step at a carry, monotonic | 4.7 %, yes | 5.4 %, yes | 4.4 %, yes | ≤ 10 % | `bank`, schematic |
| reference spur | −75.8 dBc | −79.7 dBc | −72.1 dBc | ≤ −35 dBc | `tuning` (pump ripple and Kvco), schematic |
| Kvco/f across the window, bands 0, 16, 31 (/V) | 0.37 to 0.70 | 0.28 to 0.83 | 0.45 to 0.60 | plan ≥ 0.50 (unmet at tt and ss) | `blocks`, schematic |
| drift at band 16 and vmid, −40 to 125 °C | 1.19 % | 2.60 % | 2.87 % | plan ≤ 4 % | `blocks`, schematic |
| bandwidth over every band and N (MHz) | 1.07 to 2.08 | 0.73 to 2.31 | 1.41 to 1.87 | 0.7 to 2.5 | `blocks`, model |
| peaking | 1.22 dB | 1.31 dB | 1.24 dB | ≤ 2 dB | `blocks`, model |
| cold start to lock, worst N | 10.27 µs | 11.13 µs | 10.55 µs | ≤ 15 µs | `blocks`, model with the logic, with the ring's start from its hold |
| jitter, 10 kHz to 25 MHz, gain end | 10.54 ps | 13.49 ps | 8.61 ps | ≤ 12 ps (unmet at ss, pending) | `blocks`, noise budget (estimate) |
| of which vtoi / the fixed pair / the ring's inverters / bias | 9.70 / 1.76 / 1.39 / 2.42 ps | 12.38 / 1.91 / 2.33 / 3.13 ps | 7.90 / 1.61 / 1.11 / 1.94 ps | | same |
| `wide` thresholds at both temperature ends | 375 to 425 ps | 425 ps | 325 to 375 ps | 300 to 500 ps | `blocks`, schematic |
| starving gates settled after enable, both temperature ends | 1357 ns | 1552 ns | 1202 ns | ≤ 1920 ns | `blocks`, schematic |
| ring start from en_ring's release after a 5 ns pulse, band 16 at vmid, −40 / 125 °C | 30.1 / 32.5 ns | 33.6 / 38.5 ns | 25.1 / 29.3 ns | plan ≤ 100 ns | `blocks`, schematic |
| ring current while held, −40 / 125 °C, without the dummy stage | 17.3 / 28.0 µA | 10.6 / 15.8 µA | 27.2 / 47.3 µA | plan ≤ 50 µA | `blocks`, schematic |
| fixed current in the dummy stage while held, −40 / 125 °C | 1.40 / 1.53 mA | 0.79 / 1.08 mA | 2.10 / 2.05 mA | | `blocks`, schematic |
| fixed pair's gate step across the release, −40 / 125 °C | 1.69 / 2.17 mV | 1.06 / 1.39 mV | 2.84 / 2.50 mV | plan ≤ 0.5 mV (unmet) | `blocks`, schematic |
| held ring node farthest from its rail, share of vdd | 58.4 % | 56.9 % | 61.7 % | plan ≤ 10 % (unmet) | `blocks`, schematic |
| ring frequency step for a 50 mV supply step in 1 ns, band 16 at fixed vctrl = vmid | −1.44 % | −1.63 % | −1.20 % | plan ≤ 0.2 % (unmet) | `blocks`, schematic, cells and decks of commit ca82a5c |
| the same step while locked at N = 16: peak phase error, longest run of `wide` cycles, error 2 µs after | +1036 ps, 15, 47 ps | | | plan: fewer than 8 cycles (unmet), ≤ 100 ps | `make supply` on the tree of the commit that adds it, whole transistor IP |
| power in band 16 at vmid: ring / vtoi / bias / phase buffers (mW) | 4.33 / 1.91 / 0.13 / 3.85 | 3.17 / 1.41 / 0.10 / 2.67 | 6.02 / 2.54 / 0.18 / 5.65 | plan at tt: ring ≤ 5.2, vtoi and bias ≤ 1.8 (unmet) | `blocks`, schematic, cells and decks of commit ca82a5c |
| split settling, N = 12, 2 ns step: detector asserted | 2.42 µs | 2.72 µs | 1.66 µs | | `loop`, behavioural ring with transistor pump, PFD, filter, vtoi and bias |
| the model on the same step: difference | 7.3 % | 9.1 % | 6.2 % | ≤ 20 % | `loop`, model against the split run |
| pump and PFD offset over the window, nominal | 2.9 ps | 4.6 ps | 2.5 ps | | `loop`, schematic |
| static phase error (nominal offsets and the split run's settled error) | 17.4 ps | 21.9 ps | 12.0 ps | ≤ 80 ps at ss | `loop`, schematic |
| static phase error under mismatch, worst of 30 samples | | 35.13 ps | | ≤ 80 ps | `offset`, schematic |
| ten cycles at N = 16 from lock | 16 counts, right signs | same | same | | `loop`, whole transistor IP |
| power in lock at 800 MHz | 12.2 mW | 10.0 mW | 15.1 mW | ≤ 14 mW at tt | `loop`, whole transistor IP |
| spacing error, worst of 20 samples, ring released from its hold | 8.29 ps | | | ≤ 10 ps, judged at tt | `ring`, schematic |
| the same on the extracted ring | 7.23 ps (sigma 0.99 ps) | 10.35 ps (1 of 20 over 10 ps) | | outside the row until the layout is in the loop | `ring` of a copy of `signoff/laoquad.toml` with the ring's `layout` key on commit e65df2b, extracted layout |
| duty of p0 to p7, every band at vmid | 48.4 to 49.6 % | 48.2 to 49.4 % | 49.4 to 50.1 % | 50 ± 2 % | `duty`, schematic |
| logic bench | 56 cases, 0 failures, 0 unknown outputs after reset | | | | `logic` |
| logic routed, violations after detailed routing | 0 | | | 0 | `flow`, OpenROAD flow on sky130hd |
| logic routed, worst setup / hold slack (ns), slow and fast Liberty corners, 5 % derate | 0.79 / 0.086 | | | ≥ 0 / ≥ 0 | `flow`, the flow's extraction of the routed logic |

The static phase error row (≤ 80 ps, judged at ss) takes the worst of the nominal offsets and the
split run's settled error. In the loop run at ss on commit e65df2b the split run settled at
−21.9 ps, so the row reads 21.92 ps. The offset under mismatch has its own row, judged on each of
30 fixed-seed samples of the `offset` bench at ss. The five samples that the loop bench once drew
had hidden a sigma of about 37 ps and a worst sample of 107.4 ps, led by the PFD's kit
flip-flops; with the PFD's own flip-flops the sigma was 13 to 15 ps and the worst sample 41.08 ps
(`doc/failures.rst`, section Static phase error under mismatch at ss). With the pump current
1.25 times larger the worst of the 30 samples is 35.13 ps (sample 16).

The whole CI run of commit c6d3fda, whose cells are those of e65df2b and whose decks render as
those of the commit after it, in a fresh clone beside `../shared` with an empty `HOME` on 8 cores,
exited 0 with SIGNOFF OPEN on `signoff/laoquad.toml` (only `jitter` failed, 13.45 ps at ss, on the
pending list) and SIGNOFF PASS on `signoff/ring.toml`, with the figures of the `signoff sim` runs
below. It took 1641 s (27.4 minutes) of wall time, 1310 s of it in the spec stage and 321 s in
the faults, and 191 CPU minutes (11277 s user and 160 s system), inside the 35 minutes allowed on
8 cores and a little over the plan's total of about 180 CPU minutes. On a 2-core machine the same
CPU would take about 95 minutes plus the build, inside CI's 120 (an estimate from this run, not a
run on 2 cores). Its benches printed `tuning` 9.73, 8.46 and 11.82 CPU minutes at tt, ss and ff,
`bank` 0.95, 0.59 and 1.06, `blocks` 11.00, 13.18 and 12.11 and `loop` 15.22, 13.42 and 17.90,
so `blocks` is over its cap of 11 at ss and ff on the loaded machine. Against the plan's caps of
14, 10 and 16 for the drawn ring in the loop, `tuning` is inside, `blocks` over at every corner and
`loop` over at ff. The CPU figures of `duty`, `ring`, `offset`,
`flow` and `logic` in that run were not kept.

The whole CI run of commit ca82a5c, whose cells are those of e65df2b, in a fresh clone beside
`../shared` with an empty `HOME` on 8 cores, exited 0 with SIGNOFF OPEN on `signoff/laoquad.toml`
(only `jitter` failed, on the pending list) and SIGNOFF PASS on `signoff/ring.toml`. It took
2051 s (34.2 minutes) of wall time, 1594 s of it in the spec stage and 447 s in the faults, and
220 CPU minutes (13057 s user and 117 s system). That is inside the 35 minutes allowed on 8 cores
with little margin, and over the plan's total of about 180 CPU minutes; on a 2-core machine the
same CPU would take about 110 minutes plus the build, near CI's 120 (an estimate from this run,
not a run on 2 cores). Against the run of commit 84302d2 below, its stepped ring deck loads the phase
buffer's auxiliary output 0 with the divider's input stage (`divdummy`) instead of the counting
divider, which halved its CPU and moved the frequency by at most 15 ppm (`steps_mid` at tt,
413.247 to 450.079 MHz with the divider and 413.253 to 450.082 MHz with the dummy), and the split
settling run takes a time step of at most 100 ps, whose settled error at tt stayed within 2.6 ps
of the run at 40 ps. In `signoff sim` runs of that tree before the CI run, `tuning` at tt took
11.15 CPU minutes (18.3 before), `blocks` at tt 10.34 (13.85) and `loop` at ff 23.9 (35.5). The
loop bench at ff began 8.6 minutes into the CI run and ended the spec stage. The per-bench CPU
figures of the CI run itself were not kept.

After that run the loop bench searches the bands in four runs of eight codes side by side instead
of two of sixteen, `blocks` runs six decks at a time with the supply-step run queued beside the
ISF runs, and `make test` runs the ring's configuration on two threads beside the models
configuration. None of this changes a deck or a cell. `signoff sim` runs of the changed benches,
two at a time: `loop` at tt took 11.45 CPU minutes with the same bands (16 and 7) and figures
within 0.2 ps of the table's, `blocks` at ff 8.70 CPU minutes and 130 s of wall time, its figures those of the table
but for drift (2.86 %) and jitter (8.60 ps), 0.01 lower, and `loop` at ff 15.56 CPU minutes and 457 s of wall time
(23.9 CPU minutes before) with the same bands (29 and 16) and figures (static phase error
12.46 ps, model 6.37 %). `blocks` runs at ss and tt, beside the loop at ff, took 9.44 and
8.82 CPU minutes and gave the supply-step and power rows of the table, with the jitter estimate
at 13.45 ps at ss and 10.56 ps at tt.

The whole CI run of commit 84302d2, whose cells are those of e65df2b, in a fresh clone beside
`../shared` with an empty `HOME` on 8 cores, exited 0 with SIGNOFF OPEN on `signoff/laoquad.toml`
(only `jitter` failed, on the pending list) and SIGNOFF PASS on `signoff/ring.toml`, and printed
the same figures as the table. It took 2987 s (49.8 minutes) of wall time and 338 CPU minutes
(20133 s user and 166 s system), over the 35 minutes allowed on 8 cores and the plan's total of
about 180 CPU minutes; on a 2-core machine it would not finish inside CI's 120 minutes (an estimate
from this run, not a run on 2 cores). Its benches printed `tuning` 25.4, 20.9 and 31.1 CPU minutes
at tt, ss and ff, `blocks` 18.4, 14.9 and 21.1, `loop` 28.1, 28.8 and 33.4, `bank` 2.5, 2.0 and
2.8, `duty` 3.3, 2.6 and 3.2, `ring` 11.6 for its 20 samples, `offset` about 23 for its 30,
`flow` 9.7 and `logic` 0.6, and the faults took 439 s. The machine's load reached 20 while every
bench ran its workers at once, which raises each deck's CPU well above its time alone.

The `signoff sim` runs of commit e65df2b in the table ran two benches at a time. Their benches
printed `tuning` 15.4, 13.3 and 19.5 CPU minutes at tt, ss and ff, `blocks` 11.6, 11.2 and 14.4,
`loop` 23.6, 17.9 and 28.6, `bank` 1.5, 1.2 and 1.7, `duty` 2.5, 2.4 and 2.8, and `ring` 0.30 to
0.44 for each of its 20 samples at tt. The ring now has 126 transistors against 100 and vtoi 60
devices against 46. `blocks` at tt, ss and ff and `loop` at tt and ff are over their caps of 11 and
20 CPU minutes in these runs, and every one of the three is over the plan's caps of 14, 10 and 16
for the drawn ring in the loop. The merged extraction and the short bench for the pump fault that
the plan gives for those caps are not built yet.

The whole CI run of commit 4aa2d38, on the first ring, in a fresh clone with an empty `HOME` on 8
cores, took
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

The jitter estimate is met at tt and ff and missed at ss (13.49 ps), where vtoi's tuning output
still gives 12.38 ps (`doc/phase_noise.rst`), so the row stays on the pending list with its four
attempts. The two-path ring's Kvco/f spans 0.28 to 0.83 /V across the window at ss, because band
0 at the window's top runs into the limit of its inverters, against the plan's 0.50 /V; the pump
current is 1.25 times the first loop's to keep the least bandwidth at ss at 0.73 MHz, over the
0.7 MHz row by a small margin (`doc/failures.rst`, "Loop bandwidth at ss under its row with the
two-path ring"). The power in lock at tt is 12.2 mW, of which the ring runs 4.9 mW. While
en_ring is low the fixed current (0.8 to 2.1 mA over the corners) flows through the dummy stage.
The fixed pair's gates still move by 1.1 to 2.8 mV across the release against the plan's 0.5 mV,
the held ring leaves n4 at 57 to 62 % of the supply from its rail (findings 29 and 36 of
`doc/design_review.rst`). The ring's frequency steps by −1.2 to −1.6 % for a 50 mV supply step at
fixed vctrl, against the plan's 0.2 %, because its starving devices run in triode (finding 35).
`make supply` makes that step while locked at N = 16 at tt on the whole transistor IP, 1.2 µs
into a run started in lock in band 7. Its run on the tree of the commit that adds it took 36.5
CPU minutes on one core. The phase error went from −15 ps before the step to +1036 ps 0.1 µs
after it, `wide` was high for 15 consecutive reference cycles, which the logic reads as lost
lock, and the error was 47 ps 2 µs after the step, inside the plan's 100 ps. vctrl rose by
7.1 mV. The crossings of supply,
temperature and passives are in `doc/crossings.rst`; they were run on the cells of an earlier
commit and were not run again.

The whole transistor settling run (`make loop`: every analog block on transistors, the ring and
divider included, with the logic's lock detector through `d_cosim`) was run once, on the cells of
commit 7703bee at tt, N = 12 from the searched band 13 at vmid with a 2 ns phase step, for 5 µs. The
detector asserted lock after 2.08 µs and held it to the end, with fb 4.9 ppm from N·fref; the phase
error over its last microsecond averaged −18.2 ps (tail fit −12.0 ps), and the run took 115.2 CPU
minutes on one core. It was not run again on the present cells.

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
| area | 20621 µm² (stage cells of 67.8 µm) | | | | `signoff run signoff/ring.toml` on commit e65df2b, layout |
| DRC (KLayout deck and Magic's full rules), LVS, layout fault `ring_contact` | pass | | | zero errors, match, LVS fails | same |
| wiring on each node, n0 to n7 | 34.00 to 34.52 fF (0.52 fF apart) | | | ≤ 40 fF, within 1 fF | same, the extracted layout with capacitance only, summed by `layout/node_wiring.py` |
| wiring on stage 0's rp and rn, on vpf and vnf | 64.2 fF, 23.6 fF; 217 fF, 167 fF | | | | same |
| wiring on stage 0's outputs, drawn alone | 28.5 fF (n1), 28.4 fF (n5) | | | | `make stage` on commit e65df2b, Magic, capacitance only |
| frequency with the bank empty at vmid, eight loaded buffers | 1066 MHz | 846.5 MHz | 1346 MHz | ≥ 800 MHz (plan ≥ 830 at ss) | `ring` of `signoff/ring.toml` on commit e65df2b, extracted layout |
| ring power in that run | 4.87 mW | 3.53 mW | 6.77 mW | plan ≤ 5.2 mW at tt | same |
| spacing error, mismatch off, at the outputs / ring nodes | 1.94 / 1.91 ps | | | plan about 1 ps | `ring` of a copy of `signoff/laoquad.toml` with the ring's `layout` key, `--samples 0`, on commit e65df2b, extracted layout |
| spacing error, worst of 20 fixed-seed samples | 7.23 ps (sigma 0.99 ps) | 10.35 ps (1 of 20 over 10 ps) | | ≤ 10 ps, judged at tt | same copy, 20 samples, extracted layout |

The ring now meets `ring_fmax` on its layout. Each stage has two starving pairs. The fixed pair
(lvt headers of 187.5 µm and footers of 57 µm at 1 µm) carries about 0.62 of the stage current by
its share of the starving width, from vtoi's filtered copy of the bias current, and the tuning pair (117 µm and 34.5 µm) carries
the rest from vtoi's tuning output. Together they give the ring 1.5 times the first ring's current,
and low-threshold nmos in the main and assist inverters (assists at 0.5 of the mains) give the
speed that the drawn load takes. While en_ring is low the fixed current is steered through a pair
of switches a stage into a dummy stage (a diode-connected lvt pmos of 170 µm and nmos of 26 µm
between dp and dn, drawn as a quarter in each stage), so that the fixed pair never stops. The
bank is 1.24 times the first ring's, so that band 31 at ff sits at 576 MHz at vmid. The
schematic's wire estimates (42 fF a node, 58 and 21 fF on rp and rn) give 863 MHz at ss with the
bank empty at vmid, within 1.9 % of the extracted ring's 846.5 MHz. The layout is not yet in the models
configuration, so the loop's rows, `phase_spacing` and `static_phase_error` still come from the
schematic with its estimated wire loads, and `ring_in_loop` stays on the pending list.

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
`signoff sim` runs of commit e65df2b (schematic; the settling plot is the split run).

## Using it

| command | what it does |
|---|---|
| `make lock` | the split settling run at tt with the logic's lock detector, its lock transient drawn in `build/dev/lock-tt/lock.png` |
| `make layout` | draws the ring and its bank with Magic into `build/layout/ring.gds`, and writes the ring's devices for LVS |
| `make stage` | draws stage 0 of the ring alone, extracts it with Magic (capacitance only) and prints the wiring on its two outputs |
| `make doc/ring_layout.png` | the layout plot, with the `klayout` module of `$PYTHON_EXE` |
| `make loop` | the settling run on the whole transistor IP at tt with the lock detector, about 115 CPU minutes, outside CI |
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

CI prints its wall time and CPU total on its line `ci time:`. The benches' CPU caps are tuning 20, blocks 11
and loop 20 CPU minutes a corner, 16 for the 20 samples of `ring` and 10 for `flow`, and each bench prints its `cpu_minutes`.

## Verification

| bench | kind | figures |
|---|---|---|
| `tuning` | `benches/characterise.py tuning` | every band at the window's ends and at vmid from three stepped transients, range, overlap, band step, reference spur |
| `bank` | `benches/characterise.py bank` | each bit's step at vmid, monotonic, in one transient |
| `blocks` | `benches/characterise.py blocks` | Kvco/f in three bands, drift, pump, filter, PFD and its lock window at both temperature ends, divider, bias, vtoi start-up at both temperature ends and preset, the ring's start from en_ring's release after a 5 ns pulse, its held current apart from the dummy stage, its held nodes and the fixed pair's gate step at both temperature ends; the loop model, the noise budget and the model's cold start |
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
That run pulses en_ring high for 5 ns and holds it again before the release, and prints the fixed
pair's gate step (vpf and vnf before the pulse against their mean over the run's last 20 ns), the
held node farthest from its rail and the current that the dummy stage takes while held.
The model's ring starts that long after en_ring rises, so the cold start includes it.

Four faults are planted by patches in `tests/faults/`: a band-search sign slip (logic bench), a pump
mirror slip that halves Icp (bandwidth_low), a bank switch slip (bank_monotonic) and a missing via in
the drawn ring, which LVS must find (`signoff/ring.toml`).
