edges: clkgen, dac and comp alone at a loose tolerance
.include spice/clkgen.sp
.include spice/dac.sp
.include spice/comp.sp

* A conversion stopped at reltol = 1e-3 when a node of these blocks ran beyond a rail at a clock
* edge, so this deck runs them at that tolerance on purpose.
.option reltol=1e-3 klu

.param ts=390.625n
.param clock_start={4*ts}
.param reset_end={16.25*ts}
.param cycles=176

* supplies and references, ramped from zero in 50 ns
VDDS vdds 0 pwl(0 0 50n {vdd})
RVDD vdds vdd 1
VREFS vrefs 0 pwl(0 0 50n {vref})
RVREF vrefs vref 10
CVREF vref 0 100p
VCMS vcms 0 pwl(0 0 50n {vcm})
RVCM vcms vcm 10
CVCM vcm 0 100p

* clock after the ramp, reset for 12 cycles of clock
VCLK clks 0 pulse(0 {vdd} {clock_start} 1n 1n {ts/2-1n} {ts})
RCLK clks clk 50
VRST rsts 0 pwl(0 0 {reset_end} 0 {reset_end+1n} {vdd})
RRST rsts rst_n 50

* comparator input, +-1 mV a side in the pattern + + - from the CLK rise at 1*ts
* The input moves in the middle of P2, and reaches the comparator through the source impedance of
* res2's output.
VINP inps vcm pulse(-1m 1m {0.75*ts} 1n 1n {1.5*ts-1n} {3*ts})
VINN inns vcm pulse(1m -1m {0.75*ts} 1n 1n {1.5*ts-1n} {3*ts})
RINP inps inp 1k
RINN inns inn 1k
CINP inp 0 3p
CINN inn 0 3p

* blocks
XCLK clk rst_n p1 p1_n p2 p2_n drv drv_n w0 w0_n w1 w1_n w2 w2_n w3 w3_n
+ sa sa_n sb sb_n da db dad dad_n dbd dbd_n mclk mclk_n rst exl exl_n cph1 cph0 vdd 0 clkgen
XCMP inp inn p1 rst_n dec vdd 0 comp
XDAC dec mclk mclk_n drv drv_n d1p d1n d2p d2n bs vdd 0 vref dac

* switch gates of res1, res2 and both OTAs, one device for each net and kind
XL1 0 p1 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XL2 vdd p1_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XL3 0 p2 0 0 sg13_lv_nmos w=6.3u l=0.13u ng=1 as=1.827p ad=1.827p ps=13.18u pd=13.18u
XL4 0 p2_n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL5 vdd p2_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL6 0 w0 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL7 0 w1 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL8 0 w2 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL9 0 w3 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL10 vdd w0_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL11 vdd w1_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL12 vdd w2_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL13 vdd w3_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL14 0 sa 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL15 0 sb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL16 vdd sa_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL17 vdd sb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL18 0 da 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL19 0 db 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL20 0 dad 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL21 0 dbd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL22 vdd dad_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL23 vdd dbd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL24 0 rst 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XL25 vdd rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* excitation drivers and the trim's sign select, long gates as their area at 0.13 um
XL26 0 exl 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
XL27 vdd exl vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1 as=1.102p ad=1.102p ps=8.18u pd=8.18u
XL28 0 exl_n 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.638p ad=0.638p ps=4.98u pd=4.98u
XL29 vdd exl_n vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.928p ad=0.928p ps=6.98u pd=6.98u

* DAC plates, res1 has two 250 fF units on each side and res2 one
XD1 d1p 0 cap_cmim w=12.85u l=12.85u
XD2 d1p 0 cap_cmim w=12.85u l=12.85u
XD3 d1n 0 cap_cmim w=12.85u l=12.85u
XD4 d1n 0 cap_cmim w=12.85u l=12.85u
XD5 d2p 0 cap_cmim w=12.85u l=12.85u
XD6 d2n 0 cap_cmim w=12.85u l=12.85u

* pins into the next stage
CBS bs 0 50f
CCPH1 cph1 0 50f
CCPH0 cph0 0 50f

