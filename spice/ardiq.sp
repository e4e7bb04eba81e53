* ardiq: capacitive-sensor readout macro, top level
* Leaf blocks come from their own files, which a deck includes beside this one.
.subckt ardiq VDD VSS VREF VCM CLK RST_N T6 T5 T4 T3 T2 T1 T0 EXCP EXCN SUMP SUMN BS CPH1 CPH0

* phases, counter and windows
Xclkgen CLK RST_N P1 P1_N P2 P2_N DRV DRV_N W0 W0_N W1 W1_N W2 W2_N W3 W3_N
+ SA SA_N SB SB_N DA DB DAD DAD_N DBD DBD_N MCLK MCLK_N RST EXL EXL_N CPH1 CPH0 VDD VSS clkgen

* excitation and trim
Xexc EXL EXL_N EXCP EXCN VDD VSS VREF exc
Xtrim T6 T5 T4 T3 T2 T1 T0 EXL SUMP SUMN VDD VSS VREF trim

* first resonator
Xres1 SUMP SUMN Y1P Y1N D1P D1N P2 P2_N W0 W0_N W1 W1_N W2 W2_N W3 W3_N RST RST_N VCM VDD VSS res1
Xota1 SUMP SUMN Y1P Y1N VCM P1 P1_N P2 P2_N IB1 VDD VSS ota

* second resonator
Xres2 Y1P Y1N S2P S2N Y2P Y2N D2P D2N P2 P2_N SA SA_N SB SB_N DA DB DAD DAD_N DBD DBD_N
+ W0 W0_N W1 W1_N W2 W2_N W3 W3_N RST RST_N VCM VDD VSS res2
Xota2 S2P S2N Y2P Y2N VCM P1 P1_N P2 P2_N IB2 VDD VSS ota

* quantizer and feedback
Xcomp Y2P Y2N P1 RST_N DEC VDD VSS comp
Xdac DEC MCLK MCLK_N DRV DRV_N D1P D1N D2P D2N BS VDD VSS VREF dac
Xbias IB1 IB2 VDD VSS bias

* supply decoupling, 5 pF
XDEC VDD VSS cap_cmim w=57.6u l=57.6u

* estimated wire loads
* Summing nodes run from the pads past the trim array to res1, so they carry the most wire. The phases
* and windows run the length of both resonators.
XW1 SUMP VSS cparasitic c=60f
XW2 SUMN VSS cparasitic c=60f
XW3 S2P VSS cparasitic c=20f
XW4 S2N VSS cparasitic c=20f
XW5 Y1P VSS cparasitic c=40f
XW6 Y1N VSS cparasitic c=40f
XW7 Y2P VSS cparasitic c=30f
XW8 Y2N VSS cparasitic c=30f
XW9 P1 VSS cparasitic c=80f
XW10 P2 VSS cparasitic c=80f
XW11 D1P VSS cparasitic c=30f
XW12 D1N VSS cparasitic c=30f
XW13 D2P VSS cparasitic c=30f
XW14 D2N VSS cparasitic c=30f
XW15 EXCP VSS cparasitic c=50f
XW16 EXCN VSS cparasitic c=50f
XW17 CLK VSS cparasitic c=100f
XW18 RST_N VSS cparasitic c=50f
XW19 P1_N VSS cparasitic c=40f
XW20 P2_N VSS cparasitic c=60f
XW21 W0 VSS cparasitic c=60f
XW22 W0_N VSS cparasitic c=60f
XW23 W1 VSS cparasitic c=60f
XW24 W1_N VSS cparasitic c=60f
XW25 W2 VSS cparasitic c=60f
XW26 W2_N VSS cparasitic c=60f
XW27 W3 VSS cparasitic c=60f
XW28 W3_N VSS cparasitic c=60f
XW29 SA VSS cparasitic c=30f
XW30 SA_N VSS cparasitic c=30f
XW31 SB VSS cparasitic c=30f
XW32 SB_N VSS cparasitic c=30f
XW33 DA VSS cparasitic c=20f
XW34 DB VSS cparasitic c=20f
XW35 DAD VSS cparasitic c=20f
XW36 DAD_N VSS cparasitic c=20f
XW37 DBD VSS cparasitic c=20f
XW38 DBD_N VSS cparasitic c=20f
XW39 DRV VSS cparasitic c=15f
XW40 DRV_N VSS cparasitic c=15f
XW41 MCLK VSS cparasitic c=15f
XW42 MCLK_N VSS cparasitic c=15f
XW43 RST VSS cparasitic c=60f
XW44 EXL VSS cparasitic c=40f
XW45 EXL_N VSS cparasitic c=20f
XW46 DEC VSS cparasitic c=10f
XW47 IB1 VSS cparasitic c=20f
XW48 IB2 VSS cparasitic c=20f
XW49 BS VSS cparasitic c=20f
XW50 CPH1 VSS cparasitic c=20f
XW51 CPH0 VSS cparasitic c=20f
XW52 T6 VSS cparasitic c=10f
XW53 T5 VSS cparasitic c=10f
XW54 T4 VSS cparasitic c=10f
XW55 T3 VSS cparasitic c=10f
XW56 T2 VSS cparasitic c=10f
XW57 T1 VSS cparasitic c=10f
XW58 T0 VSS cparasitic c=10f
XW59 VCM VSS cparasitic c=50f
.ends ardiq
