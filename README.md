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
| ring | `cells/ring.sch` | four pseudo-differential current-starved stages, assist inverters, 5-bit MIM bank on all eight nodes (one MIM and one switch a bit and node), start switches |
| vtoi | `cells/vtoi.sch` | vctrl to the ring's starving gate voltages, I = I0 + gm·(vctrl − vmid); I0's mirror gates filtered near 3 kHz and bypassed during start-up |
| bias | `cells/bias.sch` | k·VDD/R reference with start-up, its resistor 63 % generic_po and 37 % high_po for a flat ring frequency over temperature; Icp, I0 and vmid (9/19 of VDD) |
| cp | `cells/cp.sch` | current-steering pump with a replica amplifier and a preset path from vmid |
| lpf | `cells/lpf.sch` | 11 kΩ poly resistor, 86 pF and 2.4 pF MIM capacitors |
| pfd | `cells/pfd.sch` | tri-state PFD of kit flip-flops with a reset delay, `wide` flag from the up/down pulse width against an RC sensed by an lvt inverter |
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

Every figure here comes from the schematic (transistors with junction areas and estimated wire
loads) or from the model, as its row says; nothing is drawn yet. The figures of record are those of
the whole CI run (`.ci/run`, `signoff run signoff/laoquad.toml`), which prints every row at tt, ss
and ff into `build/signoff/laoquad/report.json`. The table gives the CI run of commit e2c5e44 on
8 cores, whose cells, decks and benches are those of this README except for the settled error's fit
window (below), unless a row names another run.

| figure | tt | ss | ff | row | run, source |
|---|---|---|---|---|---|
| band 0 / 31 at vmid (MHz) | 1093 / 373 | 856 / 270 | 1409 / 530 | plan ≥ 830 at ss, ≤ 580 at ff | `blocks`, schematic |
| range, lowest / highest over the bands (MHz) | 304 / 1321 | 223 / 1037 | 427 / 1687 | ≤ 600 / ≥ 800 | `tuning`, schematic |
| band overlap, largest band step | 88.3 %, 5.9 % | 84.2 %, 7.1 % | 90.0 %, 5.4 % | ≥ 10 % | `tuning`, schematic |
| bank step at a carry, monotonic | 5.9 %, yes | 7.1 %, yes | 5.4 %, yes | ≤ 10 % | `bank`, schematic |
| reference spur | −73.2 dBc | −76.5 dBc | −69.5 dBc | ≤ −35 dBc | `tuning` (pump ripple and Kvco), schematic |
| Kvco/f across the window, bands 0, 16, 31 (/V) | 0.53 to 0.61 | 0.45 to 0.66 | 0.49 to 0.64 | plan ≥ 0.50 | `blocks`, schematic |
| drift at band 16 and vmid, −40 to 125 °C | 0.83 % | 1.80 % | 2.57 % | plan ≤ 4 % | `blocks`, schematic |
| bandwidth over every band and N (MHz) | 1.21 to 1.41 | 0.93 to 1.42 | 1.23 to 1.60 | 0.7 to 2.5 | `blocks`, model |
| peaking | 1.11 dB | 1.09 dB | 1.38 dB | ≤ 2 dB | `blocks`, model |
| cold start to lock, worst N | 10.6 µs | 11.4 µs | 10.0 µs | ≤ 15 µs | `blocks`, model with the logic |
| jitter, 10 kHz to 25 MHz, gain end | 15.3 ps | 20.0 ps | 11.8 ps | ≤ 12 ps (unmet, pending) | `blocks`, noise budget (estimate) |
| `wide` thresholds at both temperature ends | 375 to 425 ps | 425 to 475 ps | 325 to 375 ps | 300 to 500 ps | `blocks`, schematic |
| vtoi settled after enable, both temperature ends | 1029 ns | 1185 ns | 904 ns | ≤ 1920 ns | `blocks`, schematic |
| split settling, N = 12, 2 ns step: detector asserted | 1.46 µs | 2.30 µs | 1.48 µs | | `loop`, behavioural ring with transistor pump, PFD, filter, vtoi and bias |
| the model on the same step: difference | 6.4 % | 7.9 % | 5.4 % | ≤ 20 % | `loop`, model against the split run |
| pump and PFD offset over the window, nominal | 5.6 ps | 8.6 ps | 3.3 ps | | `loop`, schematic |
| offset under mismatch, worst of 5 samples | | 47.9 ps | | ≤ 50 ps (plan) | `loop`, schematic |
| split settling, error over the last µs of a 12 µs run | −10.4 ps | −12.0 ps | −6.6 ps | | the `loop` split decks of e2c5e44 run to 12 µs by hand |
| ten cycles at N = 16 from lock | 16 counts, right signs | same | same | | `loop`, whole transistor IP |
| power in lock at 800 MHz | 12.0 mW | 9.9 mW | 14.5 mW | ≤ 14 mW at tt | `loop`, whole transistor IP |
| spacing error, worst of 20 samples | 7.14 ps | | | ≤ 10 ps | `ring`, schematic |
| logic bench | 31 cases, 0 failures, 0 unknown outputs after reset | | | | `logic` |

