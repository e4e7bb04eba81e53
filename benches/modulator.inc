* whole-modulator testbench body
* The including deck sets x_ff, imbalance_ff, trim_sign, trim_mag and window (cycles in the
* demodulation window), and includes the top level.

.param ts=390.625n c0=500f
.param clock_start={4*ts}
.param reset_end={16.25*ts}
.param settle=32
* reset, settling and window, and a few cycles of margin for the demodulation
.param cycles={floor(16.25 + settle + window) + 6}

* supplies and references, ramped from zero in 50 ns
* The CMFB nodes have no DC path, so the run starts from zero (uic) instead of an operating point.
* A 1 us ramp kept every gate in weak inversion for hundreds of steps, and runs stopped there.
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

* KLU, reltol = 1e-4 (signoff's options), and short steps only where the clock switches
* ngspice does not limit the Newton steps of the kit's MOS model, and a step that diverges is retried
* from its own last iterate, so a long step into a clock edge or across the clock cascade ends the run
* with "timestep too small". The two step-guide sources below drive only their own resistors. They
* put simulator breakpoints 3, 2 and 1 ns before each CLK edge and every 1 ns over the 16 ns after
* it, where the delay lines, P1, P2, DRV, the comparator and the DAC register switch. ngspice cuts
* the step to a tenth of the gap at each breakpoint, so every edge is entered and crossed in short
* steps, and between the cascades the step may grow to 10 ns. A uniform 1 ns ceiling cost more time.
* With a 10 ns ceiling and no guide, or a guide only after the edges (also with reltol = 3e-4), runs
* stopped at a CLK edge; with both guides, reltol = 1e-3 stopped at typ, and with the 1 ns ceiling,
* trtol = 10 or 20 stopped at slow. Reltol = 3e-4 with both guides ran only a 60-cycle copy at typ.
.option klu
.param guide=2n
VGA ga 0 PULSE(0 1 {clock_start-3n} 1n 1n {ts/2-1n} {ts})
VGB gb 0 PULSE(0 1 {clock_start-1n} 1n 1n {ts/2-1n} {ts})
VG0 g0 0 PULSE(0 1 {clock_start+0*guide} 1n 1n {ts/2-1n} {ts})
VG1 g1 0 PULSE(0 1 {clock_start+1*guide} 1n 1n {ts/2-1n} {ts})
VG2 g2 0 PULSE(0 1 {clock_start+2*guide} 1n 1n {ts/2-1n} {ts})
VG3 g3 0 PULSE(0 1 {clock_start+3*guide} 1n 1n {ts/2-1n} {ts})
VG4 g4 0 PULSE(0 1 {clock_start+4*guide} 1n 1n {ts/2-1n} {ts})
VG5 g5 0 PULSE(0 1 {clock_start+5*guide} 1n 1n {ts/2-1n} {ts})
VG6 g6 0 PULSE(0 1 {clock_start+6*guide} 1n 1n {ts/2-1n} {ts})
VG7 g7 0 PULSE(0 1 {clock_start+7*guide} 1n 1n {ts/2-1n} {ts})
RGA ga 0 1k
RGB gb 0 1k
RG0 g0 0 1k
RG1 g1 0 1k
RG2 g2 0 1k
RG3 g3 0 1k
RG4 g4 0 1k
RG5 g5 0 1k
RG6 g6 0 1k
RG7 g7 0 1k

* values for the control section
.csparam tstop={cycles*ts}
.csparam tmeas={reset_end+2u}
.csparam start_ns={reset_end*1e9}
.csparam vdd_v={vdd}
.csparam x_v={x_ff}
.csparam settle_c={settle}
.csparam window_c={window}
.csparam cycles_c={cycles}

.save v(clk) v(bs) v(cph1) v(cph0) i(vdds) i(vrefs) i(vcd) i(vcu)

* summing-side plates, for their excursion beyond the rails
.save v(sump) v(sumn) v(xdut.s2p) v(xdut.s2n)
.save v(xdut.xres1.gp) v(xdut.xres1.gn) v(xdut.xres1.a1p) v(xdut.xres1.a1n) v(xdut.xres1.a2p) v(xdut.xres1.a2n)
.save v(xdut.xres2.gp) v(xdut.xres2.gn) v(xdut.xres2.a1p) v(xdut.xres2.a1n) v(xdut.xres2.a2p) v(xdut.xres2.a2n)
.save v(xdut.xres2.gap) v(xdut.xres2.gan) v(xdut.xres2.gbp) v(xdut.xres2.gbn)

.control
tran 10n $&tstop 0 10n uic
rusage time

meas tran qdac integ i(vcd) from=0 to=100n
let cdac_ff = -qdac*1e15
meas tran qunit integ i(vcu) from=0 to=100n
let cunit_ff = -qunit*1e15

* worst plate excursion beyond VSS or VDD, 0 when every plate stays within the rails
* A failed measurement keeps its old value, so each one starts from a value no plate can have.
let excursion = 0
let failed = 0
foreach node sump sumn xdut.s2p xdut.s2n xdut.xres1.gp xdut.xres1.gn xdut.xres1.a1p xdut.xres1.a1n xdut.xres1.a2p xdut.xres1.a2n xdut.xres2.gp xdut.xres2.gn xdut.xres2.a1p xdut.xres2.a1n xdut.xres2.a2p xdut.xres2.a2n xdut.xres2.gap xdut.xres2.gan xdut.xres2.gbp xdut.xres2.gbn
  let lowest = 1e9
  let highest = -1e9
  meas tran lowest min v($node) from=$&tmeas to=$&tstop
  meas tran highest max v($node) from=$&tmeas to=$&tstop
  let failed = failed + (lowest gt 1e8) + (highest lt -1e8)
  let below = -lowest
  let above = highest - $&vdd_v
  let excursion = (below gt excursion) ? below : excursion
  let excursion = (above gt excursion) ? above : excursion
end
if failed gt 0
  echo "Error: plate excursion: $&failed measurements failed"
end
let plate_excursion_mv = excursion*1e3
echo "plate_excursion_mv = $&plate_excursion_mv"

meas tran ivdd avg i(vdds) from=$&tmeas to=$&tstop
meas tran ivref avg i(vrefs) from=$&tmeas to=$&tstop
let idd_ua = -(ivdd + ivref)*1e6
echo "idd_ua = $&idd_ua"

echo "vdd $&vdd_v" > mod.par
echo "cdac_ff $&cdac_ff" >> mod.par
echo "cunit_ff $&cunit_ff" >> mod.par
echo "x_ff $&x_v" >> mod.par
echo "start_ns $&start_ns" >> mod.par
echo "settle $&settle_c" >> mod.par
echo "window $&window_c" >> mod.par
echo "cycles $&cycles_c" >> mod.par
wrdata mod.dat v(clk) v(bs) v(cph1) v(cph0)
.endc
