# Ardiq

Ardiq is a capacitive-sensor readout hard macro on IHP SG13G2. It excites a differential sensor bridge
with a square wave at fs/4 and digitizes the sensor's charge at that 640 kHz carrier with a fully
differential switched-capacitor band-pass sigma-delta modulator (fs = 2.56 MHz, OSR 128). OTA offset
and 1/f noise stay near DC, away from the band. A signed cap_cmim trim array at the summing nodes
cancels the bridge's baseline imbalance on the carrier itself.

```
 CLK, RST_N ─► clkgen ──► P1/P2, late edges DRV and MCLK, windows W0..W3, sampling controls, EXL, CPH[1:0]
 VREF ─► exc ═ EXCP/EXCN ═ sensor bridge (off chip) ═ SUMP/SUMN ═╗
              trim (TRIM[6:0], at SUMP/SUMN) ═════════════════════╣
 dac ═ D1P/D1N ══════════════════════════════════════ res1 + ota ═ Y1 ═ res2 + ota ═ Y2 ═ comp ─► DEC
     ╚ D2P/D2N ═════════════════════════════════════════════════════╝                       │
     ▲─────────────────────── decision register (one cycle) ◄──────────────────────────────┘ ─► BS
 bias ─► ota (x2)
```

Every analog block and the logic that acts during a conversion is a hand-written SPICE subcircuit on
sg13_lv MOS and cap_cmim. The first resonator network (res1), its OTA and the trim array are drawn
from the kit's PCells by `layout/core.py` (`doc/layout.rst`), pass DRC and LVS, and every bench of the
macro simulates their extracted netlists. The whole modulator converts in ngspice at every corner
from its CLK and RST_N pins, and every node stays within 0.2 V of the rails at every corner. The
behavioural model and the trim search logic are not part of this release, and the open items are
listed in `signoff/pending`.

## Results

Corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C,
passives bcs). Every bench simulates the drawn blocks (trim, res1, ota) from their extracted layout,
with the parallel fingers of each device merged, and every other block from its schematic. The
netlist column says which blocks a bench holds. Noise from .noise is an estimate, since ngspice has
no periodic noise analysis.

The figures come from one clean-clone run of `.ci/run` on 8 cores (commit 0a0693d, this netlist),
which took 31.8 minutes (1909 s) and ended `SIGNOFF OPEN`, unless a row names another run.

