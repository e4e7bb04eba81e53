* clkgen: two-phase clock, late edges, carrier-phase counter, windows and sampling controls
.subckt clkgen CLK RST_N P1 P1_N P2 P2_N DRV DRV_N W0 W0_N W1 W1_N W2 W2_N W3 W3_N
+ SA SA_N SB SB_N DA DB DAD DAD_N DBD DBD_N MCLK MCLK_N RST EXL EXL_N CPH1 CPH0 VDD VSS

* delays, ckd = CLK late by three inverters and DRV = ckd late by three more
* Two slow stages into MIM capacitors, then a sharp one. The stages switch back to back from the
* CLK edge, so the simulator is still on short steps when the fast gates behind them switch. With
* an RC delay the step grew over the quiet ramp, and at reltol = 1e-3 the P1 cascade that followed
* it ran its Newton iterates beyond the rails within one step.
XM1 clk_d1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2 clk_d1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XC1 clk_d1 VSS cap_cmim w=10.3u l=10.3u
XM3 clk_d2 clk_d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4 clk_d2 clk_d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XC2 clk_d2 VSS cap_cmim w=10.3u l=10.3u
XM5 ckd_n clk_d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6 ckd_n clk_d2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM7 ckd ckd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8 ckd ckd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM9 drv_d1 ckd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 drv_d1 ckd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XC3 drv_d1 VSS cap_cmim w=8.9u l=8.9u
XM11 drv_d2 drv_d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 drv_d2 drv_d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XC4 drv_d2 VSS cap_cmim w=8.9u l=8.9u
XM13 DRV drv_d2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM14 DRV drv_d2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM15 DRV_N DRV VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM16 DRV_N DRV VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM17 clk_n CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM18 clk_n CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* P1 = CLK and ckd
XM19 P1_N ckd p1_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM20 p1_s CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM21 P1_N CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM22 P1_N ckd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM23 P1 P1_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; OTA and comparator gates, and SA or SB through its pass gate, about 0.2 pF
XM24 P1 P1_N VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* P2 = not CLK and not ckd
* P2_N leads P2 at the rising edge, so each DAC summing-side plate leaves VSS before it meets SUMP.
XM25 P2_N ckd_n p2_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM26 p2_s clk_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM27 P2_N clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM28 P2_N ckd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM29 P2 P2_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM30 P2 P2_N VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* MCLK = not CLK and not DRV, the late P2 edge
* The stack is small, so MCLK rises well after DRV_N and the DAC's slave has closed first.
XM31 MCLK_N DRV_N mclk_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM32 mclk_s clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM33 MCLK_N clk_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM34 MCLK_N DRV_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM35 MCLK MCLK_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM36 MCLK MCLK_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* gap flag, g = not (CLK or ckd_n or P1 or RST)
* g is high only between P1 and P2. It rises after P1 has fallen, so res2's sampling switches
* open before the windows close, and it stays low in reset, which holds every window open.
XM37 g_a RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM38 g_b ckd_n g_a VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM39 g_c CLK g_b VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM40 g P1 g_c VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM41 g RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM42 g ckd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM43 g CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM44 g P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM45 x g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; the window tree and the latch clocks
XM46 x g VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* reset
XM47 RST RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; reset switches of both resonators, and the window pull-downs' return
XM48 RST RST_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* parity, toggled in every gap
* The master follows P1 and holds only over the gap, which the slave passes on. Clocking the
* master from P1 rather than from x keeps the two transparent phases apart at both ends of the gap.
XM49 pm P1 CPH0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM50 pm P1_N CPH0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM51 pm_n pm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM52 pm_n pm VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM53 ps g pm_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM54 ps x pm_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM55 par_a RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; par gates 14 switches of the window tree, the sampling controls and EXL
XM56 par ps par_a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM57 par ps VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM58 par RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM59 CPH0 par VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; the same switches, and the CPH0 pin
XM60 CPH0 par VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM61 ps x CPH0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM62 ps g CPH0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* crossed pair select, q1 = EXL of the cycle before, taken in the gap
XM63 qt g EXL_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM64 qt x EXL_N VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM65 q1_a RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM66 q1 qt q1_a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM67 q1 qt VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM68 q1 RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM69 q1_n q1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM70 q1_n q1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM71 qt x q1_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM72 qt g q1_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* excitation level, par xor q1, taken on the late P2 edge
* The bridge and the trim plates then move while a window holds the summing nodes.
XM73 xo par q1_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM74 xo CPH0 q1_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM75 xo CPH0 q1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM76 xo par q1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM77 el MCLK xo VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM78 el MCLK_N xo VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM79 EXL_N el VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM80 EXL_N el VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM81 EXL EXL_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; the excitation drivers and the trim's sign select
XM82 EXL EXL_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM83 el MCLK_N EXL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM84 el MCLK EXL VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM85 CPH1 EXL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM86 CPH1 EXL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* windows, x steered by par and q1
* Every select input moves only in the gap, while x is low, so the tree switches no charge. A
* deselected node is pulled to RST, which is VSS in operation. In reset RST is high, x is high and
* the pull-ups hold every window open without a fight.
XM87 xn CPH0 x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM88 xn par x VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM89 xn par RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM90 xp par x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM91 xp CPH0 x VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM92 xp CPH0 RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM93 W0 q1_n xn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM94 W0 q1 xn VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM95 W0 q1 RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM96 W2 q1 xn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM97 W2 q1_n xn VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM98 W2 q1_n RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM99 W1 q1_n xp VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM100 W1 q1 xp VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM101 W1 q1 RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM102 W3 q1 xp VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM103 W3 q1_n xp VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM104 W3 q1_n RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM105 W0 RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM106 W1 RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM107 W2 RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM108 W3 RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM109 W0_N W0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM110 W0_N W0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM111 W1_N W1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM112 W1_N W1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM113 W2_N W2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM114 W2_N W2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM115 W3_N W3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM116 W3_N W3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* sampling pairs and their delivery, a phase steered by par
* par moves in the gap, when P1, P2 and MCLK are all low.
XM117 SA par P1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM118 SA CPH0 P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM119 SA CPH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM120 SA_N SA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM121 SA_N SA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM122 SB CPH0 P1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM123 SB par P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM124 SB par VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM125 SB_N SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM126 SB_N SB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM127 DA par P2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM128 DA CPH0 P2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM129 DA CPH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM130 DB CPH0 P2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM131 DB par P2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM132 DB par VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM133 DAD par MCLK VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM134 DAD CPH0 MCLK VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM135 DAD CPH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM136 DAD_N DAD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM137 DAD_N DAD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM138 DBD CPH0 MCLK VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM139 DBD par MCLK VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM140 DBD par VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM141 DBD_N DBD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM142 DBD_N DBD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* estimated wire loads
* Inner nodes of the stacks carry 2 fF, the shared diffusion of two wide devices and its contact.
XW1 clk_d1 VSS cparasitic c=2f
XW2 clk_d2 VSS cparasitic c=2f
XW3 drv_d1 VSS cparasitic c=2f
XW4 drv_d2 VSS cparasitic c=2f
XW5 ckd_n VSS cparasitic c=5f
XW6 ckd VSS cparasitic c=4f
XW7 clk_n VSS cparasitic c=4f
XW8 p1_s VSS cparasitic c=2f
XW9 p2_s VSS cparasitic c=2f
XW10 mclk_s VSS cparasitic c=2f
XW11 g_a VSS cparasitic c=2f
XW12 g_b VSS cparasitic c=2f
XW13 g_c VSS cparasitic c=2f
XW14 g VSS cparasitic c=4f
XW15 x VSS cparasitic c=10f ; root of the window tree, across the block
XW16 pm VSS cparasitic c=2f
XW17 pm_n VSS cparasitic c=2f
XW18 ps VSS cparasitic c=2f
XW19 par_a VSS cparasitic c=2f
XW20 par VSS cparasitic c=10f ; runs to the window tree and every sampling control
XW21 q1_a VSS cparasitic c=2f
XW22 qt VSS cparasitic c=2f
XW23 q1 VSS cparasitic c=6f
XW24 q1_n VSS cparasitic c=6f
XW25 xo VSS cparasitic c=2f
XW26 el VSS cparasitic c=2f
XW27 xn VSS cparasitic c=5f
XW28 xp VSS cparasitic c=5f

