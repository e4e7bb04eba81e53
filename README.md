# Ardiq

Ardiq is a capacitive-sensor readout hard macro on IHP SG13G2. It excites a differential sensor bridge
with a square wave at fs/4 and digitizes the sensor's charge at that 640 kHz carrier with a fully
differential switched-capacitor band-pass sigma-delta modulator (fs = 2.56 MHz, OSR 128). OTA offset
and 1/f noise stay near DC, away from the band. A signed cap_cmim trim array at the summing nodes
cancels the bridge's baseline imbalance on the carrier itself.

```
 CLK, RST_N ─► clkgen ──► P1/P2, windows W0..W3, sampling-pair controls, EXL, CPH[1:0]
 VREF ─► exc ═ EXCP/EXCN ═ sensor bridge (off chip) ═ SUMP/SUMN ═╗
              trim (TRIM[6:0], at SUMP/SUMN) ═════════════════════╣
 dac ═ D1P/D1N ══════════════════════════════════════ res1 + ota ═ Y1 ═ res2 + ota ═ Y2 ═ comp ─► DEC
     ╚ D2P/D2N ═════════════════════════════════════════════════════╝                       │
     ▲─────────────────────── decision register (one cycle) ◄──────────────────────────────┘ ─► BS
 bias ─► ota (x2)
```

This release is the first cut of the whole modulator on transistors. Every analog block and the logic
that acts during a conversion is a hand-written SPICE subcircuit on sg13_lv MOS and cap_cmim, and the
whole modulator converts in ngspice. The behavioural model, the trim search logic and the drawn core are
not built yet (see `signoff/pending`).

## Results

Every figure below comes from the schematic (no layout exists yet), simulated in ngspice through
`signoff sim signoff/ardiq.toml BENCH --corner CORNER` or `signoff run`, on the blocks as committed.
Corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, capacitors wcs) and fast (ff, 1.32 V, 85 C,
capacitors bcs). Noise from .noise is an estimate, since ngspice has no periodic noise analysis.

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| OTA DC gain | >= 55 dB | 70.8 dB | 69.1 dB | 69.3 dB | `ota` |
| OTA phase margin | >= 60 deg | 89.5 deg | 90.0 deg | 88.1 deg | `ota` |
| OTA loaded GBW | (15 MHz planned) | 17.2 MHz | 16.7 MHz | 17.6 MHz | `ota` |
| OTA input noise at 640 kHz, .noise estimate | (budget) | 17.0 nV/rtHz | 16.6 nV/rtHz | 18.6 nV/rtHz | `ota` |
| OTA supply current | (200 uA planned) | 227 uA | 190 uA | 272 uA | `ota` |
| CMFB error 16 cycles after a 100 mV kick | <= 1 % | 0.047 % | 0.106 % | 0.194 % | `cmfb` |
| bias start-up after a 10 us ramp | <= 20 us | 6.6 us | 7.5 us | 6.4 us | `bias` |
| trim range, positive / negative | >= 240 fF | 379 / 379 fF | 415 / 415 fF | 343 / 343 fF | `trim_array` |
| largest trim step, worst of 5 samples | <= 8 fF | 6.19 fF | 6.77 fF | 5.60 fF | `trim_array` |
| smallest trim step, worst of 5 samples | >= 0 fF | 5.68 fF | 6.22 fF | 5.14 fF | `trim_array` |
| res1 settling to 0.05 %, from the P2 edge | <= 195 ns | | not reached in the 192 ns P2 | | `settle` |
| P1 / P2 width | | 192.8 / 192.8 ns | 191.6 / 191.4 ns | 193.1 / 193.2 ns | `phases` |
| non-overlap gap | (2 to 5 ns planned) | 2.56 ns | 3.81 ns | 2.17 ns | `phases` |

The whole modulator converts on transistors. These figures come from the `mod` and `mod_span` benches
in a `signoff run` of this release on a clean clone (schematic), each a 310-cycle transient with a
256-cycle triangular window after 32 settling cycles. The estimate is 2·C_DAC·D with C_DAC measured in
the same run.

| bench | x | corner | C_DAC | D | estimate | error (limit 10 fF) |
|---|---|---|---|---|---|---|
| `mod_span` | -350 fF | typ | 250.1 fF | -0.7016 | -350.9 fF | 0.94 fF |
| `mod` | +250 fF | slow | 275.1 fF | +0.4549 | 250.3 fF | 0.32 fF |
| `mod` | +250 fF | fast | 225.2 fF | +0.5586 | 251.6 fF | 1.59 fF |
| `mod` | +250 fF | typ | | | stopped at cycle 120 | open |

The raw D moves against C_DAC from slow to fast, as expected, while the estimate stays on the input.
The `mod` run at typ stopped with ngspice "timestep too small" at a clock edge at cycle 120, so the
`function` row at typ and the `supply_current` row (measured in that run) stay open. Averaged over the
cycles before it stopped, the current from VDD and VREF was about 500 uA at typ, against the 700 uA
limit, and the completed run at fast drew 601 uA. The time-step failure is described in
`doc/failures.rst`.

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 with tcllib, GNU make,
and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

    make typ     # the whole modulator at typical, x = +250 fF: estimate, error and supply current
    make test    # unit tests of the measurement code, then signoff run on every configuration

`make corners` repeats `make typ` at the slow and fast corners. `make drift` runs the drift of the trimmed
residual from 0 C to 85 C (three conversions, too long for CI). It has not been run for this release. `make core`, `make trim`, `make sndr` and
`make datasheet` are not built yet and say so.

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

The summing nodes have no DC path during conversion. Their common mode is set while RST_N is low, when
both resonators hold their summing nodes at VSS and their outputs at VCM, and it then follows the output
common mode. We therefore release reset only after the switched-capacitor CMFB has settled, which takes
about 12 cycles.

## Simulation cost

The transient netlist of the whole modulator holds 474 MOS: clkgen 144, trim 80, ota 2 x 33, res2 52,
dac 38, res1 32, exc 28, comp 23 and bias 11. That is over the 350 planned. The conversion runs with Gear
integration, reltol = 1e-4, KLU and a 2 ns step ceiling, because ngspice stopped with "timestep too
small" at clock edges with every looser setting that was tried (see `doc/failures.rst`). The `mod` run at fast
of the clean-clone `signoff run` took 23.4 minutes for 310 cycles, about 4.5 seconds a cycle, with one
thread and four other simulations beside it on 8 cores. The budget is 1.0 CPU second a cycle, so both
the device count and the step settings are open items.

## Documents

- `doc/design_review.rst`: the review cases and the test or run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
