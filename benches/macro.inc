* whole-macro bench body
* The including deck sets x_ff and imbalance_ff, the cycle count and the trim pins t6..t0.

.param ts=390.625n c0=500f
.param clock_start={4*ts}
.param reset_end={16.25*ts}

* supplies and references, ramped from zero in 50 ns
* The CMFB nodes have no DC path, so the run starts from zero (uic) instead of an operating point.
VDDS vdds 0 PWL(0 0 50n {vdd})
RVDD vdds vdd 1
VREFS vrefs 0 PWL(0 0 50n {vref})
RVREF vrefs vref 10
CVREF vref 0 100p
VCMS vcms 0 PWL(0 0 50n {vcm})
RVCM vcms vcm 10
CVCM vcm 0 100p

* clock after the ramp, reset for 12 cycles of clock
VCLK clks 0 PULSE(0 {vdd} {clock_start} 1n 1n {ts/2-1n} {ts})
RCLK clks clk 50
VRST rsts 0 PWL(0 0 {reset_end} 0 {reset_end+1n} {vdd})
RRST rsts rst_n 50

* sensor bridge, x = Cp - Cn plus the baseline imbalance
.param x_total={(x_ff+imbalance_ff)*1f}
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

XDUT vdd 0 vref vcm clk rst_n t6 t5 t4 t3 t2 t1 t0 excp excn sump sumn bs cph1 cph0 ardiq

* outputs into the next stage
CBS bs 0 50f
CCPH1 cph1 0 50f
CCPH0 cph0 0 50f