* wire loads of the macro's nets
* EXL also carries the trim's sign-select node, about 30 fF, through its pass gate.
XW1 clk 0 cparasitic c=100f
XW2 rst_n 0 cparasitic c=50f
XW3 p1 0 cparasitic c=80f
XW4 p1_n 0 cparasitic c=40f
XW5 p2 0 cparasitic c=80f
XW6 p2_n 0 cparasitic c=60f
XW7 w0 0 cparasitic c=60f
XW8 w1 0 cparasitic c=60f
XW9 w2 0 cparasitic c=60f
XW10 w3 0 cparasitic c=60f
XW11 w0_n 0 cparasitic c=60f
XW12 w1_n 0 cparasitic c=60f
XW13 w2_n 0 cparasitic c=60f
XW14 w3_n 0 cparasitic c=60f
XW15 sa 0 cparasitic c=30f
XW16 sb 0 cparasitic c=30f
XW17 sa_n 0 cparasitic c=30f
XW18 sb_n 0 cparasitic c=30f
XW19 da 0 cparasitic c=20f
XW20 db 0 cparasitic c=20f
XW21 dad 0 cparasitic c=20f
XW22 dbd 0 cparasitic c=20f
XW23 dad_n 0 cparasitic c=20f
XW24 dbd_n 0 cparasitic c=20f
XW25 rst 0 cparasitic c=60f
XW26 exl 0 cparasitic c=70f
XW27 exl_n 0 cparasitic c=20f
XW28 drv 0 cparasitic c=15f
XW29 drv_n 0 cparasitic c=15f
XW30 mclk 0 cparasitic c=15f
XW31 mclk_n 0 cparasitic c=15f
XW32 dec 0 cparasitic c=10f
XW33 bs 0 cparasitic c=20f
XW34 cph1 0 cparasitic c=20f
XW35 cph0 0 cparasitic c=20f
XW36 d1p 0 cparasitic c=30f
XW37 d1n 0 cparasitic c=30f
XW38 d2p 0 cparasitic c=30f
XW39 d2n 0 cparasitic c=30f

.csparam tstop={cycles*ts}
.csparam period={ts}
.csparam release={reset_end}
.csparam vdd_v={vdd}
.csparam vref_v={vref}

.save v(clk) v(inp) v(inn) v(dec) v(bs) v(d1p) v(d1n)

.control
tran 10n $&tstop 0 10n uic
rusage all

* run to the end
let last = length(time) - 1
let t_end = time[last]
let finished = (t_end ge tstop - 1e-12) ? 1 : 0
let points_per_cycle = length(time)/(tstop/period)

* decisions, BS and plates, from the second cycle after reset to the last full cycle
* DEC of cycle k is read in the middle of the cycle against the input at its CLK rise. BS and
* the plates hold the decision of cycle k-1, BS from DRV in P1 and the plates from DRV in P2.
let half = 0.5*vdd_v
let ref_half = 0.5*vref_v
let vdiff = v(inp) - v(inn)
let unset = -1e9
let errors = 0
let broken = 0
let checks = 0
let first = floor(release/period) + 2
let final = floor(tstop/period) - 1
let k = first
let previous = unset
while k le final
  let t_clk = k*period
  let t_mid = t_clk + 0.5*period
  let t_late = t_clk + 0.95*period
  let vin = unset
  let vdec = unset
  let vbs = unset
  let vd1p = unset
  let vd1n = unset
  meas tran vin find vdiff at=$&t_clk > /dev/null
  meas tran vdec find v(dec) at=$&t_mid > /dev/null
  meas tran vbs find v(bs) at=$&t_mid > /dev/null
  meas tran vd1p find v(d1p) at=$&t_late > /dev/null
  meas tran vd1n find v(d1n) at=$&t_late > /dev/null
  if (vin eq unset) | (vdec eq unset) | (vbs eq unset) | (vd1p eq unset) | (vd1n eq unset)
    let broken = broken + 1
  end
  let want = (vin gt 0) ? 1 : 0
  let checks = checks + 1
  if (vdec gt half) ne want
    let errors = errors + 1
  end
  if previous ge 0
    let checks = checks + 2
    if (vbs gt half) ne previous
      let errors = errors + 1
    end
    if ((vd1p gt ref_half) eq previous) | ((vd1n gt ref_half) ne previous)
      let errors = errors + 1
    end
  end
  let previous = want
  let k = k + 1
end

if broken gt 0
  echo "Error: edges: $&broken measurements failed"
end
if finished eq 0
  echo "Error: edges: the transient stopped at $&t_end s"
end
let edges_finished = finished * (errors eq 0) * (broken eq 0) * (checks gt 400)
print edges_finished points_per_cycle checks errors
.endc
.end
