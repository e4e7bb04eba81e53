* trim: signed binary offset trim, 63 units of 6 fF a side
.subckt trim T6 T5 T4 T3 T2 T1 T0 EXL SUMP SUMN VDD VSS VREF

* sign select, php = T6 ? EXL : not EXL, phn = not php
XMS1 exl_n EXL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS2 exl_n EXL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMS3 t6_n T6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS4 t6_n T6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMS5 php t6_n exl_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; php carries about 50 fF of gates and wire
XMS6 php T6 exl_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS7 php T6 EXL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS8 php t6_n EXL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS9 phn php VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS10 phn php VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* plate drivers, a NAND of Tk and the phase for each plate, from VREF
* The two NANDs of a bit share their footer, since only one of them pulls down at a time. A
* disabled bit holds both plates at VREF through XMEk, so its units inject no charge, and XMHk
* holds its footer node there too. Left floating, that node took the phase edges through the
* drawn wiring (0.90 fF from phn against 0.59 fF from php), rose 60 mV above VREF and leaked
* back into the plates for over 160 ns. The wells are on VDD, which stays above VREF.
* The drivers of bits 3 to 5 are long, so that their plates move over about the 15 ns of the
* bridge's edge and the trim's charge cancels the baseline's as it arrives. With 1 ns plates, a
* +200 fF baseline trimmed by code -33 took res1's GP 227 mV below VSS at typ, and 148 mV with
* 15 ns plates. The lengths are set on the extracted plates, whose wiring is as large as the
* units of bits 3 and 4 (83 fF against 48 fF on dp3), and the times below are 10 to 90 % at typ.
* Bits 0 to 2 move faster, because a long gate couples its own edge onto a small plate. A
* disabled bit is held at VREF through XMEk and the pull-up of its other plate, so the small bits
* keep short pull-ups to hold their plates against the neighbours' edges. Their pull-downs are
* longer, so that a small plate falls no faster than it rises. With pull-downs as short as the
* pull-ups, the falling small plates kicked a disabled dp1 by 60 mV and dp3 by 58 mV at typ, and
* with these no plate is kicked by more than 40 mV at any corner.
* bit 0
XMUP0 dp0 php VREF VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; short, it holds a disabled bit 0, 4 ns on 46 fF
XMDP0 dp0 php m0 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 2 ns
XMUN0 dn0 phn VREF VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMDN0 dn0 phn m0 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF0 m0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME0 dp0 T0 dn0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH0 m0 T0 VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; minimum, it only holds a node of a few fF
* bit 1
XMUP1 dp1 php VREF VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; short, as bit 0, 5 ns on 62 fF
XMDP1 dp1 php m1 VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 4 ns
XMUN1 dn1 phn VREF VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMDN1 dn1 phn m1 VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF1 m1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME1 dp1 T1 dn1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH1 m1 T1 VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* bit 2
XMUP2 dp2 php VREF VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 10 ns on 89 fF
XMDP2 dp2 php m2 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 8 ns
XMUN2 dn2 phn VREF VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMDN2 dn2 phn m2 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF2 m2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME2 dp2 T2 dn2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH2 m2 T2 VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* bit 3
XMUP3 dp3 php VREF VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 16 ns on 131 fF
XMDP3 dp3 php m3 VSS sg13_lv_nmos w=0.15u l=1.7u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 15 ns
XMUN3 dn3 phn VREF VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMDN3 dn3 phn m3 VSS sg13_lv_nmos w=0.15u l=1.7u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF3 m3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME3 dp3 T3 dn3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH3 m3 T3 VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* bit 4
XMUP4 dp4 php VREF VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 14 ns on 200 fF
XMDP4 dp4 php m4 VSS sg13_lv_nmos w=0.15u l=1.05u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 15 ns
XMUN4 dn4 phn VREF VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMDN4 dn4 phn m4 VSS sg13_lv_nmos w=0.15u l=1.05u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF4 m4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME4 dp4 T4 dn4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH4 m4 T4 VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* bit 5
XMUP5 dp5 php VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; minimum length, 14 ns on 325 fF
XMDP5 dp5 php m5 VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; 16 ns
XMUN5 dn5 phn VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMDN5 dn5 phn m5 VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF5 m5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME5 dp5 T5 dn5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH5 m5 T5 VREF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* The plate and wiring loads come from the drawn layout (layout/core.py), extracted by signoff.

