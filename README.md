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
and ff; its report is `build/signoff/laoquad/report.json`. The hand runs below were made on this
design with `python3 benches/characterise.py BENCH --corner C` before that run.

| figure | value | run, source |
|---|---|---|
| bands at vmid, code 0 / 31 | 1153 / 384 MHz tt, 940 / 289 MHz ss, 1432 / 529 MHz ff | ring design sweep, schematic |
| largest band step at vmid | 7.1 % tt, 8.1 % ss, 5.9 % ff | ring design sweep, schematic |
| bank steps at every carry, ss | monotonic, 1.6 to 6.9 %, weight error 2.7 % | `bank --corner ss`, schematic |
| spacing error, worst of 20 samples | 8.37 ps (row 10 ps) | `signoff sim ... ring --corner tt`, schematic |
| drift at band 8 and vmid, −40 to 125 °C | −2.1/+0.8 % tt, −3.9/+3.1 % ss, +2.0/−3.8 % ff | bias design runs, schematic |
| pump offset, nominal over the window | −5.6 to 3.0 ps tt, −7.2 to 5.0 ps ss, −5.2 to 1.1 ps ff | `cp_offset.sp`, schematic |
| pump offset under mismatch at ss, worst of 5 | 41.0 ps (row 80 ps) | `cp_offset.sp`, schematic |
| split settling at ff, N = 12, 2 ns step | detector asserted 2.72 µs after the step, −3 ppm | `loop --corner ff`, behavioural ring with transistor pump, PFD, filter, vtoi, bias |
| split settling at tt (four-bit ring) | detector asserted 2.66 µs, model 2.76 µs, model error 6.5 % | `loop --corner tt`, as above, and the model |
| ten cycles at N = 16 started in lock, tt (four-bit ring) | 16 ring cycles every fb period, 10 of 10 corrections right, 7.69 mW | `loop --corner tt`, whole transistor IP |
| bandwidth, peaking over every band and N, tt (four-bit ring) | 0.83 to 1.55 MHz, 1.49 dB | `blocks --corner tt`, model |
| cold start at the worst N, ff | lock in under 15 µs | `blocks --corner ff`, model |
| jitter, 10 kHz to 25 MHz, estimate | 11.9 ps at every N and 15.3 ps at the 0.65× gain end tt, 19.5 ps ss, 12.1 ps ff at the gain end (unmet, row 12 ps) | `signoff sim ... blocks --corner C`, noise budget, schematic |
| logic bench | 31 cases, 0 failures, 0 unknown outputs after reset | `python3 benches/logic.py` |

The jitter estimate is still led by the mirrors of vtoi after its gate filters (`doc/failures.rst`),
so the row is on the pending list. The whole transistor settling run (`make loop`) was not run on this design.

![ring tuning curves](doc/tuning.png)

![closed-loop settling](doc/lock.png)

Both plots are drawn by `doc/plots.py` from the run folders of hand runs of `tuning` and `loop` at tt
on the four-bit ring (schematic, split settling run), before the bank grew to five bits.

## Using it

| command | what it does |
|---|---|
| `make loop` | the settling run on the whole transistor IP at tt with the lock detector, about 45 CPU minutes, outside CI |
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
| `blocks` | `benches/characterise.py blocks` | Kvco/f in three bands, drift, pump, filter, PFD, divider, bias and preset; the loop model, the noise budget and the model's cold start |
| `loop` | `benches/characterise.py loop` | band search, split settling with the lock detector through `d_cosim`, ten cycles at N = 16 on transistors, offsets (under mismatch at ss), the model on the same step |
| `ring` | `benches/ring.sp` | adjacent-phase spacing error, 20 mismatch samples |
| `logic` | `benches/logic.py` | Icarus reset test and the self-checking cases around the model |

Three faults are planted by patches in `tests/faults/`: a band-search sign slip (logic bench), a pump
mirror slip that halves Icp (bandwidth_low) and a bank switch slip (bank_monotonic).
