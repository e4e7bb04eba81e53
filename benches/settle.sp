Ardiq first resonator settling after a full-scale charge
* The input is x = +500 fF and the decision is held low, so input and DAC1 add 1 pC per side
* in one P2. Two cycles later pair 2 restarts from that state, reverses and takes the opposite
* input edge, so res1 moves about 0.43 V differential in the third P2 after reset (cycle 22). We time that P2 from
* its rising edge to 0.05 % of the step, against the value settled at the end of the next P1.
.include spice/ardiq.sp

.param ts=390.625n c0=500f x_total=500f

* supplies and references, ramped from zero in 50 ns (the CMFB nodes have no DC path)
VDDS vdds 0 PWL(0 0 50n {vdd})
RVDD vdds vdd 1
VREFS vrefs 0 PWL(0 0 50n {vref})
RVREF vrefs vref 10
CVREF vref 0 100p
VCMS vcms 0 PWL(0 0 50n {vcm})
RVCM vcms vcm 10
CVCM vcm 0 100p

* clock, reset, decision
VCLK clks 0 PULSE(0 {vdd} {4*ts} 1n 1n {ts/2-1n} {ts})
RCLK clks clk 50
VRST rsts 0 PWL(0 0 {20.25*ts} 0 {20.25*ts+1n} {vdd})
RRST rsts rst_n 50
VDEC dec 0 0

* sensor bridge at full scale
RSP1 excp ep 2k
RSP2 excn en 2k
RSP3 sump sp 2k
RSP4 sumn sn 2k
CEP ep 0 0.3p
CEN en 0 0.3p
CSP sp 0 0.3p
CSN sn 0 0.3p
CB1 ep sp {c0+x_total/2}
CB2 ep sn {c0-x_total/2}
CB3 en sp {c0-x_total/2}
CB4 en sn {c0+x_total/2}

* blocks of the macro around res1, with res2 as its load
Xclkgen clk rst_n p1 p1_n p2 p2_n drv drv_n w0 w0_n w1 w1_n w2 w2_n w3 w3_n
+ sa sa_n sb sb_n da db dad dad_n dbd dbd_n mclk mclk_n rst exl exl_n cph1 cph0 vdd 0 clkgen
Xexc exl exl_n excp excn vdd 0 vref exc
Xtrim 0 0 0 0 0 0 0 exl sump sumn vdd 0 vref trim
Xres1 sump sumn y1p y1n d1p d1n p2 p2_n w0 w0_n w1 w1_n w2 w2_n w3 w3_n rst rst_n vcm vdd 0 res1
Xota1 sump sumn y1p y1n vcm p1 p1_n p2 p2_n ib1 vdd 0 ota
Xres2 y1p y1n s2p s2n y2p y2n d2p d2n p2 p2_n sa sa_n sb sb_n da db dad dad_n dbd dbd_n
+ w0 w0_n w1 w1_n w2 w2_n w3 w3_n rst rst_n vcm vdd 0 res2
Xota2 s2p s2n y2p y2n vcm p1 p1_n p2 p2_n ib2 vdd 0 ota
Xdac dec mclk mclk_n drv drv_n d1p d1n d2p d2n bs vdd 0 vref dac
Xbias ib1 ib2 vdd 0 bias
XW1 sump 0 cparasitic c=60f
XW2 sumn 0 cparasitic c=60f
XW5 y1p 0 cparasitic c=40f
XW6 y1n 0 cparasitic c=40f
XW7 clk 0 cparasitic c=100f
XW8 rst_n 0 cparasitic c=50f

.csparam tstop={24*ts}
.csparam edge_fall={22.5*ts}
.csparam hold_end={23.5*ts-2n}
.save v(y1p) v(y1n) v(p2) v(clk)

.control
* 2 ns ceiling
tran 1n $&tstop 0 2n uic
meas tran vdd_top max v(clk)
let half = vdd_top/2
meas tran p2_start WHEN v(p2)=$&half RISE=1 FROM=$&edge_fall
meas tran p2_end WHEN v(p2)=$&half FALL=1 FROM=$&p2_start
let before = p2_start - 1n
let y1 = v(y1p) - v(y1n)
meas tran v_initial FIND y1 AT=$&before
meas tran v_final FIND y1 AT=$&hold_end
meas tran v_p2_end FIND y1 AT=$&p2_end
let step_v = v_final - v_initial
let tolerance = abs(step_v)*5e-4
let step_mv = step_v*1e3
echo "step_mv = $&step_mv"

* Not settled by the end of P2 counts as a miss, whatever the crossings say.
let time_ns = 1000
if abs(v_p2_end - v_final) lt tolerance
  let error = abs(y1 - v_final)
  meas tran settled WHEN error=$&tolerance FALL=LAST FROM=$&p2_start TO=$&p2_end
  let time_ns = (settled - p2_start)*1e9
end
echo "time_ns = $&time_ns"
let p2_ns = (p2_end - p2_start)*1e9
echo "p2_ns = $&p2_ns"
.endc
.end