* 6.0 fF units (1.95u square), top plate on the summing node
* 1 unit, bit 0, side P
XCP0_0 SUMP dp0 cap_cmim w=1.95u l=1.95u
* 2 units, bit 1, side P
XCP1_0 SUMP dp1 cap_cmim w=1.95u l=1.95u
XCP1_1 SUMP dp1 cap_cmim w=1.95u l=1.95u
* 4 units, bit 2, side P
XCP2_0 SUMP dp2 cap_cmim w=1.95u l=1.95u
XCP2_1 SUMP dp2 cap_cmim w=1.95u l=1.95u
XCP2_2 SUMP dp2 cap_cmim w=1.95u l=1.95u
XCP2_3 SUMP dp2 cap_cmim w=1.95u l=1.95u
* 8 units, bit 3, side P
XCP3_0 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_1 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_2 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_3 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_4 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_5 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_6 SUMP dp3 cap_cmim w=1.95u l=1.95u
XCP3_7 SUMP dp3 cap_cmim w=1.95u l=1.95u
* 16 units, bit 4, side P
XCP4_0 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_1 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_2 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_3 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_4 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_5 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_6 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_7 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_8 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_9 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_10 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_11 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_12 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_13 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_14 SUMP dp4 cap_cmim w=1.95u l=1.95u
XCP4_15 SUMP dp4 cap_cmim w=1.95u l=1.95u
* 32 units, bit 5, side P
XCP5_0 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_1 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_2 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_3 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_4 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_5 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_6 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_7 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_8 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_9 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_10 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_11 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_12 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_13 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_14 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_15 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_16 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_17 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_18 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_19 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_20 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_21 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_22 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_23 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_24 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_25 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_26 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_27 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_28 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_29 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_30 SUMP dp5 cap_cmim w=1.95u l=1.95u
XCP5_31 SUMP dp5 cap_cmim w=1.95u l=1.95u
* 1 unit, bit 0, side N
XCN0_0 SUMN dn0 cap_cmim w=1.95u l=1.95u
* 2 units, bit 1, side N
XCN1_0 SUMN dn1 cap_cmim w=1.95u l=1.95u
XCN1_1 SUMN dn1 cap_cmim w=1.95u l=1.95u
* 4 units, bit 2, side N
XCN2_0 SUMN dn2 cap_cmim w=1.95u l=1.95u
XCN2_1 SUMN dn2 cap_cmim w=1.95u l=1.95u
XCN2_2 SUMN dn2 cap_cmim w=1.95u l=1.95u
XCN2_3 SUMN dn2 cap_cmim w=1.95u l=1.95u
* 8 units, bit 3, side N
XCN3_0 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_1 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_2 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_3 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_4 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_5 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_6 SUMN dn3 cap_cmim w=1.95u l=1.95u
XCN3_7 SUMN dn3 cap_cmim w=1.95u l=1.95u
* 16 units, bit 4, side N
XCN4_0 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_1 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_2 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_3 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_4 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_5 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_6 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_7 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_8 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_9 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_10 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_11 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_12 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_13 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_14 SUMN dn4 cap_cmim w=1.95u l=1.95u
XCN4_15 SUMN dn4 cap_cmim w=1.95u l=1.95u
* 32 units, bit 5, side N
XCN5_0 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_1 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_2 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_3 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_4 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_5 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_6 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_7 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_8 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_9 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_10 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_11 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_12 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_13 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_14 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_15 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_16 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_17 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_18 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_19 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_20 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_21 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_22 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_23 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_24 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_25 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_26 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_27 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_28 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_29 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_30 SUMN dn5 cap_cmim w=1.95u l=1.95u
XCN5_31 SUMN dn5 cap_cmim w=1.95u l=1.95u

.ends trim