| row | limit | typ | slow | fast | bench | netlist |
|---|---|---|---|---|---|---|
| function: estimate error at x = +250 fF | <= 10 fF | 0.40 fF | 0.94 fF | 0.15 fF | `mod` | macro, core extracted |
| function_typ: estimate error at x = -350 fF | <= 10 fF | 3.88 fF | | | `mod_span` | macro, core extracted |
| supply current while converting, VDD and VREF | <= 700 uA at typ | 542.6 uA | 454.1 uA | 653.5 uA | `mod` | macro, core extracted |
| OTA DC gain | >= 55 dB | 74.5 dB | 73.0 dB | 73.1 dB | `ota` | OTA extracted |
| OTA phase margin, worst of the four loops in the macro | >= 60 deg | 81.8 deg | 75.7 deg | 81.4 deg | `ota` | macro loops, core extracted |
| OTA GBW in the plain load | (15 MHz planned) | 15.3 MHz | 13.6 MHz | 16.5 MHz | `ota` | OTA extracted |
| loop crossover f_c of OTA1 in the macro, .ac estimate | <= 12 MHz | **14.0 MHz, missed** | **13.0 MHz, missed** | **14.8 MHz, missed** | `ota` | macro loops, core extracted |
| OTA white input noise, .noise estimate | <= 9.5 nV/rtHz | 7.67 nV/rtHz | 7.54 nV/rtHz | 8.50 nV/rtHz | `ota` | OTA extracted |
| in-band noise estimate at -6 dBFS | >= 78.4 dB | 78.53 dB | 78.68 dB | **78.09 dB, missed** | `ota` | OTA and macro loops extracted |
| OTA supply current | (200 uA planned) | 244 uA | 204 uA | 295 uA | `ota` | OTA extracted |
| CMFB error 16 cycles after a 100 mV kick | <= 1 % | 0.64 % | 0.36 % | 0.31 % | `cmfb` | OTA extracted |
| bias start-up after a 10 us ramp | <= 20 us | 6.6 us | 7.5 us | 6.4 us | `bias` | schematic |
| res1 settling to 0.05 % of a full-scale step, worst of 8 held P2s | <= 195 ns | | 165.9 ns | | `settle` | macro, core extracted |
| trim range, positive and negative | >= 240 fF | 396.0 fF | 431.9 fF | 360.1 fF | `trim_array` | trim extracted |
| largest trim step, worst of 5 samples | <= 8 fF | 6.40 fF | 6.98 fF | 5.82 fF | `trim_array` | trim extracted |
| smallest trim step, worst of 5 samples | >= 0 fF | 5.29 fF | 5.82 fF | 4.77 fF | `trim_array` | trim extracted |
| worst node beyond the rails, x = +250 fF, from t = 0 | <= 200 mV | 146.0 mV | 150.0 mV | 164.7 mV | `rails` | macro, core extracted |
| the same at x = -350 fF | <= 200 mV | 195.9 mV | | | `rails_span` | macro, core extracted |
| the same with a +200 fF baseline and code -33 | <= 200 mV | 141.2 mV | | | `rails_trim` | macro, core extracted |
| the same with the code stepped every 8 cycles | <= 200 mV | 142.1 mV | | | `rails_step` | macro, core extracted |
| worst plate beyond the rails while converting, x = +250 fF | <= 200 mV | 161.3 mV | 150.9 mV | 184.0 mV | `mod` | macro, core extracted |
| clkgen, dac and comp finish 176 cycles at reltol = 1e-3 | 1 | 1 | 1 | 1 | `edges` | schematic |
| phase order and function errors | 0 | 0 | 0 | 0 | `phases` | schematic |
| shortest P1/P2 non-overlap gap | >= 1 ns | 3.04 ns | 5.78 ns | 1.90 ns | `phases` | schematic |
| shortest lead from a summing-side switch to its drive plate | >= 0.5 ns | 1.86 ns | 3.54 ns | 1.12 ns | `phases` | schematic |

On the schematic, before the core was drawn (clean-clone run of commit 9aff2cf), settling took
167.2 ns, the CMFB error was 0.17, 0.22 and 0.55 %, `rails` gave 145.5, 181.2 and 149.7 mV and the
plates 145.5, 163.6 and 152.5 mV. `rails_span` keeps the least margin of all, 4.1 mV, at the summing-side
plate of res2's first storage pair at 10.75 us. The worst node of `rails` is the bench's electrode
node behind SUMP at typ, a DAC plate of res2 at slow and a storage plate of res1 just after reset at
fast.

The `ota` bench takes the OTA's own gain, GBW and noise in a plain load (7 pF of feedback, 3 pF on
the summing node and 3 pF of load), and its margin and crossover on the loops of the macro. There it
holds res1, res2, trim, exc, dac and the sensor bridge as the top level wires them, with the nets of
clkgen and comp held at the levels of a P2 and of a P1, and breaks the loop at each OTA's gates by a
voltage and a current injection. The margin row gives the worst of the four loops (each OTA in each
phase), and the crossover row the larger of OTA1's two, which the noise estimate also takes. At slow
the worst loop is OTA2's in P1, and OTA1 has 79.1 deg at 11.7 MHz in P2 and 79.3 deg at 13.0 MHz in
P1. The plain load gave 88.9 deg at slow, because it has no switch in the feedback path.

The `settle` bench converts at x = +250 fF and +500 fF, holds CLK low for eight cycles after the P2
edges of cycles 24 to 27 (one P2 of each carrier phase) and times each P2 until y1 stays within
0.05 % of the full-scale step of the value where it comes to rest. The full-scale step is a DAC packet
and a full-scale input packet, 2·C_DAC·VREF a side each, on the storage capacitor, 285 mV
differential at slow. The worst case is the P2 of cycle 25 at +500 fF, a step of 534 mV.

