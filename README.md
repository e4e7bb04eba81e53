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

Every figure below is from the schematic (no layout exists yet), simulated in ngspice by `signoff`.

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 with tcllib, GNU make,
and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

    make typ     # the whole modulator at typical, x = +250 fF: estimate, error and supply current
    make test    # unit tests of the measurement code, then signoff run on every configuration

`make corners` repeats `make typ` at the slow and fast corners. `make core`, `make trim`, `make sndr` and
`make datasheet` are not built yet and say so.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VREF | input | 1.0 V excitation and DAC reference from the sensor chip |
| VCM | input | 0.6 V output common mode of both resonators |
| CLK | input | 2.56 MHz, 50 % duty; P1 follows the high half, P2 the low half |
| RST_N | input | active low; hold it low for at least 16 CLK cycles after power-up |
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
16 cycles.

## Simulation cost

SIM_COST

## Documents

- `doc/design_review.rst`: the review cases and the test or run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
