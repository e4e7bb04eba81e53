* ota: folded cascode with PMOS inputs at VSS level, regulated NMOS cascodes and switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN VCM P1 P1_N P2 P2_N IREF VDD VSS

* bias from IREF
* MB0, MB2 and the sinks share one 3u finger, because a narrower diode finger put the sinks' gate
* 17 mV off the refresh level. Every current below is a whole number of these units (10 uA) or of
* the 10u PMOS finger (5 uA). The kit's PSP model carries far less current in a single finger wider
* than about 15u, so no finger here is wider than 10u.
XMB0 IREF IREF VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* PMOS master branch, 10 uA
* MB2 copies a sink finger and MB7 copies a booster, so MB2 sits at the folding-node voltage like
* the sinks. The refresh level is then the gate voltage the sinks need, which keeps the settled output
* common mode on VCM.
XMB2 F2 IREF VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* short and wide, since its drain (VCP) sits only 25 mV above F2 at slow
XMB3 VCP G7 F2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMB7 G7 F2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMR7 G7 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
* 34u drops about 0.16 V at 10 uA. 46u left MB3 in triode at slow.
XR2 VBP VCP VSS rppd w=0.5u l=34u
* cascoded diode, the unit of every PMOS source below
XMB5 VBP VCP F3 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMB4 F3 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* tail, 130 uA
* The cascode keeps the tail current independent of the supply, which the CMFB cannot trim out.
XMT TC VBP VDD VDD sg13_lv_pmos w=260u l=1u ng=26 as=40.6p ad=37.7p ps=288.1u pd=267.5u
XMTC TAIL VCP TC VDD sg13_lv_pmos w=260u l=0.5u ng=26 as=40.6p ad=37.7p ps=288.1u pd=267.5u

* input pair, 65 uA each
* Short and wide for gm per current: at 0.25u and 160u the pair runs at a gm/I of about 19 at fast
* against 13 at 0.4u and 100u, with less gate capacitance (0.29 pF a side). 0.15u gained a little more
* but left the pair in triode at fast. Wells on VDD, so that the body effect lifts TAIL above the
* folding nodes.
XM1 FP INP TAIL VDD sg13_lv_pmos w=160u l=0.25u ng=16 as=26.1p ad=23.2p ps=185.2u pd=164.6u
XM2 FN INN TAIL VDD sg13_lv_pmos w=160u l=0.25u ng=16 as=26.1p ad=23.2p ps=185.2u pd=164.6u

* sinks, 100 uA each, gates on the CMFB node
* Ten units for the pair's 65 uA and the load's 35 uA. Another count leaves the output common mode
* off VCM by tens of mV, since the refresh level assumes this ratio.
XMSP FP CMC VSS VSS sg13_lv_nmos w=30u l=2u ng=10 as=5.22p ad=4.35p ps=39.48u pd=32.9u
XMSN FN CMC VSS VSS sg13_lv_nmos w=30u l=2u ng=10 as=5.22p ad=4.35p ps=39.48u pd=32.9u

* regulated NMOS cascodes, 35 uA each
* 10 uA a booster. Their noise reaches the output through the folding node's conductance, and at
* 5 uA they carried a tenth of the OTA's white noise.
XMCP OUTP GP FP VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMCN OUTN GN FN VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMBP GP FP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMBN GN FN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Kit resistors from VDD here made the whole-modulator transient stop at clock edges, so the booster
* loads are PMOS sources.
XMRBP GP VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMRBN GN VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* PMOS loads, 35 uA each
* The output slews at 35 uA a side. At 20 uA the slewing took the whole P2 at slow.
XMLP SP VBP VDD VDD sg13_lv_pmos w=70u l=1u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u
XMLN SN VBP VDD VDD sg13_lv_pmos w=70u l=1u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u
XMQP OUTP VCP SP VDD sg13_lv_pmos w=70u l=0.5u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u
XMQN OUTN VCP SN VDD sg13_lv_pmos w=70u l=0.5u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u

* compensation, 2 pF each between the outputs
* Sets the loop crossover under 12 MHz at fast. Between the outputs it loads the differential mode
* only. The two are mirrored so that both outputs carry the same bottom plate.
XCC1 OUTP OUTN cap_cmim w=36u l=36u
XCC2 OUTN OUTP cap_cmim w=36u l=36u

* CMFB sense capacitors, 1 pF each
* Large against the switch charge, which moves the output common mode by q/C
XCSP OUTP CMC cap_cmim w=25.5u l=25.5u
XCSN OUTN CMC cap_cmim w=25.5u l=25.5u

* CMFB switched capacitors, 0.5 pF each, lower plates joined at Y
XCRP RP Y cap_cmim w=18u l=18u
XCRN RN Y cap_cmim w=18u l=18u

* refresh from VCM and VBN on P1
* Small switches, since their charge is most of what remains of the common-mode error. VCM needs a
* transmission gate: a lone PMOS refreshed too slowly at slow and cold.
XMRP RP P1_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRP2 RP P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRN RN P1_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRN2 RN P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMY1 Y P1 IREF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* share with the sense capacitors on P2
* Transmission gates, since the outputs swing from 0.35 to 0.85 V. At slow and 0 C a 0.5u/1u gate
* near VCM left a common-mode tail of about 150 ns in each P2, which the low output's gain turned
* into 0.2 mV of differential error. 2u/4u settles the share within the P2.
XMOP1 RP P2 OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMOP2 RP P2_N OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMON1 RN P2 OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMON2 RN P2_N OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMY2 Y P2 CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* The wiring loads come from the drawn layout (layout/core.py), extracted by signoff.
.ends ota