The drawn blocks are judged on their own by `signoff/trim.toml`, `signoff/res1.toml` and
`signoff/ota.toml`, in the same run:

| block | area | DRC | LVS | extracted wiring | own row | worst over corners |
|---|---|---|---|---|---|---|
| trim | 10501 um² | clean | match, 178 devices | 1073 fF | largest trim step, 5 samples (<= 8 fF) | 6.98 fF |
| res1 | 45979 um² | clean | match, 40 devices | 1142 fF | spread of DAC1 over storage, 5 samples (<= 1 %) | 0.41 % |
| ota | 33139 um² | clean | match, 40 devices | 1404 fF | worst margin of the macro loops (>= 60 deg) | 75.7 deg |

LVS counts the devices of the layout, with dummies and parallel fingers merged. The trim and OTA
configurations each catch a planted fault by LVS: a trim unit moved from bit 5's plate line to bit 4's, and the
OTA's input gates swapped in the schematic after the OTA was drawn. `signoff/ardiq.toml` plants a
start-up device of the bias whose gate is wired to VSS, and `bias` catches it at slow (29.3 us on
the schematic).

The `edges` run had stopped at typ, and copies of it at other step ceilings and at the crossings
stopped in about one run in three. The internal gate outputs of clkgen, its register clocks, the DAC register's master
and the comparator's latch now carry 20 fF each, which kept every logic edge below 6 V/ns in a saved
`edges` run at typ (12 V/ns before), and `edges`
has since finished in every run: the three corners in CI, ceilings of 8, 9, 11 and 12 ns, and the
four crossings (`doc/failures.rst`, `doc/crossings.rst`).

The conversions (`mod`, `mod_span`) run 16 reset cycles, then a 128-cycle triangular window after 32
settling cycles. The estimate is 2·C_DAC·D with C_DAC measured in the same run.

| bench | x | corner | C_DAC | D | estimate | error (limit 10 fF) |
|---|---|---|---|---|---|---|
| `mod` | +250 fF | typ | 251.05 fF | +0.4971 | 249.60 fF | 0.40 fF |
| `mod` | +250 fF | slow | 275.88 fF | +0.4548 | 250.94 fF | 0.94 fF |
| `mod` | +250 fF | fast | 226.22 fF | +0.5529 | 250.15 fF | 0.15 fF |
| `mod_span` | -350 fF | typ | 251.05 fF | -0.7048 | -353.88 fF | 3.88 fF |

The raw D moves against C_DAC from slow to fast, as expected, while the estimate stays on the input.

The trim bench (`make residual`) measures the sample's own bit weights with a charge run of its
array, converts at code zero with a seeded baseline imbalance near +-200 fF, applies the code that best
cancels that offset on those weights as pins and converts again. The specification's residual needs
the code found by the search logic, which is not built, so the bench prints its residual as
`nearest_residual_ff`. Its 18 conversions take about an hour on 8 cores at reltol = 1e-4, so it runs
outside CI. It was run with the drawn core extracted, three samples at each corner, on the netlist
before the window gates of res1 and res2 and the CMFB share gates were widened (`make residual` on
commit 9be091b, 54 minutes on 8 cores beside the crossings, ending `SIGNOFF PASS residual`), and
every one of its conversions finished. It has not been rerun on this netlist.

