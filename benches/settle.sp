Ardiq first resonator settling in a running conversion, P2 held at each carrier phase
.param x_ff=250 imbalance_ff=0 trim_sign=0 trim_mag=0
.include spice/ardiq.sp
.include benches/trim_pins.inc
.include benches/macro.inc

* CLK held low for 8 cycles after the P2 edges of conversion cycles 24 to 27
* One P2 of each carrier phase then lasts 3.3 us and y1 comes to rest, which is the value that each
* P2 is timed against. The bench pulls the pin down through 0.1 Ohm while the clock source keeps
* toggling behind its 50 Ohm, and lets go while the source is low.
.param first_hold={reset_end + 24.25*ts + 20n}
VHOLD hold 0 PULSE(0 1 {first_hold} 1n 1n {8*ts - 1n} {9*ts})
SHOLD clk 0 hold 0 clock_hold
.model clock_hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* one DAC unit and one storage capacitor on their own, for the full-scale step at this corner
VCD cdac 0 PWL(0 0 5n 0 6n 1)
XCD cdac 0 cap_cmim w=12.85u l=12.85u
VCF cstore 0 PWL(0 0 5n 0 6n 1)
XCF cstore 0 cap_cmim w=68.3u l=68.3u

.csparam tstop={first_hold + 35.2*ts}
.csparam rest_s={8*ts}
.csparam vref_v={vref}
.csparam vdd_v={vdd}
.save v(xdut.y1p) v(xdut.y1n) v(xdut.p2) i(vcd) i(vcf)

.control
* full-scale step: a DAC packet and a full-scale input packet, 2*C_DAC*VREF each a side, on C_f
tran 1n 200n uic
meas tran qdac integ i(vcd) from=0 to=100n
meas tran qstore integ i(vcf) from=0 to=100n
let full_scale_v = 2*(4*qdac*vref_v)/qstore
let full_scale_mv = full_scale_v*1e3
echo "full_scale_mv = $&full_scale_mv"
echo "full_scale_v $&full_scale_v" > settle.par
echo "vdd $&vdd_v" >> settle.par
echo "rest_s $&rest_s" >> settle.par
echo "holds 4" >> settle.par

foreach x 250 500
  alterparam x_ff = $x
  reset
  tran 10n $&tstop 0 10n uic
  rusage time tranpoints
  let y1 = v(xdut.y1p) - v(xdut.y1n)
  wrdata settle_{$x}.dat y1 v(xdut.p2)
  echo "case $x settle_{$x}.dat" >> settle.par
end
.endc
.end
