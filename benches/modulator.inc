* whole-modulator testbench body
* The including deck sets x_ff, imbalance_ff, trim_sign and trim_mag, and includes the top level.

.param ts=390.625n c0=500f
.param clock_start={4*ts}
.param reset_end={16.25*ts}
.param cycles=310

* supplies and references, ramped from zero
* The CMFB nodes have no DC path, so the run starts from zero (uic) instead of an operating point.
VDDS vdds 0 PWL(0 0 1u {vdd})
RVDD vdds vdd 1
VREFS vrefs 0 PWL(0 0 1u {vref})
RVREF vrefs vref 10
CVREF vref 0 100p
VCMS vcms 0 PWL(0 0 1u {vcm})
RVCM vcms vcm 10
CVCM vcm 0 100p

* clock after the ramp, reset for 12 cycles of clock
VCLK clks 0 PULSE(0 {vdd} {clock_start} 1n 1n {ts/2-1n} {ts})
RCLK clks clk 50
VRST rsts 0 PWL(0 0 {reset_end} 0 {reset_end+1n} {vdd})
RRST rsts rst_n 50

* trim code as pins
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
VT0 t0 0 {vdd*bit(trim_mag, 1)}
VT1 t1 0 {vdd*bit(trim_mag, 2)}
VT2 t2 0 {vdd*bit(trim_mag, 4)}
VT3 t3 0 {vdd*bit(trim_mag, 8)}
VT4 t4 0 {vdd*bit(trim_mag, 16)}
VT5 t5 0 {vdd*bit(trim_mag, 32)}
VT6 t6 0 {vdd*trim_sign}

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

* one DAC unit and one trim unit on their own, for their values at this corner
VCD cdac 0 PWL(0 0 5n 0 6n 1)
XCD cdac 0 cap_cmim w=12.85u l=12.85u
VCU cunit 0 PWL(0 0 5n 0 6n 1)
XCU cunit 0 cap_cmim w=1.95u l=1.95u

* KLU and a 2 ns step ceiling: with Sparse 1.3 or longer steps the run stopped with
* "timestep too small" at a clock edge within 20 to 110 cycles.
.option klu

* values for the control section
.csparam tstop={cycles*ts}
.csparam tmeas={reset_end+2u}
.csparam start_ns={reset_end*1e9}
.csparam vdd_v={vdd}
.csparam x_v={x_ff}

.save v(clk) v(bs) v(cph1) v(cph0) i(vdds) i(vrefs) i(vcd) i(vcu)

.control
tran 2n $&tstop 0 2n uic

meas tran qdac integ i(vcd) from=0 to=100n
let cdac_ff = -qdac*1e15
meas tran qunit integ i(vcu) from=0 to=100n
let cunit_ff = -qunit*1e15

meas tran ivdd avg i(vdds) from=$&tmeas to=$&tstop
meas tran ivref avg i(vrefs) from=$&tmeas to=$&tstop
let idd_ua = -(ivdd + ivref)*1e6
echo "idd_ua = $&idd_ua"

echo "vdd $&vdd_v" > mod.par
echo "cdac_ff $&cdac_ff" >> mod.par
echo "cunit_ff $&cunit_ff" >> mod.par
echo "x_ff $&x_v" >> mod.par
echo "start_ns $&start_ns" >> mod.par
echo "settle 32" >> mod.par
echo "window 256" >> mod.par
wrdata mod.dat v(clk) v(bs) v(cph1) v(cph0)
.endc