| corner | imbalance | offset at code zero | code | nearest-code residual (limit 8 fF) | worst plate |
|---|---|---|---|---|---|
| typ, sample 1 | +191 fF | +192.72 fF | -31 | 4.36 fF | 152.9 mV |
| typ, sample 2 | -182 fF | -183.54 fF | +29 | 0.97 fF | 151.4 mV |
| typ, sample 3 | +200 fF | +202.34 fF | -32 | 0.97 fF | 153.5 mV |
| slow, sample 1 | +191 fF | +192.68 fF | -28 | 1.06 fF | 189.0 mV |
| slow, sample 2 | -182 fF | -183.16 fF | +27 | 3.19 fF | 173.9 mV |
| slow, sample 3 | +200 fF | +201.13 fF | -29 | 1.06 fF | 184.9 mV |
| fast, sample 1 | +191 fF | +192.11 fF | -34 | 3.48 fF | 161.7 mV |
| fast, sample 2 | -182 fF | -183.37 fF | +32 | 0.00 fF | 164.2 mV |
| fast, sample 3 | +200 fF | +200.76 fF | -35 | 0.00 fF | 161.1 mV |

The charge run gives a unit of about 6.3 fF at typ, 6.9 fF at slow and 5.75 fF at fast, about 0.3 fF
more than on the schematic because the extracted plates couple to their bands, and bit weights within
1.1 % of binary in these samples, so the nearest code on them leaves about half a unit at most. The
estimate of a 128-cycle window is quantized. It moves in steps of about 0.87 fF at fast, 0.97 fF at
typ and 1.06 fF at slow, in proportion to C_DAC, so a residual of 0.00 fF is within half a step of
zero. On the schematic before the core was drawn (commit 7ddf800) the same bench left 0.00 to
3.17 fF.

## Simulation cost

The transient netlist of the whole macro holds 425 MOS: clkgen 142, trim 52, res2 52, ota 2 x 33,
res1 32, dac 32, comp 26, exc 12 and bias 11, against the 320 budgeted. A cycle costs about
points x iterations x devices x 5 us, since device evaluation is nearly all of the time.

`make cost` (`sweeps/cost.toml`) runs 20 conversion cycles after reset at each corner and reads
`rusage` at the end of reset and at the end of the run. The drawn core was timed on it before its
layout keys landed, on three netlists of the circuit of commit ef9acba (before the OTA's pairs were
interdigitated and the trim drivers resized): the schematics, Magic's extraction of the drawn
blocks, which writes one device for each finger, and that extraction with the fingers of each device
merged, which the macro now simulates. The typ runs of the three went one or two at a time on
8 cores, and the slow and fast runs of the merged netlist two at a time.

| netlist of trim, res1 and ota | MOS | typ | slow | fast |
|---|---|---|---|---|
| schematic, CPU s a cycle | 425 | 4.49 | | |
| Magic's extraction, CPU s a cycle | 717 | 7.92 | | |
| extraction with merged fingers, CPU s a cycle | 425 | 4.66 | 5.45 | 4.08 |
| extraction with merged fingers, accepted points a cycle | 425 | 736 | 866 | 653 |
| CI's `mod` on the merged netlist, CPU s a cycle over 177 cycles (9be091b) | 425 | 5.21 | 6.07 | 4.64 |
| CI's `mod` on this netlist, CPU s a cycle over 177 cycles (0a0693d, slower machine) | 425 | 8.20 | 8.74 | 6.95 |

The merged netlist keeps all of Magic's wiring capacitance and costs about 4 % more than the
schematic, where Magic's own would cost 1.8 times as much. The earlier figures below were measured
on the schematic with its estimated wire loads (419 MOS, before the trim array's footer holds).

| run | reltol | typ | slow | fast |
|---|---|---|---|---|
| `make cost`, CPU s a cycle | 1e-4 | 4.05 | 4.68 | 3.60 |
| `make cost`, accepted points a cycle | 1e-4 | 753 | 885 | 664 |
| `make cost`, Newton iterations a point | 1e-4 | 3.34 | 3.37 | 3.31 |
| copy at reltol = 1e-3, CPU s a cycle | 1e-3 | 1.77 | 2.23 | 1.64 |
| copy at reltol = 1e-3, accepted points a cycle | 1e-3 | 316 | 356 | 290 |
| copy at reltol = 1e-3, Newton iterations a point | 1e-3 | 3.70 | 3.85 | 3.68 |
| CI's `mod`, CPU s a cycle over 177 cycles (5bd2ede) | 1e-4 | 4.01 | 4.70 | 3.52 |
| CI's `mod`, accepted points a cycle (5bd2ede) | 1e-4 | 517 | 591 | 457 |

The 20 cycles after reset cost more than a whole conversion's average (753 against 517 points a cycle
at typ). The budget is 1.8 CPU s a cycle at the dearest corner, so at reltol = 1e-4 the cost misses
it by a factor of about 2.6. At reltol = 1e-3 the blocks take about 300 points a cycle instead of
about 500 to 750. Before the edge-rate capacitors, 7 of 13 conversions of the first full run at that
tolerance stopped (a few ns after a CLK rising edge, or where the first OTA's boosters come out of
saturation at the end of slewing), with every accepted point inside the rails. With them, the three
20-cycle copies above finished, at 1.64 to 2.23 s a cycle.