The static phase error row (≤ 80 ps, judged at ss) takes the worst of the offsets and the split
run's settled error. In the e2c5e44 run it read 58.5 ps, because the settled error's tail fit took
only the last 1.5 µs of the run and extrapolated 47 ps past where the run settles (−12.0 ps at ss in
the 12 µs run); the fit now takes the last 3 µs (`doc/failures.rst`, "Settled phase error
extrapolated 47 ps too far at ss"). A hand run of `loop` at ss with the 3 µs fit (`signoff sim`,
schematic) gave a settled error of −14.3 ps, so the row there reads the 47.9 ps offset under
mismatch.

That CI run took 1911 s (31.8 minutes) of wall time and 134.7 CPU minutes (7973 s user and 111 s
system), and ended SIGNOFF OPEN with every miss on the pending list. Each bench prints its
`cpu_minutes`; in that run `tuning` took 10.4, 8.5 and 12.7 at tt, ss and ff, `bank` 0.7, 0.6 and
1.0, `blocks` 8.3, 7.0 and 8.6, and `loop` 15.0, 15.9 and 16.4, against the plan's caps of 12, 8 and
20. `tuning` at ff and `blocks` at tt and ff were over their caps by up to 0.7 CPU minutes with
eight runs sharing the cores; `blocks` alone took 7.6 at tt in a hand run of this README's benches.
On a 2-core machine the same 134.7 CPU minutes would take about 70 minutes plus the build, inside
CI's 120; that is an estimate from the 8-core run, not a run on 2 cores.

The jitter estimate is led by the mirrors of vtoi after its gate filters (`doc/phase_noise.rst`), so
the row is on the pending list with its three attempts. vtoi now carries eight times its old
current for noise, so the power at tt rose to 12.0 mW against the plan's 10 mW, and Kvco/f falls to
0.45/V at ss at the window's end against the plan's 0.50/V; the bandwidth rows still hold. The
crossings of supply, temperature and passives are in `doc/crossings.rst`.

The whole transistor settling run (`make loop`: every analog block on transistors, the ring and
divider included, with the logic's lock detector through `d_cosim`) was run once on the cells of
this README at tt, N = 12 from the searched band 13 at vmid with a 2 ns phase step, for 5 µs. The
detector asserted lock after 2.08 µs and held it to the end, with fb 4.9 ppm from N·fref; the phase
error over its last microsecond averaged −18.2 ps (tail fit −12.0 ps), and the run took 115.2 CPU
minutes on one core. The split run at tt in the table asserts at 1.46 µs on the same step.

![ring tuning curves](doc/tuning.png)

![closed-loop settling](doc/lock.png)

Both plots are drawn by `doc/plots.py` from the run folders of hand runs of `tuning` and `loop` at tt
(`signoff sim`) on the cells of this README (schematic; the settling plot is the split run).

## Using it

| command | what it does |
|---|---|
| `make loop` | the settling run on the whole transistor IP at tt with the lock detector, about 115 CPU minutes, outside CI |
| `make crossings` | each block's shortest bench at the crossings, outside CI |
| `make checks` | the pump's charge per switch, its DC mismatch and the bias's one-DC-solution check, outside CI |
| `make rtl` | lint, synthesis without latches, and the lock detector compiled for `d_cosim` |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run signoff/laoquad.toml` |

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest,
and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which CI prints. `.ci/run` installs what CI needs and calls `make test`.

CI prints its wall time and CPU total on its line `ci time:`. The benches' CPU caps are tuning 12, blocks 8
and loop 20 CPU minutes a corner, and each bench prints its `cpu_minutes`.

## Verification

| bench | kind | figures |
|---|---|---|
| `tuning` | `benches/characterise.py tuning` | every band at the window's ends and at vmid from three stepped transients, range, overlap, band step, reference spur |
| `bank` | `benches/characterise.py bank` | each bit's step at vmid, monotonic, in one transient |
| `blocks` | `benches/characterise.py blocks` | Kvco/f in three bands, drift, pump, filter, PFD and its lock window at both temperature ends, divider, bias, vtoi start-up at both temperature ends and preset; the loop model, the noise budget and the model's cold start |
| `loop` | `benches/characterise.py loop` | band search, split settling with the lock detector through `d_cosim`, ten cycles at N = 16 on transistors, offsets (under mismatch at ss), the model on the same step |
| `ring` | `benches/ring.sp` | adjacent-phase spacing error, 20 mismatch samples |
| `logic` | `benches/logic.py` | Icarus reset test and the self-checking cases around the model |

Three faults are planted by patches in `tests/faults/`: a band-search sign slip (logic bench), a pump
mirror slip that halves Icp (bandwidth_low) and a bank switch slip (bank_monotonic).
