* whole-modulator conversion
* The including deck sets x_ff, imbalance_ff, trim_sign, trim_mag and window (cycles in the
* demodulation window), and includes the top level.

.include macro.inc
.include trim_pins.inc

* reset, settling and window, and one cycle for the last sample
.param settle=32
.param cycles={floor(16.25 + settle + window) + 1}

* one DAC unit and one trim unit on their own, for their values at this corner
VCD cdac 0 PWL(0 0 5n 0 6n 1)
XCD cdac 0 cap_cmim w=12.85u l=12.85u
VCU cunit 0 PWL(0 0 5n 0 6n 1)
XCU cunit 0 cap_cmim w=1.95u l=1.95u

* values for the control section
.csparam tstop={cycles*ts}
.csparam tmeas={reset_end+2u}
.csparam start_ns={reset_end*1e9}
.csparam vdd_v={vdd}
.csparam x_v={x_ff}
.csparam settle_c={settle}
.csparam window_c={window}
.csparam cycles_c={cycles}

.save v(clk) v(bs) v(cph1) v(cph0) v(vdd) i(vdds) i(vrefs) i(vcd) i(vcu)

* summing-side and drive plates, for their excursion beyond the rails
.save v(sump) v(sumn) v(xdut.s2p) v(xdut.s2n) v(excp) v(excn)
.save v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n)
.save v(xdut.xres1.gp) v(xdut.xres1.gn) v(xdut.xres1.a1p) v(xdut.xres1.a1n) v(xdut.xres1.a2p) v(xdut.xres1.a2n)
.save v(xdut.xres2.gp) v(xdut.xres2.gn) v(xdut.xres2.a1p) v(xdut.xres2.a1n) v(xdut.xres2.a2p) v(xdut.xres2.a2n)
.save v(xdut.xres2.gap) v(xdut.xres2.gan) v(xdut.xres2.gbp) v(xdut.xres2.gbn)
.save v(xdut.xres2.sap) v(xdut.xres2.san) v(xdut.xres2.sbp) v(xdut.xres2.sbn)

.control
tran 10n $&tstop 0 10n uic
rusage all

meas tran qdac integ i(vcd) from=0 to=100n
let cdac_ff = -qdac*1e15
meas tran qunit integ i(vcu) from=0 to=100n
let cunit_ff = -qunit*1e15

* worst plate excursion beyond VSS, or beyond VDD at the same instant, over the whole run
let excursion = 0
foreach node sump sumn excp excn xdut.s2p xdut.s2n xdut.d1p xdut.d1n xdut.d2p xdut.d2n xdut.xres1.gp xdut.xres1.gn xdut.xres1.a1p xdut.xres1.a1n xdut.xres1.a2p xdut.xres1.a2n xdut.xres2.gp xdut.xres2.gn xdut.xres2.a1p xdut.xres2.a1n xdut.xres2.a2p xdut.xres2.a2n xdut.xres2.gap xdut.xres2.gan xdut.xres2.gbp xdut.xres2.gbn xdut.xres2.sap xdut.xres2.san xdut.xres2.sbp xdut.xres2.sbn
  let below = -vecmin(v($node))
  let above = vecmax(v($node) - v(vdd))
  let excursion = (below gt excursion) ? below : excursion
  let excursion = (above gt excursion) ? above : excursion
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