CI's eight whole-macro conversions were then run on a scratch copy of this netlist with
`.option reltol=1e-3` in the deck (`signoff sim` of `mod`, `mod_span`, `rails` and `rails_span` at
their corners, eight runs at once on 8 cores). All eight finished, and the rails figures stayed within
0.4 mV of CI's, but the estimate moved by about 1 % of gain, two to four quantization steps:

| conversion | estimate at 1e-4 (CI, f398a76) | estimate at 1e-3 | CPU s a cycle at 1e-4 (CI, f398a76) | at 1e-3 |
|---|---|---|---|---|
| `mod`, typ, +250 fF | 249.45 fF | 252.13 fF | 4.78 | 1.93 |
| `mod`, slow, +250 fF | 249.33 fF | 251.55 fF | 5.39 | 2.16 |
| `mod`, fast, +250 fF | 251.18 fF | 254.62 fF | 4.25 | 1.70 |
| `mod_span`, typ, -350 fF | -353.27 fF | -357.07 fF | 4.76 | 1.89 |

The function rows would still pass at 1e-3 (7.07 fF at most against 10 fF), but a figure that moves
with the tolerance by more than the trim residual's quantization step measures the simulator, and
the slow corner would still miss 1.8 s. The whole-macro runs therefore keep signoff's reltol = 1e-4,
a 10 ns ceiling and no breakpoints of their own, and only `edges` runs at 1e-3. The trim bench's 18
conversions would take about 6300 CPU s even at 1e-3, on top of about 7200 s for CI's other benches,
past the 3 CPU hours of the whole signoff run, so it stays outside CI. Each supply ramp is
written in 1 ns segments, which adds 50 points once (`doc/failures.rst`). The miss and its attempts
stand in `signoff/pending` under `transient_cost`.

The step is set by the logic. Copies of the 20-cycle run at typ that differ from it in one setting
took these Newton iterations over the whole run (reset included), against 77.9 thousand at reltol =
1e-4: 56.8 thousand at reltol = 3e-4, 58.3 thousand with trtol = 20, 59.8 thousand with trapezoidal
integration and 37.7 thousand at reltol = 1e-3. None of them reaches 1.8 s. Over three cycles of the
reference run, the node with the largest third difference at each accepted point (the one that
bounds the step) was a logic node of clkgen, the DAC register or the comparator at about three
quarters of the points, each of about 30 such nodes taking 5 to 20 points a cycle. The cost
therefore follows the number of separate logic edges in a cycle, and the next clock generator must
have fewer of them.

A floor for that clock generator was measured on scratch copies of the 20-cycle run at typ, which
are not kept in the repository. clkgen's outputs were first saved over a 36-cycle run of the same
bench, and a copy of the macro then took its 31 outputs from behavioural sources that replay those
edges (each edge at its recorded time, with a tanh ramp of its recorded rise time). Four runs went at
once on 8 cores:

