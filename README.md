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

The whole analog IP is the subcircuit `laoquad` in `spice/laoquad.sp`. Its ports are listed there.
`spice/laoquad_split.sp` replaces the ring, phase buffers and divider by the behavioural oscillator
and divider of `spice/vco_behavioural.sp`, for settling runs at corners where the whole transistor
deck is too slow.

## Results

RESULTS

## Using it

| command | what it does |
|---|---|
| `make loop` | builds the netlists and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run signoff/laoquad.toml` |

The project needs ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest,
and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which CI prints. `.ci/run` installs what CI needs and calls `make test`.

CITIME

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