* edge-rate capacitors
* 20 fF on each internal gate output and on the register clocks kept every edge of clkgen, dac and
* comp below 6 V/ns at typ, against 12 V/ns without. At the faster edges one Newton iterate of a
* clock-edge step moved a node by volts, and the kit's PSP 103, which has no voltage limiting, could
* run away.
XE1 clk_n VSS cap_cmim w=3.7u l=3.7u
XE2 ckd_n VSS cap_cmim w=3.7u l=3.7u
XE3 ckd VSS cap_cmim w=3.7u l=3.7u
XE4 g VSS cap_cmim w=3.7u l=3.7u
XE5 x VSS cap_cmim w=3.7u l=3.7u
XE6 pm VSS cap_cmim w=3.7u l=3.7u
XE7 pm_n VSS cap_cmim w=3.7u l=3.7u
XE8 ps VSS cap_cmim w=3.7u l=3.7u
XE9 par VSS cap_cmim w=3.7u l=3.7u
XE10 qt VSS cap_cmim w=3.7u l=3.7u
XE11 q1 VSS cap_cmim w=3.7u l=3.7u
XE12 q1_n VSS cap_cmim w=3.7u l=3.7u
XE13 xo VSS cap_cmim w=3.7u l=3.7u
XE14 el VSS cap_cmim w=3.7u l=3.7u
XE15 DRV VSS cap_cmim w=3.7u l=3.7u
XE16 DRV_N VSS cap_cmim w=3.7u l=3.7u
XE17 MCLK VSS cap_cmim w=3.7u l=3.7u
XE18 MCLK_N VSS cap_cmim w=3.7u l=3.7u
.ends clkgen