| clkgen in the run | MOS | CPU s a cycle | points a cycle | iterations a point |
|---|---|---|---|---|
| transistors (commit 85339ce, before the edge-rate capacitors) | 419 | 3.81 | 742 | 3.42 |
| behavioural, recorded edges | 277 | 2.07 | 614 | 3.23 |
| behavioural, edges 3 times slower | 277 | 1.74 | 496 | 3.30 |
| behavioural, edges 6 times slower | 277 | 1.64 | 461 | 3.34 |

So the switched network behind clkgen takes most of the points on its own, slower phase edges save
about a quarter of them, and a clock generator of no devices with slow edges would leave the cycle
within about 10 % of 1.8 s. Its 31 outputs need at least 62 MOS of buffers, so 320 MOS also needs
fewer devices in the other blocks. The CPU figures of a batch depend on what else the
machine runs, so only the ratios within one batch compare.

Every conversion of CI finished at every corner, on the drawn core as on the schematic. `make
ceilings` reran the four conversions of CI at step ceilings of 5 ns and 20 ns, from the clean-clone
run of commit 5bd2ede, on the schematic before the core was drawn. All four finished at 5 ns and all
four at 20 ns. They have not been rerun on the drawn core. On the netlist before the edge-rate capacitors, `mod` at
slow had stopped at a CLK rising edge at 20 ns (`doc/failures.rst`).

In the clean-clone run of `.ci/run` (commit 0a0693d, 8 cores, empty HOME, beside a copy of the
shared documents) the spec check of `signoff run signoff/ardiq.toml` took 1892 s and the whole of
`.ci/run` 1909 s, 31.8 minutes, past the 30 minutes planned, and it ended `SIGNOFF OPEN`. Its
simulations and measurements each run on one thread, and together they took 10444 s of ngspice
analysis time by the logs of that run, about 2.9 of the 3 CPU hours, with the drawn blocks'
configurations on top. The ten whole-macro transients took 9043 s of it and `settle` 634 s. That
machine was slower than the one of the earlier runs: the 20-cycle run of `make cost` at typ took
6.58 CPU s a cycle on the netlist of commit f0e2662 and 6.63 s on this one, side by side, against
4.66 s when that netlist was first timed. The earlier clean-clone run of commit 9be091b took 20.0
minutes, and its ten whole-macro transients 6142 s. The trim bench's 18 conversions of 177 cycles took
70 minutes on 8 cores beside `make ceilings` and the crossings, on the schematic before the core
was drawn, which is why it runs outside CI (`make residual`).

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout 0.30 (for the kit's
PCells), Tcl 8.6 with tcllib, GNU make, and `signoff`, the project's sign-off tool, which brings
Magic and netgen for LVS and extraction. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

    make typ     # the whole modulator at typical, x = +250 fF: estimate, error, supply current and cost
    make test    # unit tests, then signoff run on every configuration in signoff/

`make corners` repeats `make typ` at the slow and fast corners. `make cost` times 20 conversion cycles
after reset at every corner and counts the MOS devices (`sweeps/cost.toml`). `make residual` runs the
trim bench at every corner with three mismatch samples (`sweeps/residual.toml`, about an hour on 8
cores, outside CI). `make ceilings`, after `make test` or `make residual`, reruns every conversion of
those runs at step ceilings of 5 ns and 20 ns. `make crossings` runs the block benches at four
crossings of the ranges that the three corners do not reach (`sweeps/crossings.toml`, results in
`doc/crossings.rst`). `make drift` runs the drift of the trimmed residual from 0 C to 85 C (three
conversions, outside CI). `make gds` draws the core into `build/core`, `make merged` extracts it and
merges the parallel fingers into `build/merged`, `make core` runs signoff on the three drawn blocks
alone, and `make pictures` redraws the PNG views in `doc/`. Every target that simulates the macro
builds `build/merged` first. `make trim`, `make sndr` and `make datasheet` are not built yet and say
so.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VREF | input | 1.0 V excitation and DAC reference from the sensor chip |
| VCM | input | 0.6 V output common mode of both resonators |
| CLK | input | 2.56 MHz, 50 % duty; P1 follows the high half, P2 the low half |
| RST_N | input | active low; hold it low for at least 12 CLK cycles after power-up |
| TRIM[6:0] | input | trim code, TRIM[6] sign, TRIM[5:0] magnitude |
| EXCP, EXCN | output | excitation of the bridge, VSS to VREF, two cycles high and two low, in antiphase |
| SUMP, SUMN | input | sense electrodes, held at VSS level by the first resonator |
| BS | output | bit stream, valid at the CLK rising edge |
| CPH[1:0] | output | carrier phase of the BS bit present at the same CLK rising edge |

