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
sg13_lv MOS and cap_cmim, and the whole modulator converts in ngspice at every corner. The trim array,
the first resonator network and the OTA are drawn by one KLayout script from the kit's PCells, and each
is clean in DRC and LVS. The behavioural model and the trim search logic are not built yet, and the
open items are listed in `signoff/pending`.

## Results

Corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C,
passives bcs). Every figure below names its view: extracted means the block's netlist from its drawn
layout, schematic means the hand-written netlist. Noise from .noise is an estimate, since ngspice has no
periodic noise analysis.

The figures below come from one clean-clone run of `.ci/run` on 8 cores (commit 795a5b6), with
every block on its schematic except the extracted trim and res1, unless a row says otherwise.

| row | limit | typ | slow | fast | bench, view |
|---|---|---|---|---|---|
| OTA DC gain | >= 55 dB | 73.9 dB | 72.2 dB | 73.2 dB | `ota`, schematic |
| OTA phase margin | >= 60 deg | 88.2 deg | 88.7 deg | 87.1 deg | `ota`, schematic |
| OTA loaded GBW | (15 MHz planned) | 16.1 MHz | 14.6 MHz | 17.3 MHz | `ota`, schematic |
| OTA white input noise, .noise estimate | <= 9.5 nV/rtHz | 8.44 nV/rtHz | 8.29 nV/rtHz | 9.27 nV/rtHz | `ota`, schematic |
| in-band noise estimate at -6 dBFS | >= 78.4 dB | 78.54 dB | 78.69 dB | **78.11 dB, missed** | `ota`, schematic |
| OTA supply current | (280 uA planned) | 270 uA | 225 uA | 326 uA | `ota`, schematic |
| CMFB error 16 cycles after a 100 mV kick | <= 1 % | 0.13 % | 0.17 % | 0.56 % | `cmfb`, schematic |
| bias start-up after a 10 us ramp | <= 20 us | 6.6 us | 7.5 us | 6.4 us | `bias`, schematic |
| trim range, positive and negative, worst of 6 runs | >= 240 fF | 395.8 fF | 431.7 fF | 359.9 fF | `trim_array`, extracted |
| largest trim step, worst of 6 runs | <= 8 fF | 6.37 fF | 6.95 fF | 5.80 fF | `trim_array`, extracted |
| smallest trim step, worst of 6 runs | >= 0 fF | 5.86 fF | 6.43 fF | 5.29 fF | `trim_array`, extracted |
| res1 settling to 0.05 %, from the P2 edge | <= 195 ns | | 144.4 ns | | `settle`, extracted res1 and trim |
| supply current while converting, VDD and VREF | <= 700 uA at typ | 590 uA | 494 uA | 711 uA | `mod` |
| plate excursion beyond the rails, `mod` | <= 200 mV | 174.6 mV | 196.6 mV | 172.4 mV | `mod` |
| plate excursion beyond the rails, trim bench, worst of the samples that ended | <= 200 mV | **250.4 mV, missed** | **233.6 mV, missed** (2 of 3) | **222.5 mV, missed** (2 of 3) | `trim` |

The whole modulator converts on transistors in the `mod` (x = +250 fF) and `mod_span` (x = -350 fF)
benches, each a 310-cycle transient with a 256-cycle triangular window after 32 settling cycles. The
estimate is 2·C_DAC·D with C_DAC measured in the same run.

| bench | x | corner | C_DAC | D | estimate | error (limit 10 fF) |
|---|---|---|---|---|---|---|
| `mod` | +250 fF | typ | 250.31 fF | +0.4990 | 249.82 fF | 0.18 fF |
| `mod` | +250 fF | slow | 275.61 fF | +0.4537 | 250.11 fF | 0.11 fF |
| `mod` | +250 fF | fast | 225.44 fF | +0.5528 | 249.25 fF | 0.75 fF |
| `mod_span` | -350 fF | typ | 250.31 fF | -0.6991 | -349.99 fF | 0.01 fF |

The raw D moves against C_DAC from slow to fast, as expected, while the estimate stays on the input.

The trim bench puts a seeded baseline imbalance near ±200 fF in the bridge, measures the offset at code
zero with a 128-cycle window, applies the nearest code as pins and measures the residual with 256
cycles. The specification's residual needs the code found by the search, which is not built, so the
bench prints this residual as `nearest_residual_ff` and the `residual_offset` row stays pending.

