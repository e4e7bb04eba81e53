* ota: folded cascode with PMOS inputs at VSS level, regulated NMOS cascodes and switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN VCM P1 P1_N P2 P2_N IREF VDD VSS

* bias from IREF
* IREF diode, one tenth of a sink, sets VBN for the sinks and the CMFB refresh
XMB0 IREF IREF VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* PMOS master branch
* MB2, MB3 and MB7 copy one tenth of a sink, a fifth of a cascode and a booster, so MB2 sits at the
* folding-node voltage like the sinks. The refresh level is then the gate voltage the sinks need,
* which keeps the settled output common mode within 0.2 mV of VCM without mismatch (cmfb bench,
* all corners, schematic).
XMB2 F2 IREF VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMB3 VCP G7 F2 VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMB7 G7 F2 VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMR7 G7 VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* 46u drops about 0.24 V at 10 uA, which leaves the PMOS sources about 0.2 V
XR2 VBP VCP VSS rppd w=0.5u l=46u
* cascoded diode, one fifth of a load, so the PMOS sources all see the same drain voltage
XMB5 VBP VCP F3 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMB4 F3 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* tail, 100 uA
* The cascode keeps the tail current independent of the supply, which the CMFB cannot trim out.
XMT TC VBP VDD VDD sg13_lv_pmos w=200u l=1u ng=20 as=31.9p ad=29p ps=226.38u pd=205.8u
XMTC TAIL VCP TC VDD sg13_lv_pmos w=200u l=0.5u ng=20 as=31.9p ad=29p ps=226.38u pd=205.8u

* input pair, 50 uA each
* Moderate inversion for gm at low gate area, and wells on VDD so that the body effect lifts TAIL
* and gives the inputs drain-source voltage above the folding nodes.
XM1 FP INP TAIL VDD sg13_lv_pmos w=60u l=0.6u ng=10 as=10.44p ad=8.7p ps=75.48u pd=62.9u
XM2 FN INN TAIL VDD sg13_lv_pmos w=60u l=0.6u ng=10 as=10.44p ad=8.7p ps=75.48u pd=62.9u

* sinks, 100 uA each, gates on the CMFB node
XMSP FP CMC VSS VSS sg13_lv_nmos w=80u l=2u ng=20 as=12.76p ad=11.6p ps=94.38u pd=85.8u
XMSN FN CMC VSS VSS sg13_lv_nmos w=80u l=2u ng=20 as=12.76p ad=11.6p ps=94.38u pd=85.8u

* regulated NMOS cascodes, 50 uA each
* A single-transistor booster per side holds the folding node at its own gate-source voltage and
* multiplies the cascode gain. The inputs need that low folding node (0.20 V fast, 0.29 V slow in the
* ota bench, schematic), since their gates sit at VSS and TAIL is only 0.52 to 0.58 V.
XMCP OUTP GP FP VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMCN OUTN GN FN VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMBP GP FP VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMBN GN FN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
* About 5 uA a booster from a tenth-size copy of a load. Kit resistors from VDD here made the
* whole-modulator transient stop at clock edges, so the booster loads are PMOS sources.
XMRBP GP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMRBN GN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* PMOS loads, 50 uA each
XMLP SP VBP VDD VDD sg13_lv_pmos w=100u l=1u ng=10 as=17.4p ad=14.5p ps=123.48u pd=102.9u
XMLN SN VBP VDD VDD sg13_lv_pmos w=100u l=1u ng=10 as=17.4p ad=14.5p ps=123.48u pd=102.9u
XMQP OUTP VCP SP VDD sg13_lv_pmos w=100u l=0.5u ng=10 as=17.4p ad=14.5p ps=123.48u pd=102.9u
XMQN OUTN VCP SN VDD sg13_lv_pmos w=100u l=0.5u ng=10 as=17.4p ad=14.5p ps=123.48u pd=102.9u

* CMFB sense capacitors, 1 pF each
* Large against the switch charge, which moves the output common mode by q/C
XCSP OUTP CMC cap_cmim w=25.5u l=25.5u
XCSN OUTN CMC cap_cmim w=25.5u l=25.5u

* CMFB switched capacitors, 0.5 pF each, lower plates joined at Y
XCRP RP Y cap_cmim w=18u l=18u
XCRN RN Y cap_cmim w=18u l=18u

* refresh from VCM and VBN on P1
* Small switches, since their charge is most of what remains of the common-mode error. VCM needs a
* transmission gate: a lone PMOS refreshed so slowly at slow and cold that the CMFB was still 0.5 mV
* off after 56 cycles (cmfb bench, slow at 1.32 V, schematic).
XMRP RP P1_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRP2 RP P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRN RN P1_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRN2 RN P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMY1 Y P1 IREF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* share with the sense capacitors on P2
* Transmission gates, since the outputs swing from 0.35 to 0.85 V
XMOP1 RP P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMOP2 RP P2_N OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMON1 RN P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMON2 RN P2_N OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMY2 Y P2 CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends ota
