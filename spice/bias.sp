* bias: beta multiplier with start-up, two 10 uA outputs
.subckt bias IB1 IB2 VDD VSS

* beta multiplier, K = 4
* Moderate to weak inversion, so the current is about n*VT*ln(K)/R. The rsil resistor rises with
* temperature about as fast as VT, which holds IB1 within -17 to +22 % of typical over the
* corners (bias bench, schematic).
XMN1 NA NA VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XMN2 D2 NA RS VSS sg13_lv_nmos w=160u l=2u ng=16 as=26.1p ad=23.2p ps=185.22u pd=164.64u
XR1 RS VSS VSS rsil w=0.5u l=350u

* cascodes
* MN4 and MN3 hold the drains of MN1 and MN2 at the same voltage. Without them the supply reaches
* MN2's drain, and drain-induced barrier lowering raised the fast-to-slow current ratio from 1.46
* to 1.65 (bias bench, schematic).
XMN4 G G NA VSS sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XMN3 NB G D2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u

* PMOS mirror, long for output resistance
XMP1 NB NB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMP2 G NB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* outputs
XMP3 IB1 NB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMP4 IB2 NB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* start-up
* MS1 is a weak always-on pull-up, about 0.15 uA. While NA is low, X is high and MS3 pulls the
* mirror gate down. Once NA rises, MS2 outweighs MS1 and MS3 turns off.
XMS1 X VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS2 X NA VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMS3 NB X VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* X rides up with the supply
* MS1's channel forms through its drain while the supply ramps, and pulled X to 238 mV below VSS
* at slow (rails bench, schematic). About 50 fF to VDD lifts X instead, so MS3 also starts the
* mirror during the ramp. MS2 discharges it once NA rises.
XCS X VDD cap_cmim w=6u l=6u

* wire loads
* NB runs to all four PMOS gates and the start-up pull-down.
XW1 NA VSS cparasitic c=3f
XW2 D2 VSS cparasitic c=1f
XW3 RS VSS cparasitic c=2f
XW4 G VSS cparasitic c=2f
XW5 NB VSS cparasitic c=5f
XW6 X VSS cparasitic c=2f
.ends bias