| corner | imbalance | offset | code | nearest-code residual |
|---|---|---|---|---|
| typ, sample 1 | +191 fF | +190.78 fF | -31 | 3.89 fF |
| typ, sample 2 | -182 fF | -182.71 fF | +30 | 6.79 fF |
| typ, sample 3 | +200 fF | +201.66 fF | -34 | 13.49 fF |
| slow, sample 1 | +191 fF | +192.92 fF | -29 | 7.86 fF |
| slow, sample 2 | -182 fF | -182.43 fF | +28 | 10.27 fF |
| slow, sample 3 | +200 fF | | | still converting when this page was written |
| fast, sample 1 | +191 fF | +190.30 fF | -35 | 8.66 fF |
| fast, sample 2 | -182 fF | -182.16 fF | +33 | 6.48 fF |
| fast, sample 3 | +200 fF | | | still converting when this page was written |

The nearest code is computed with the bench's replica unit (6.06 fF at typ), while the extracted
unit with its wiring is about 6.3 fF, so the larger codes overshoot by several fF. The search will
find its code on the modulator's own counts and does not depend on that estimate.

The drawn blocks, from `signoff run` on their own configurations (extracted):

| block | area | DRC | LVS | row of our own | typ | slow | fast |
|---|---|---|---|---|---|---|---|
| trim | 9,727 um² | clean | match, 206 devices | largest step, worst of 5 samples (<= 8 fF) | 6.37 fF | 6.95 fF | 5.80 fF |
| res1 | 45,750 um² | clean | match, 40 devices | spread of DAC1 over storage, worst of 5 samples (<= 1 %) | 0.17 % | 0.17 % | 0.41 % |
| ota | 31,139 um² | clean | match, 40 devices | phase margin (>= 60 deg) | 87.9 deg | 88.2 deg | 86.5 deg |

The macro configuration simulates the extracted trim and res1. The OTA stays a schematic there,
because its extracted netlist makes a conversion 1.65 times slower (9.7 against 5.9 CPU seconds a
cycle in 70-cycle runs of the mod deck at typ), which would put CI over two hours. On the extracted
OTA the `ota` bench gives the schematic's gain and noise within 0.1 % and a CMFB error of 0.29, 0.25
and 0.14 % at typ, slow and fast (see `doc/layout.rst`).

Two rows of our own are open. The in-band noise estimate at fast is 78.11 dB against the 78.4 dB of
the noise budget. The trim bench's conversions take the summing-side plates up to 250 mV beyond the
rails at typ, 234 mV at slow and 223 mV at fast, against the 200 mV we allow, because with the input trimmed to
nearly zero the DAC's charge is no longer offset by the bridge's. `signoff/pending` gives the figures
and the attempts.

## Simulation cost

The transient netlist of the whole modulator holds 487 MOS: clkgen 174, trim 80, ota 2 x 33, res2 52,
res1 32, dac 32, comp 28, exc 12 and bias 11. That is over the 350 planned. In the clean-clone CI run
of this release the conversions took 7.9 to 9.1 CPU seconds a cycle (`cpu_s_per_cycle` of `mod` and
`mod_span`, eight simulations on 8 cores), against the budget of 1.0 CPU second a cycle. In profiles
of copies at typ and slow, about 500 of the 570 to 650 time points of a cycle sit in the cascades that follow the two CLK edges.

The conversions run with Gear integration, reltol = 1e-4, KLU and 1 TOhm from every node to ground
(`rshunt`), and the benches ramp the supply in 50 ns. ngspice applies no voltage limiting to the kit's
MOS model, which is compiled from Verilog-A, and after a Newton step that fails it retries from the
failed iterate, so a long step into or across a clock edge can end a run with "timestep too small".
The bench therefore keeps the step short only there: two sources that drive only their own resistors
put simulator breakpoints 3, 2 and 1 ns before each CLK edge and every 1 ns over the 16 ns after it,
and between them the step may grow to 10 ns. In eight copies of the `mod` decks run at once this
cost 4 to 7 % less than a 2 ns ceiling and about 13 % less than the uniform 1 ns ceiling of the
previous release, and in this CI run the same decks took about 10 % longer than those copies. A 10 ns
ceiling alone, breakpoints only after the edges (also with reltol = 3e-4), reltol = 1e-3, and trtol
= 10 or 20 each stopped a conversion at typ, slow or fast; reltol = 3e-4 with the breakpoints before
and after was run only for 60 cycles at typ. The shunt gives the summing
nodes and the held storage plates, which have no DC path, a leak of at most 1.3 pA, so a held 7 pF
pair loses 6e-8 of its charge per cycle. `doc/failures.rst` describes how each stop was traced and
what changed in the design.