## Operation

EXCP reaches SUMP through Cp = C0 + x/2 and SUMN through Cn = C0 - x/2, and EXCN does the reverse, so
every excitation edge puts x·VREF on SUMP and the opposite on SUMN. The figures in this README hold
for a bridge of C0 = 500 fF per arm, with 2 kOhm in series with each electrode, 0.3 pF from each
electrode to ground and a baseline imbalance of up to ±200 fF. A larger C0 or electrode capacitance
slows the first resonator and raises its noise. The input charge follows
x·VREF·c[n] with c = (+1, 0, -1, 0), and CPH = 0, 1, 2, 3 gives c = +1, 0, -1, 0 for the BS bit at the
same CLK rising edge. The demodulated output is

    D = sum(w·BS·c) / sum(w·|c|)

with BS read as +1 or -1 and w a triangular (sinc2) window of 128 cycles, taken after 32 cycles of
settling. The estimate of x is 2·C_DAC·D, where C_DAC is one 250 fF DAC unit at the corner in use. Each
side of the first DAC is two such units driven complementarily between VSS and VREF, so full scale is
2·C_DAC = 500 fF and x = +250 fF reads D = +0.5. The absolute gain follows cap_cmim (+-10 % over the
capacitor corners) and is calibrated in production together with the sensor.

The trim adds (1 - 2·TRIM[6])·TRIM[5:0]·6 fF to x. TRIM[6] = 0 adds and TRIM[6] = 1 subtracts, so a
bridge whose baseline reads +150 fF is trimmed with TRIM[6] = 1 and a magnitude of 25. Each plate of
the array is driven by a NAND of its bit and the excitation phase from VREF, so a disabled plate sits
at VREF and injects no charge. The drivers of the three largest bits are sized on their extracted
plates to move them over 14 to 16 ns at typ, at about the pace of the bridge's own charge.

Every drive plate moves only while its summing-side plate is held by a closed switch. The clock
generator derives P1 and P2 from CLK and a delay line of inverters into MIM capacitors, with no loop,
and two late edges from the same line. DRV follows the phases a few gates late, so the DAC plates take
their decision level 1.2 to 3.7 ns after P2 rises and their reset level after P2 has fallen (fast to
slow, `phases` bench). MCLK, the late P2 edge, rises after DRV has fallen and falls with CLK. The
excitation and the trim plates follow EXL on the rising edge of MCLK, and res2's sampling pairs are
shorted on it. Every level holds through the gaps, which last 2.0 to 6.1 ns. The excitation drivers
are small, so the bridge's charge arrives over 11 to 23 ns, which the first OTA can follow. The DAC's
register captures the comparator's decision while MCLK is high and closes when CLK rises, a few gates
before P1 rises and the comparator resolves the next decision. A buffer keeps its input switch off the
comparator's latch. The internal gate outputs of the clock generator, the register and the
comparator carry 20 fF each, which held every logic edge below 6 V/ns at typ.

The summing nodes have no DC path during conversion. Their common mode is set while RST_N is low, when
both resonators hold their summing nodes at VSS and their outputs at VCM, and it then follows the output
common mode. We therefore release reset only after the switched-capacitor CMFB has settled, which takes
about 12 cycles. In reset the comparator's tail is cut and its nodes are held high, every window is
open, and the counter holds state 0, so the first cycle after reset has CPH = 0.

## Documents

- `doc/design_review.rst`: the review cases and the test or run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/layout.rst`: the drawn core and how it is built.
- `doc/crossings.rst`: the block benches at the crossings.
