* whole-macro bench body
* The including deck sets x_ff and imbalance_ff, the cycle count and the trim pins t6..t0.

.param ts=390.625n c0=500f
.param clock_start={4*ts}
.param reset_end={16.25*ts}

* supplies and references, ramped from zero in 50 ns
* The CMFB nodes have no DC path, so the run starts from zero (uic) instead of an operating point.
* Each ramp is written in 1 ns segments, whose corners keep the simulator's steps short while the
* latches resolve at low supply. With one straight segment, a step of 8 ns at slow crossed the point
* where the comparator and the DAC register resolve, and its Newton iterates ran away, although every
* accepted point of the ramp stays within the rails.
VDDS vdds 0 PWL(0 0 1n {vdd*0.02} 2n {vdd*0.04} 3n {vdd*0.06} 4n {vdd*0.08} 5n {vdd*0.1}
+ 6n {vdd*0.12} 7n {vdd*0.14} 8n {vdd*0.16} 9n {vdd*0.18} 10n {vdd*0.2} 11n {vdd*0.22}
+ 12n {vdd*0.24} 13n {vdd*0.26} 14n {vdd*0.28} 15n {vdd*0.3} 16n {vdd*0.32} 17n {vdd*0.34}
+ 18n {vdd*0.36} 19n {vdd*0.38} 20n {vdd*0.4} 21n {vdd*0.42} 22n {vdd*0.44} 23n {vdd*0.46}
+ 24n {vdd*0.48} 25n {vdd*0.5} 26n {vdd*0.52} 27n {vdd*0.54} 28n {vdd*0.56} 29n {vdd*0.58}
+ 30n {vdd*0.6} 31n {vdd*0.62} 32n {vdd*0.64} 33n {vdd*0.66} 34n {vdd*0.68} 35n {vdd*0.7}
+ 36n {vdd*0.72} 37n {vdd*0.74} 38n {vdd*0.76} 39n {vdd*0.78} 40n {vdd*0.8} 41n {vdd*0.82}
+ 42n {vdd*0.84} 43n {vdd*0.86} 44n {vdd*0.88} 45n {vdd*0.9} 46n {vdd*0.92} 47n {vdd*0.94}
+ 48n {vdd*0.96} 49n {vdd*0.98} 50n {vdd*1})
RVDD vdds vdd 1
VREFS vrefs 0 PWL(0 0 1n {vref*0.02} 2n {vref*0.04} 3n {vref*0.06} 4n {vref*0.08} 5n {vref*0.1}
+ 6n {vref*0.12} 7n {vref*0.14} 8n {vref*0.16} 9n {vref*0.18} 10n {vref*0.2} 11n {vref*0.22}
+ 12n {vref*0.24} 13n {vref*0.26} 14n {vref*0.28} 15n {vref*0.3} 16n {vref*0.32}
+ 17n {vref*0.34} 18n {vref*0.36} 19n {vref*0.38} 20n {vref*0.4} 21n {vref*0.42}
+ 22n {vref*0.44} 23n {vref*0.46} 24n {vref*0.48} 25n {vref*0.5} 26n {vref*0.52}
+ 27n {vref*0.54} 28n {vref*0.56} 29n {vref*0.58} 30n {vref*0.6} 31n {vref*0.62}
+ 32n {vref*0.64} 33n {vref*0.66} 34n {vref*0.68} 35n {vref*0.7} 36n {vref*0.72}
+ 37n {vref*0.74} 38n {vref*0.76} 39n {vref*0.78} 40n {vref*0.8} 41n {vref*0.82}
+ 42n {vref*0.84} 43n {vref*0.86} 44n {vref*0.88} 45n {vref*0.9} 46n {vref*0.92}
+ 47n {vref*0.94} 48n {vref*0.96} 49n {vref*0.98} 50n {vref*1})
RVREF vrefs vref 10
CVREF vref 0 100p
VCMS vcms 0 PWL(0 0 1n {vcm*0.02} 2n {vcm*0.04} 3n {vcm*0.06} 4n {vcm*0.08} 5n {vcm*0.1}
+ 6n {vcm*0.12} 7n {vcm*0.14} 8n {vcm*0.16} 9n {vcm*0.18} 10n {vcm*0.2} 11n {vcm*0.22}
+ 12n {vcm*0.24} 13n {vcm*0.26} 14n {vcm*0.28} 15n {vcm*0.3} 16n {vcm*0.32} 17n {vcm*0.34}
+ 18n {vcm*0.36} 19n {vcm*0.38} 20n {vcm*0.4} 21n {vcm*0.42} 22n {vcm*0.44} 23n {vcm*0.46}
+ 24n {vcm*0.48} 25n {vcm*0.5} 26n {vcm*0.52} 27n {vcm*0.54} 28n {vcm*0.56} 29n {vcm*0.58}
+ 30n {vcm*0.6} 31n {vcm*0.62} 32n {vcm*0.64} 33n {vcm*0.66} 34n {vcm*0.68} 35n {vcm*0.7}
+ 36n {vcm*0.72} 37n {vcm*0.74} 38n {vcm*0.76} 39n {vcm*0.78} 40n {vcm*0.8} 41n {vcm*0.82}
+ 42n {vcm*0.84} 43n {vcm*0.86} 44n {vcm*0.88} 45n {vcm*0.9} 46n {vcm*0.92} 47n {vcm*0.94}
+ 48n {vcm*0.96} 49n {vcm*0.98} 50n {vcm*1})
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

* KLU, with signoff's reltol = 1e-4
* At reltol = 1e-3 the accepted points stay within the rails too, but about half of the conversions
* stopped, a few ns after a CLK rising edge or where the first OTA's boosters leave saturation at the
* end of slewing, so the whole-macro runs keep the tighter tolerance.
.option klu

XDUT vdd 0 vref vcm clk rst_n t6 t5 t4 t3 t2 t1 t0 excp excn sump sumn bs cph1 cph0 ardiq

* outputs into the next stage
CBS bs 0 50f
CCPH1 cph1 0 50f
CCPH0 cph0 0 50f