In this CI run the configurations of the drawn blocks ended within 11 minutes, beside the macro's.
The macro's benches were still running at 123 minutes, with the trimmed conversions of slow sample 3
and fast sample 3 unfinished, when this page was written: the ninth trim chain again started only
when the first chains ended (at 71 minutes), so CI still takes about two hours, against the 30
minutes planned and the 120 allowed.

## Getting started

The project needs ngspice 45 and KLayout 0.30 with the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 with
tcllib, GNU make, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

    make typ     # the whole modulator at typical, x = +250 fF: estimate, error and supply current
    make test    # unit tests, the drawn core, then signoff run on every configuration

`make corners` repeats `make typ` at the slow and fast corners. `make gds` draws the core into
`build/core`, `make core` draws it and runs `signoff run` on the configurations of the three drawn
blocks, and `make pictures` renews the layout views in `doc/`. `make crossings` runs the block benches
at four crossings of the ranges that the three corners do not reach (`sweeps/crossings.toml`, outside
CI, results in `doc/crossings.rst`). `make drift` runs the drift of the trimmed residual from 0 C to
85 C (three conversions, too long for CI) and has not been run for this release. `make trim`,
`make sndr` and `make datasheet` are not built yet and say so.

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
every excitation edge puts x·VREF on SUMP and the opposite on SUMN. The input charge follows
x·VREF·c[n] with c = (+1, 0, -1, 0), and CPH = 0, 1, 2, 3 gives c = +1, 0, -1, 0 for the BS bit at the
same CLK rising edge. The demodulated output is

    D = sum(w·BS·c) / sum(w·|c|)

with BS read as +1 or -1 and w a triangular (sinc2) window of 256 cycles, taken after 32 cycles of
settling. The estimate of x is 2·C_DAC·D, where C_DAC is one 250 fF DAC unit at the corner in use. Each
side of the first DAC is two such units driven complementarily between VSS and VREF, so full scale is
2·C_DAC = 500 fF and x = +250 fF reads D = +0.5. The absolute gain follows cap_cmim (+-10 % over the
capacitor corners) and is calibrated in production together with the sensor.

The trim adds (1 - 2·TRIM[6])·TRIM[5:0]·6 fF to x. TRIM[6] = 0 adds and TRIM[6] = 1 subtracts, so a
bridge whose baseline reads +150 fF is trimmed with TRIM[6] = 1 and a magnitude of 25.

Every drive plate moves only while its summing-side plate is held by a closed switch. The clock
generator derives P1 and P2 from CLK and a delay line, with no loop, and two late edges from the same
line: DRV rises 1.5 to 6 ns after P1 (fast to slow) and falls as long after P2 rises, and MCLK, the
late P2 edge, rises two gates after DRV falls and falls with CLK. The DAC plates take their reset level on the
rising edge of DRV and their decision level on its falling edge, the excitation and the trim plates
follow EXL on the rising edge of MCLK, and res2's sampling pairs are shorted on it. Every level holds
through the gaps. The excitation drivers are small, so the bridge's charge arrives over 16 to 19 ns,
which the first OTA can follow. The DAC's register captures the comparator's decision while MCLK is
high and closes with CLK, about 5 ns before P1 rises and the comparator resolves the next decision.
A buffer keeps its input switch off the comparator's latch.

The summing nodes have no DC path during conversion. Their common mode is set while RST_N is low, when
both resonators hold their summing nodes at VSS and their outputs at VCM, and it then follows the output
common mode. We therefore release reset only after the switched-capacitor CMFB has settled, which takes
about 12 cycles. In reset the comparator's tail is cut and its nodes are held high, and the counter
holds state 0, so the first cycle after reset has CPH = 0.

## Documents

- `doc/design_review.rst`: the review cases and the test or run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/layout.rst`: the drawn core, how the script builds it, and its results.
- `doc/crossings.rst`: the block benches at the crossings, with every figure and each miss.
