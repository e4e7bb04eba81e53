* ota: folded cascode with PMOS inputs at VSS level, regulated NMOS cascodes and switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN VCM P1 P1_N P2 P2_N IREF VDD VSS

* bias from IREF
* IREF diode, one finger of a sink, sets VBN for the sinks and the CMFB refresh.
* MB0, MB2 and the sinks share one 3u finger, because a narrower diode finger put the sinks' gate
* 17 mV off the refresh level (ota bench, typ, schematic).
XMB0 IREF IREF VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* PMOS master branch, 10 uA
* MB2 copies one sink finger and MB7 copies a booster, so MB2 sits at the folding-node voltage like
* the sinks. The refresh level is then the gate voltage the sinks need, which keeps the settled output
* common mode on VCM without mismatch.
XMB2 F2 IREF VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* short and wide, since its drain (VCP) sits only 25 mV above F2 at slow
XMB3 VCP G7 F2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMB7 G7 F2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR7 G7 VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* 34u drops about 0.16 V at 10 uA. 46u left MB3 in triode at slow, where F2 fell 40 mV below the
* folding nodes and the refresh level with it.
XR2 VBP VCP VSS rppd w=0.5u l=34u
* cascoded diode, the unit of every PMOS source below (10u fingers)
XMB5 VBP VCP F3 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMB4 F3 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* tail, 170 uA
* The cascode keeps the tail current independent of the supply, which the CMFB cannot trim out.
XMT TC VBP VDD VDD sg13_lv_pmos w=340u l=1u ng=34 as=52.2p ad=49.3p ps=370.44u pd=349.86u
XMTC TAIL VCP TC VDD sg13_lv_pmos w=340u l=0.5u ng=34 as=52.2p ad=49.3p ps=370.44u pd=349.86u

* input pair, 85 uA each
* Most of the current goes here, so the pair carries about half of the noise. Wells on VDD, so that
* the body effect lifts TAIL above the folding nodes. 0.4u keeps the gate at about 0.32 pF a side
* (ota bench) against 0.48 pF at 0.5u for the same white noise.
XM1 FP INP TAIL VDD sg13_lv_pmos w=100u l=0.4u ng=10 as=17.4p ad=14.5p ps=123.48u pd=102.9u
XM2 FN INN TAIL VDD sg13_lv_pmos w=100u l=0.4u ng=10 as=17.4p ad=14.5p ps=123.48u pd=102.9u

* sinks, 120 uA each, gates on the CMFB node
* W/L 18 for about 0.2 V of overdrive, which cuts their gm per current by a third against the first
* cut. They fit because the folding nodes now sit at 0.30 to 0.40 V.
XMSP FP CMC VSS VSS sg13_lv_nmos w=36u l=2u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMSN FN CMC VSS VSS sg13_lv_nmos w=36u l=2u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u

* regulated NMOS cascodes, 35 uA each
* A single-transistor booster per side holds the folding node at its own gate-source voltage and
* multiplies the cascode gain. 2u/1u sets that level between the input pair and the sinks: at fast
* both keep 35 to 55 mV above their saturation voltage (ota bench, schematic).
XMCP OUTP GP FP VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMCN OUTN GN FN VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMBP GP FP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBN GN FN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* About 5 uA a booster from one finger of the PMOS unit. Kit resistors from VDD here made the
* whole-modulator transient stop at clock edges, so the booster loads are PMOS sources.
XMRBP GP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMRBN GN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* PMOS loads, 35 uA each
* Less current here means less load noise, but the output slews at 35 uA per side, which takes most
* of the first 70 ns of P2 (settle bench, slow).
XMLP SP VBP VDD VDD sg13_lv_pmos w=70u l=1u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u
XMLN SN VBP VDD VDD sg13_lv_pmos w=70u l=1u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u
XMQP OUTP VCP SP VDD sg13_lv_pmos w=70u l=0.5u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u
XMQN OUTN VCP SN VDD sg13_lv_pmos w=70u l=0.5u ng=7 as=11.6p ad=11.6p ps=82.32u pd=82.32u

* compensation, 1.6 pF each between the outputs
* The pair's gm doubled, so the load must double too to keep the loop crossover under 12 MHz. Between
* the outputs it loads the differential mode only, at a quarter of the area of capacitors to ground.
* The two are mirrored so that both outputs carry the same bottom plate.
XCC1 OUTP OUTN cap_cmim w=33u l=33u
XCC2 OUTN OUTP cap_cmim w=33u l=33u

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
* Transmission gates, since the outputs swing from 0.35 to 0.85 V. Their resistance and the 0.5 pF
* form a pole-zero doublet near 5 MHz that settles with a time constant of tens of ns (see
* doc/failures.rst). The compensation capacitors shrink its share of the load to about 3 %.
XMOP1 RP P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMOP2 RP P2_N OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMON1 RN P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMON2 RN P2_N OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMY2 Y P2 CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends ota
