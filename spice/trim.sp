* trim: signed binary offset trim, 63 units of 6 fF a side
.subckt trim T6 T5 T4 T3 T2 T1 T0 EXL SUMP SUMN VDD VSS VREF

* enable inverters, minimum size since the T pins are static
XMN0 e0n T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP0 e0n T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 e1n T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP1 e1n T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN2 e2n T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 e2n T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 e3n T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP3 e3n T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN4 e4n T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP4 e4n T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN5 e5n T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP5 e5n T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN6 t6n T6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP6 t6n T6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* EXL inverter, 1u/2u for the four mux gates it drives
XMNX exln EXL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPX exln EXL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* sign mux, P phase: phpn = not(t6n.EXL + T6.exln)
* stacks of two at 2u and 4u, each mux drives six plate drivers
XMAP1 pa1 t6n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAP2 phpn EXL pa1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAP3 pa2 T6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAP4 phpn exln pa2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAP5 pb1 t6n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAP6 pb1 EXL VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAP7 phpn T6 pb1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAP8 phpn exln pb1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* sign mux, N phase: phnn = not(t6n.exln + T6.EXL), sized as above
XMAN1 na1 t6n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAN2 phnn exln na1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAN3 na2 T6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAN4 phnn EXL na2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMAN5 nb1 t6n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAN6 nb1 exln VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAN7 phnn T6 nb1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAN8 phnn EXL nb1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* plate drivers, NOR2(enable_N, phase_N) from VREF
* Series PMOS at 4u and NMOS at 1u take the 32-unit plate (192 fF) to 0.1 % of VREF within
* 3.6 ns of the EXL edge at slow (trim_array code 63, schematic). Their PMOS bulks are at
* VREF, so they need an n-well of their own in layout.
XMDP0a sp0 e0n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP0b dp0 phpn sp0 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP0c dp0 e0n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP0d dp0 phpn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP1a sp1 e1n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP1b dp1 phpn sp1 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP1c dp1 e1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP1d dp1 phpn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP2a sp2 e2n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP2b dp2 phpn sp2 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP2c dp2 e2n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP2d dp2 phpn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP3a sp3 e3n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP3b dp3 phpn sp3 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP3c dp3 e3n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP3d dp3 phpn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP4a sp4 e4n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP4b dp4 phpn sp4 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP4c dp4 e4n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP4d dp4 phpn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP5a sp5 e5n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP5b dp5 phpn sp5 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDP5c dp5 e5n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDP5d dp5 phpn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

XMDN0a sn0 e0n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN0b dn0 phnn sn0 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN0c dn0 e0n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN0d dn0 phnn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN1a sn1 e1n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN1b dn1 phnn sn1 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN1c dn1 e1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN1d dn1 phnn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN2a sn2 e2n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN2b dn2 phnn sn2 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN2c dn2 e2n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN2d dn2 phnn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN3a sn3 e3n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN3b dn3 phnn sn3 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN3c dn3 e3n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN3d dn3 phnn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN4a sn4 e4n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN4b dn4 phnn sn4 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN4c dn4 e4n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN4d dn4 phnn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN5a sn5 e5n VREF VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN5b dn5 phnn sn5 VREF sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMDN5c dn5 e5n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN5d dn5 phnn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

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
