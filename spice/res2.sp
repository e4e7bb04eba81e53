* res2: second double-delay resonator network around ota
.subckt res2 Y1P Y1N SUMP SUMN OUTP OUTN D2P D2N P2 P2_N SA SA_N SB SB_N DA DB DAD DAD_N DBD DBD_N
+ W0 W0_N W1 W1_N W2 W2_N W3 W3_N RST RST_N VCM VDD VSS

* storage pairs, 3.5 pF per side per path
* Only the sign of y2 is used, so this size only sets the swing (about +-0.18 V per side near full scale).
XC1P A1P B1P cap_cmim w=48.3u l=48.3u
XC1N A1N B1N cap_cmim w=48.3u l=48.3u
XC2P A2P B2P cap_cmim w=48.3u l=48.3u
XC2N A2N B2N cap_cmim w=48.3u l=48.3u

* pair 1 straight (W0)
* Output-side gates wide for the same reason as in res1. The smaller pair needs half the width.
XM1 A1P W0 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2 A1N W0 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM3 B1P W0 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM4 B1P W0_N OUTP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XM5 B1N W0 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM6 B1N W0_N OUTN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* pair 1 crossed (W2)
XM7 A1P W2 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM8 A1N W2 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM9 B1P W2 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM10 B1P W2_N OUTN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XM11 B1N W2 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM12 B1N W2_N OUTP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* pair 2 straight (W1)
XM13 A2P W1 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM14 A2N W1 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM15 B2P W1 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM16 B2P W1_N OUTP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XM17 B2N W1 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM18 B2N W1_N OUTN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* pair 2 crossed (W3)
XM19 A2P W3 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM20 A2N W3 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM21 B2P W3 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM22 B2P W3_N OUTN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XM23 B2N W3 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM24 B2N W3_N OUTP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* sampling pair A: y1 on P1 (SA), delivered on the next P2 of the same parity (DA)
* The plates are shorted on the late copy (DAD), once DA and the window hold the summing side.
* The P capacitor samples Y1N, so the delivered charge is +Cs*y1p and y2 moves against y1.
* Shorting the two sampled plates on delivery cancels the common mode of y1 without a VCM switch.
* 1.75 pF with 250 fF of DAC2 per side sets b2 = Cd2*C1/(Cs*0.5 pF) = 2.
XS1P GAP SAP cap_cmim w=34.1u l=34.1u
XS1N GAN SAN cap_cmim w=34.1u l=34.1u
XM31 SAP SA Y1N VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM32 SAP SA_N Y1N VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM33 SAN SA Y1P VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM34 SAN SA_N Y1P VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM35 GAP SA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM36 GAN SA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM37 GAP DA SUMP VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM38 GAN DA SUMN VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM39 SAP DAD SAN VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM40 SAP DAD_N SAN VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* sampling pair B
XS2P GBP SBP cap_cmim w=34.1u l=34.1u
XS2N GBN SBN cap_cmim w=34.1u l=34.1u
XM41 SBP SB Y1N VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM42 SBP SB_N Y1N VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM43 SBN SB Y1P VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM44 SBN SB_N Y1P VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM45 GBP SB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM46 GBN SB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM47 GBP DB SUMP VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM48 GBN DB SUMN VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM49 SBP DBD SBN VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM50 SBP DBD_N SBN VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* DAC2, one 250 fF unit per side
XD1 GP D2P cap_cmim w=12.85u l=12.85u
XD2 GN D2N cap_cmim w=12.85u l=12.85u
* 2u, because with 1u the plate lagged 30 mV behind the summing node's dip at the P2 edge and went
* 201 mV below VSS at x = -350 fF
XM25 GP P2 SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM26 GN P2 SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM27 GP P2_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM28 GN P2_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bottom-plate parasitics, about 5 % of each capacitor, estimated
* Top plates face the summing nodes. These also give each floating pair a defined common mode,
* which the simulator needs between uses.
XP1 B1P VSS cparasitic c=175f
XP2 B1N VSS cparasitic c=175f
XP3 B2P VSS cparasitic c=175f
XP4 B2N VSS cparasitic c=175f
XP5 SAP VSS cparasitic c=90f
XP6 SAN VSS cparasitic c=90f
XP7 SBP VSS cparasitic c=90f
XP8 SBN VSS cparasitic c=90f

* estimated wire loads
XW1 A1P VSS cparasitic c=5f
XW2 A1N VSS cparasitic c=5f
XW3 A2P VSS cparasitic c=5f
XW4 A2N VSS cparasitic c=5f
XW5 GP VSS cparasitic c=5f
XW6 GN VSS cparasitic c=5f
XW7 GAP VSS cparasitic c=5f
XW8 GAN VSS cparasitic c=5f
XW9 GBP VSS cparasitic c=5f
XW10 GBN VSS cparasitic c=5f

* reset of the summing nodes
XM29 SUMP RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM30 SUMN RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output common mode held at VCM during reset
* The outputs are shorted through the windows, so one gate sets both. This lets the CMFB settle
* before the summing nodes are released, because their common mode follows the output's after that.
XM51 OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM52 OUTP RST_N VCM VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends res2
