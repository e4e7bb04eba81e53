* res1: first double-delay resonator network around ota
.subckt res1 SUMP SUMN OUTP OUTN D1P D1N P2 P2_N W0 W0_N W1 W1_N W2 W2_N W3 W3_N RST RST_N VCM VDD VSS

* storage pairs, 7 pF per side per path
* Top plate (PLUS) on the summing side, because the bottom plate carries the larger substrate parasitic.
* 7 pF keeps res1 within +-0.25 V per side up to -3 dBFS with 0.5 pC per DAC level.
XC1P A1P B1P cap_cmim w=68.3u l=68.3u
XC1N A1N B1N cap_cmim w=68.3u l=68.3u
XC2P A2P B2P cap_cmim w=68.3u l=68.3u
XC2N A2N B2N cap_cmim w=68.3u l=68.3u

* pair 1 straight (W0), summing side at VSS level
* 2u keeps 7 pF within a few ns at 0 V source
* The output-side gates sit near VCM, where at ss, 1.08 V and 0 C the NMOS hardly conducts and a
* 4u PMOS alone leaves 11 kOhm in series with the storage pair, a pole near the loop crossover
* (48 deg of margin). 32u with 12u leave 1.4 kOhm at 0.6 V and 3.1 kOhm at 0.55 V, the worst level.
XM1 A1P W0 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2 A1N W0 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM3 B1P W0 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM4 B1P W0_N OUTP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XM5 B1N W0 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM6 B1N W0_N OUTN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

* pair 1 crossed (W2)
XM7 A1P W2 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM8 A1N W2 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM9 B1P W2 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM10 B1P W2_N OUTN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XM11 B1N W2 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM12 B1N W2_N OUTP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

* pair 2 straight (W1)
XM13 A2P W1 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM14 A2N W1 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM15 B2P W1 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM16 B2P W1_N OUTP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XM17 B2N W1 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM18 B2N W1_N OUTN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

* pair 2 crossed (W3)
XM19 A2P W3 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM20 A2N W3 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM21 B2P W3 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM22 B2P W3_N OUTN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XM23 B2N W3 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.32p ad=1.74p ps=18.32u pd=13.74u
XM24 B2N W3_N OUTP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

* DAC1, two 250 fF units per side
* One unit is C_DAC. The complementary drive moves each plate by VREF, so 2 units give 0.5 pC per side.
* The summing-side plate sits on VSS whenever P2 is off, so it never floats while the drive plate moves.
XD1 GP D1P cap_cmim w=12.85u l=12.85u
XD2 GP D1P cap_cmim w=12.85u l=12.85u
XD3 GN D1N cap_cmim w=12.85u l=12.85u
XD4 GN D1N cap_cmim w=12.85u l=12.85u
XM25 GP P2 SUMP VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; 0.5 pC in 10 ns, so its drop adds little to the summing node's dip
XM26 GN P2 SUMN VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM27 GP P2_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM28 GN P2_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* The bottom-plate and wiring parasitics come from the drawn layout (layout/core.py), extracted by
* signoff. They also give each floating pair a defined common mode, which the simulator needs
* between uses.

* reset of the summing nodes
* Every window is on during reset, so these two also clear both pairs and short the outputs together.
XM29 SUMP RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM30 SUMN RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output common mode held at VCM during reset
* The outputs are shorted through the windows, so one gate sets both. This lets the CMFB settle
* before the summing nodes are released, because their common mode follows the output's after that.
XM51 OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM52 OUTP RST_N VCM VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends res1
