phases: clock phases, counter, windows, comparator, DAC plates and excitation
.include spice/clkgen.sp
.include spice/comp.sp
.include spice/dac.sp
.include spice/exc.sp

* supplies, ramped from zero
* The latches and keepers have no unique operating point, so the run starts from zero (uic).
Vsup vdd_src 0 pwl(0 0 10n {vdd})
Rvdd vdd_src vdd 1
Vref vref_src 0 pwl(0 0 10n {vref})
Rref vref_src vref 10
Cref vref 0 100p

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 194.3125n 390.625n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 703.594n 0 704.594n {vdd})

* comparator input, sign per cycle + - - + + + - + - - + - + -
* Cycles 11 and 12 are 200 mV, so that a fast decision races the DAC register.
Vinp inp_src 0 pwl(0n {vcm+1m} 312.969n {vcm+1m} 313.969n {vcm-1m} 1094.22n {vcm-1m} 1095.22n {vcm+1m}
+ 2266.09n {vcm+1m} 2267.09n {vcm-1m} 2656.72n {vcm-1m} 2657.72n {vcm+1m} 3047.34n {vcm+1m} 3048.34n {vcm-1m}
+ 3828.59n {vcm-1m} 3829.59n {vcm+1m} 4219.22n {vcm+1m} 4220.22n {vcm-100m} 4609.84n {vcm-100m} 4610.84n {vcm+100m}
+ 5000.47n {vcm+100m} 5001.47n {vcm-1m})
Vinn inn_src 0 pwl(0n {vcm-1m} 312.969n {vcm-1m} 313.969n {vcm+1m} 1094.22n {vcm+1m} 1095.22n {vcm-1m}
+ 2266.09n {vcm-1m} 2267.09n {vcm+1m} 2656.72n {vcm+1m} 2657.72n {vcm-1m} 3047.34n {vcm-1m} 3048.34n {vcm+1m}
+ 3828.59n {vcm+1m} 3829.59n {vcm-1m} 4219.22n {vcm-1m} 4220.22n {vcm+100m} 4609.84n {vcm+100m} 4610.84n {vcm-100m}
+ 5000.47n {vcm-100m} 5001.47n {vcm+1m})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cinp inp 0 3p
Cinn inn 0 3p

* blocks
x1 clk rst_n p1 p1_n p2 p2_n drv drv_n w0 w0_n w1 w1_n w2 w2_n w3 w3_n
+ sa sa_n sb sb_n da db dad dad_n dbd dbd_n mclk mclk_n rst exl exl_n cph1 cph0 vdd 0 clkgen
x2 inp inn p1 rst_n dec vdd 0 comp
x3 dec mclk mclk_n drv drv_n d1p d1n d2p d2n bs vdd 0 vref dac
x4 exl exl_n excp excn vdd 0 vref exc

* switch gates of res1, res2 and both OTAs, one device for each net and kind
XL1 0 p1 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XL2 vdd p1_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XL3 0 p2 0 0 sg13_lv_nmos w=18.3u l=0.13u ng=1 as=5.307p ad=5.307p ps=37.18u pd=37.18u
XL4 0 p2_n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL5 vdd p2_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XL6 0 w0 0 0 sg13_lv_nmos w=48u l=0.13u ng=24 as=7.25p ad=6.96p ps=115.6u pd=105.5u
XL7 0 w1 0 0 sg13_lv_nmos w=48u l=0.13u ng=24 as=7.25p ad=6.96p ps=115.6u pd=105.5u
XL8 0 w2 0 0 sg13_lv_nmos w=48u l=0.13u ng=24 as=7.25p ad=6.96p ps=115.6u pd=105.5u
XL9 0 w3 0 0 sg13_lv_nmos w=48u l=0.13u ng=24 as=7.25p ad=6.96p ps=115.6u pd=105.5u
XL10 vdd w0_n vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=14.5p ad=13.9p ps=209.6u pd=200.8u
XL11 vdd w1_n vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=14.5p ad=13.9p ps=209.6u pd=200.8u
XL12 vdd w2_n vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=14.5p ad=13.9p ps=209.6u pd=200.8u
XL13 vdd w3_n vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=14.5p ad=13.9p ps=209.6u pd=200.8u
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

* the trim's sign select
XL26 0 exl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL27 vdd exl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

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

* sensor, 2 kOhm then the bridge arms and 0.3 pF to ground
Rsp excp sen_p 2k
Csp sen_p 0 1p
Cspg sen_p 0 0.3p
Rsn excn sen_n 2k
Csn sen_n 0 1p
Csng sen_n 0 0.3p

.control
save v(clk) v(p1) v(p2) v(x1.q1) v(exl) v(cph1) v(cph0)
save v(w0) v(w0_n) v(w1) v(w1_n) v(w2) v(w2_n) v(w3) v(w3_n)
save v(sa) v(sa_n) v(sb) v(sb_n) v(da) v(db) v(dad) v(dad_n) v(dbd) v(dbd_n)
save v(dec) v(bs) v(d1p) v(d1n) v(d2p) v(d2n) v(excp) v(excn) v(sen_p) v(sen_n)
save v(p1_n) v(p2_n) v(drv) v(drv_n) v(mclk) v(mclk_n)
save v(vdd_src) v(vref_src) i(vsup) i(vref)
tran 2n 5.48875u uic

* the run must reach its stop time
let stop = 5.48875e-6
let last = length(time) - 1
let t_end = time[last]
let finished = (t_end ge stop - 1e-12) ? 1 : 0

* levels and timing
let half = 0.5*vecmax(v(vdd_src))
let high = 0.9*vecmax(v(vdd_src))
let low = 0.1*vecmax(v(vdd_src))
let plate_high = 0.9*vecmax(v(vref_src))
let plate_low = 0.1*vecmax(v(vref_src))
let period = 390.625e-9
let start = 20e-9
let release = 704.094e-9
let unset = -1e9
compose positive values 1 0 0 1 1 1 0 1 0 0 1 0 1 0
compose q0_of values 0 1 1 0
compose q1_of values 0 0 1 1
compose parity_of values 0 1 0 1
compose cph1_of values 1 0 0 1
compose cph0_of values 1 0 1 0
let errors = 0
let checks = 0
let broken = 0

* phase edges, cycles 1 to 13
* Cycle k starts with the CLK rise at start + k*period. Its P2 ends in cycle k+1.
let p1_rise = vector(14)
let p1_fall = vector(14)
let p2_rise = vector(14)
let p2_fall = vector(14)
let k = 1
while k le 13
  let t_clk = start + k*period
  let t_half = t_clk + period/2
  let ta = unset
  let tb = unset
  let tc = unset
  let td = unset
  meas tran ta when v(p1)=$&half rise=1 td=$&t_clk > /dev/null
  meas tran tb when v(p1)=$&half fall=1 td=$&t_clk > /dev/null
  meas tran tc when v(p2)=$&half rise=1 td=$&t_clk > /dev/null
  meas tran td when v(p2)=$&half fall=1 td=$&t_clk > /dev/null
  if (ta eq unset) | (tb eq unset) | (tc eq unset) | (td eq unset)
    let broken = broken + 1
  end
  let p1_rise[k] = ta
  let p1_fall[k] = tb
  let p2_rise[k] = tc
  let p2_fall[k] = td
  let checks = checks + 1
  if (td le t_clk) | (ta le td) | (ta ge t_clk + 12e-9) | (tb le t_half) | (tc le tb) | (tc ge t_half + 12e-9)
    echo "phases: P1 and P2 edges out of order in cycle $&k"
    let errors = errors + 1
  end
  let k = k + 1
end

* widths and gaps, cycles 2 to 12
let p1_width = 1
let p2_width = 1
let gap = 1
let gap_max = 0
let k = 2
while k le 12
  let k_next = k + 1
  let w = p1_fall[k] - p1_rise[k]
  let p1_width = (w lt p1_width) ? w : p1_width
  let w = p2_fall[k_next] - p2_rise[k]
  let p2_width = (w lt p2_width) ? w : p2_width
  let g = p2_rise[k] - p1_fall[k]
  let gap = (g lt gap) ? g : gap
  let gap_max = (g gt gap_max) ? g : gap_max
  let g = p1_rise[k_next] - p2_fall[k_next]
  let gap = (g lt gap) ? g : gap
  let gap_max = (g gt gap_max) ? g : gap_max
  let k = k + 1
end

* counter state and CPH, cycles 2 to 13
* The state is read 50 ns into P1, CPH at the CLK rise.
let k = 2
while k le 13
  let state = (k - 2) % 4
  let t_state = p1_rise[k] + 50e-9
  let t_clk = start + k*period
  let q0 = unset
  let q1 = unset
  let c1 = unset
  let c0 = unset
  meas tran q0 find v(exl) at=$&t_state > /dev/null
  meas tran q1 find v(x1.q1) at=$&t_state > /dev/null
  meas tran c1 find v(cph1) at=$&t_clk > /dev/null
  meas tran c0 find v(cph0) at=$&t_clk > /dev/null
  if (q0 eq unset) | (q1 eq unset) | (c1 eq unset) | (c0 eq unset)
    let broken = broken + 1
  end
  let checks = checks + 2
  if ((q0 gt low) & (q0 lt high)) | ((q1 gt low) & (q1 lt high)) | ((q0 gt half) ne q0_of[state]) | ((q1 gt half) ne q1_of[state])
    echo "phases: counter state wrong in cycle $&k"
    let errors = errors + 1
  end
  if ((c1 gt low) & (c1 lt high)) | ((c0 gt low) & (c0 lt high)) | ((c1 gt half) ne cph1_of[state]) | ((c0 gt half) ne cph0_of[state])
    echo "phases: CPH wrong in cycle $&k"
    let errors = errors + 1
  end
  let k = k + 1
end

* EXL and windows, from the P2 rise of cycle k to the P1 fall of cycle k+1
* That stretch has the state of cycle k+1. In cycle 1 it starts just after
* the reset is released. The new window may take 3 ns to open, and EXL moves
* on the late P2 edge, so it is judged from 8 ns after the P2 rise.
let k = 1
while k le 12
  let k_next = k + 1
  let state = (k - 1) % 4
  let from = (k eq 1) ? release + 5e-9 : p2_rise[k]
  let open = from + 3e-9
  let to = p1_fall[k_next]
  let i = -1
  foreach name exl w0 w1 w2 w3 w0_n w1_n w2_n w3_n
    let vmin = unset
    let vmax = unset
    let vmax_open = unset
    meas tran vmin min v($name) from=$&open to=$&to > /dev/null
    meas tran vmax max v($name) from=$&from to=$&to > /dev/null
    meas tran vmax_open max v($name) from=$&open to=$&to > /dev/null
    if (vmin eq unset) | (vmax eq unset) | (vmax_open eq unset)
      let broken = broken + 1
    end
    let own = ((i ge 0) & (i le 3) & (i eq state)) | ((i ge 4) & ((i - 4) eq state))
    let want = q0_of[state]
    if (i ge 0) & (i le 3)
      let want = own
    end
    if i ge 4
      let want = 1 - own
    end
    if i lt 0
      let late = open + 5e-9
      meas tran vmax_open max v($name) from=$&late to=$&to > /dev/null
      meas tran vmin min v($name) from=$&late to=$&to > /dev/null
    end
    let vmax = (own | (i lt 0)) ? vmax_open : vmax
    let checks = checks + 1
    if (want eq 1) & (vmin lt high)
      echo "phases: $name low in cycle $&k"
      let errors = errors + 1
    end
    if (want eq 0) & (vmax gt low)
      echo "phases: $name high in cycle $&k"
      let errors = errors + 1
    end
    let i = i + 1
  end
  let k = k + 1
end

* never two windows at once
let window_sum = v(w0) + v(w1) + v(w2) + v(w3)
let window_n_sum = v(w0_n) + v(w1_n) + v(w2_n) + v(w3_n)
let from = release + 5e-9
let vmax = unset
let vmin = unset
meas tran vmax max window_sum from=$&from to=5.3e-6 > /dev/null
meas tran vmin min window_n_sum from=$&from to=5.3e-6 > /dev/null
if (vmax eq unset) | (vmin eq unset)
  let broken = broken + 1
end
let checks = checks + 1
if (vmax gt 3*half) | (vmin lt 5*half)
  echo "phases: two windows open at once"
  let errors = errors + 1
end

* sampling pairs, cycles 2 to 12
* SA and SB follow P1 and the parity of this cycle, DA and DB follow P2 and
* the parity of the next, and each is low in the other phase. Each is its phase
* passed through a switch, so it moves with the phase at both of its edges. DAD
* and DBD are the late copies, judged from 10 ns after the P2 rise, and they fall
* with P2.
let k = 2
while k le 12
  let k_next = k + 1
  let state = (k - 2) % 4
  let state_next = (k - 1) % 4
  let parity = parity_of[state]
  let parity_next = parity_of[state_next]
  let i = 0
  foreach name sa sb da db sa_n sb_n dad_n dbd_n
    let in_p1 = (i % 4) lt 2
    let on_from = in_p1 ? p1_rise[k] + 3e-9 : p2_rise[k] + 3e-9
    let on_from = (i ge 6) ? p2_rise[k] + 10e-9 : on_from
    let on_to = in_p1 ? p1_fall[k] : p2_fall[k_next]
    let early = (i lt 4) | (i eq 6) | (i eq 7)
    let on_to = early ? on_to - 2e-9 : on_to
    let off_from = in_p1 ? p1_fall[k] + 3e-9 : p2_fall[k_next] + 3e-9
    let off_to = in_p1 ? p1_rise[k_next] : p2_rise[k_next]
    let off_to = early ? off_to - 2e-9 : off_to
    let p = in_p1 ? parity : parity_next
    let want = ((i % 2) eq 0) ? p : 1 - p
    let want = (i ge 4) ? 1 - want : want
    let idle = (i ge 4) ? 1 : 0
    let vmin = unset
    let vmax = unset
    let idle_min = unset
    let idle_max = unset
    meas tran vmin min v($name) from=$&on_from to=$&on_to > /dev/null
    meas tran vmax max v($name) from=$&on_from to=$&on_to > /dev/null
    meas tran idle_min min v($name) from=$&off_from to=$&off_to > /dev/null
    meas tran idle_max max v($name) from=$&off_from to=$&off_to > /dev/null
    if (vmin eq unset) | (vmax eq unset) | (idle_min eq unset) | (idle_max eq unset)
      let broken = broken + 1
    end
    let checks = checks + 1
    if ((want eq 1) & (vmin lt high)) | ((want eq 0) & (vmax gt low)) | ((idle eq 1) & (idle_min lt high)) | ((idle eq 0) & (idle_max gt low))
      echo "phases: $name wrong in cycle $&k"
      let errors = errors + 1
    end
    let i = i + 1
  end
  let k = k + 1
end

* decisions, BS and plates, cycles 2 to 12
* The comparator is idle in reset, which ends in cycle 1, so BS and the plates
* are judged from cycle 3, on the decision of cycle 2.
* DEC of cycle k holds from 50 ns into its P1 up to the next P1 rise. BS shows
* the decision of cycle k-1 from 8 ns after the P1 rise until 1 ns before the
* next, since it moves on the late P1 edge. The plates move only on the late
* edges and settle within 40 ns of each P1 or P2 rise, and they must not have
* moved 1 ns after the next phase has risen.
let k = 2
while k le 12
  let k_next = k + 1
  let k_prev = k - 1
  let want = positive[k]
  let from = p1_rise[k] + 50e-9
  let to = p1_rise[k_next]
  let vmin = unset
  let vmax = unset
  meas tran vmin min v(dec) from=$&from to=$&to > /dev/null
  meas tran vmax max v(dec) from=$&from to=$&to > /dev/null
  if (vmin eq unset) | (vmax eq unset)
    let broken = broken + 1
  end
  let checks = checks + 1
  if ((want eq 1) & (vmin lt high)) | ((want eq 0) & (vmax gt low))
    echo "phases: DEC wrong in cycle $&k"
    let errors = errors + 1
  end

  let held = positive[k_prev]
  if k ge 3
  let from = p1_rise[k] + 8e-9
  let to = p1_rise[k_next] - 1e-9
  let vmin = unset
  let vmax = unset
  meas tran vmin min v(bs) from=$&from to=$&to > /dev/null
  meas tran vmax max v(bs) from=$&from to=$&to > /dev/null
  if (vmin eq unset) | (vmax eq unset)
    let broken = broken + 1
  end
  let checks = checks + 1
  if ((held eq 1) & (vmin lt high)) | ((held eq 0) & (vmax gt low))
    echo "phases: BS wrong in cycle $&k"
    let errors = errors + 1
  end

  let i = 0
  foreach name d1p d2p d1n d2n d1p d2p d1n d2n
    let from = (i lt 4) ? p1_rise[k] + 40e-9 : p2_rise[k] + 40e-9
    let to = (i lt 4) ? p2_rise[k] + 1e-9 : p1_rise[k_next] + 1e-9
    let want = ((i % 4) lt 2) ? held : 1 - held
    let want = (i lt 4) ? want : 1 - want
    let vmin = unset
    let vmax = unset
    meas tran vmin min v($name) from=$&from to=$&to > /dev/null
    meas tran vmax max v($name) from=$&from to=$&to > /dev/null
    if (vmin eq unset) | (vmax eq unset)
      let broken = broken + 1
    end
    let checks = checks + 1
    if ((want eq 1) & (vmin lt plate_high)) | ((want eq 0) & (vmax gt plate_low))
      echo "phases: $name moves outside the 40 ns after a late phase edge in cycle $&k"
      let errors = errors + 1
    end
    let i = i + 1
  end
  end
  let k = k + 1
end

* excitation settling
* EXL rises on the late P2 edge of cycles 6 and 10 and falls on that of cycle 8. An
* edge starts when the pin leaves its old level by 1 mV, and ends at the last
* time it is more than 1 mV from the level it holds just before the next P1.
let exc_settle = 0
let load_settle = 0
let k = 6
while k le 10
  let k_next = k + 1
  let from = p1_fall[k] - 1e-9
  let to = p1_rise[k_next] - 1e-9
  let i = 0
  foreach name excp excn sen_p sen_n
    let before = unset
    let after = unset
    meas tran before find v($name) at=$&from > /dev/null
    meas tran after find v($name) at=$&to > /dev/null
    let up = (after gt before) ? 1 : 0
    let leave = (up eq 1) ? before + 1e-3 : before - 1e-3
    let edge = unset
    let last = unset
    if up eq 1
      meas tran edge when v($name)=$&leave rise=1 td=$&from > /dev/null
    else
      meas tran edge when v($name)=$&leave fall=1 td=$&from > /dev/null
    end
    let distance = abs(v($name) - after) * (time gt from) * (time lt to)
    meas tran last when distance=1e-3 cross=last > /dev/null
    if (before eq unset) | (after eq unset) | (edge eq unset) | (last eq unset)
      let broken = broken + 1
    end
    let settle = last - edge
    if i lt 2
      let exc_settle = (settle gt exc_settle) ? settle : exc_settle
    else
      let load_settle = (settle gt load_settle) ? settle : load_settle
    end
    let i = i + 1
  end
  let k = k + 2
end

* supply currents, cycles 3 to 11
let from = start + 3*period
let to = start + 11*period
let idd = unset
let iref = unset
meas tran idd avg i(vsup) from=$&from to=$&to > /dev/null
meas tran iref avg i(vref) from=$&from to=$&to > /dev/null
if (idd eq unset) | (iref eq unset)
  let broken = broken + 1
end

* ordering, cycles 2 to 12
* The sampling switch of res2 must be off before the window of res1 that holds Y1 opens at
* the end of P1. The DAC register's master must close before P1 rises and the comparator
* resolves, and it must open only after the slave has closed behind DRV. Each crossing is the
* first accepted point past the level, found without a measurement that could miss. A switch
* is taken as off with its gate 30 % of the supply from the rail that turns it off, about one
* threshold, and as on once the gate is 30 % away from that rail.
let off_level = 0.3*vecmax(v(vdd_src))
let on_level = 0.7*vecmax(v(vdd_src))
let order_errors = 0
let master_margin = 1
let sample_margin = 1
let k = 2
while k le 12
  let state = (k - 2) % 4
  let parity = parity_of[state]
  let t0 = p1_fall[k] - 3e-9
  let t1 = p1_fall[k] + 20e-9
  let window = (time gt t0) * (time lt t1)
  let t_switch = 0
  let t_open = 1
  let i = 0
  foreach name sa sb sa_n sb_n
    let active = ((i % 2) eq 0) ? parity : 1 - parity
    if active eq 1
      let past = (i lt 2) ? (v($name) lt off_level) : (v($name) gt on_level)
      let cand = past*window*time + (1 - past*window)
      let t_cross = vecmin(cand)
      let t_switch = (t_cross gt t_switch) ? t_cross : t_switch
    end
    let i = i + 1
  end
  let i = 0
  foreach name w0 w1 w2 w3 w0_n w1_n w2_n w3_n
    if (i % 4) eq state
      let past = (i lt 4) ? (v($name) lt on_level) : (v($name) gt off_level)
      let cand = past*window*time + (1 - past*window)
      let t_cross = vecmin(cand)
      let t_open = (t_cross lt t_open) ? t_cross : t_open
    end
    let i = i + 1
  end
  let checks = checks + 1
  if (t_switch ge t_open) | (t_open ge t1)
    echo "phases: a window opens before the sampling switch in cycle $&k"
    let order_errors = order_errors + 1
  end
  let margin = t_open - t_switch
  let sample_margin = (margin lt sample_margin) ? margin : sample_margin

  let t_clk = start + k*period
  let window = (time gt t_clk - 1e-9) * (time lt t_clk + 20e-9)
  let past = (v(mclk) lt off_level)*window
  let t_master = vecmin(past*time + (1 - past))
  let past = (v(p1) gt off_level)*window
  let t_p1 = vecmin(past*time + (1 - past))
  let checks = checks + 1
  if t_master ge t_p1
    echo "phases: the DAC master is open when P1 rises in cycle $&k"
    let order_errors = order_errors + 1
  end

  let window = (time gt p2_rise[k] - 1e-9) * (time lt p2_rise[k] + 30e-9)
  let past = (v(drv) lt off_level)*window
  let t_a = vecmin(past*time + (1 - past))
  let past = (v(drv_n) gt on_level)*window
  let t_b = vecmin(past*time + (1 - past))
  let t_slave = (t_a gt t_b) ? t_a : t_b
  let past = (v(mclk) gt off_level)*window
  let t_a = vecmin(past*time + (1 - past))
  let past = (v(mclk_n) lt on_level)*window
  let t_b = vecmin(past*time + (1 - past))
  let t_master = (t_a lt t_b) ? t_a : t_b
  let checks = checks + 1
  if (t_slave ge t_master) | (t_master ge 1)
    echo "phases: the DAC master opens before its slave closes in cycle $&k"
    let order_errors = order_errors + 1
  end
  let margin = t_master - t_slave
  let master_margin = (margin lt master_margin) ? margin : master_margin
  let k = k + 1
end
let errors = errors + order_errors

* lead of each summing-side switch over the plates it holds, cycles 3 to 12
* A switch has closed when its gate crosses mid-rail, and a plate moves when it leaves its
* level by 10 mV: the DAC plates after P2 rises (decision level) and after P2_N rises
* (reset level, only when the decision repeats), the excitation after the new window
* rises (every other cycle), and the short of res2's sampled pair after DA or DB rises.
let lead_dac = 1
let lead_reset = 1
let lead_exc = 1
let lead_short = 1
let k = 3
while k le 12
  let k_next = k + 1
  let state_next = (k - 1) % 4
  let parity_next = parity_of[state_next]
  let t_p2n = unset
  let t_w = unset
  let t_d = unset
  let t_dd = unset
  let from = p2_fall[k_next] - 5e-9
  meas tran t_p2n when v(p2_n)=$&half rise=1 td=$&from > /dev/null
  let from = p1_fall[k] - 1e-9
  let i = 0
  foreach name w0 w1 w2 w3
    if i eq state_next
      meas tran t_w when v($name)=$&half rise=1 td=$&from > /dev/null
    end
    let i = i + 1
  end
  if parity_next eq 1
    meas tran t_d when v(da)=$&half rise=1 td=$&from > /dev/null
    meas tran t_dd when v(dad)=$&half rise=1 td=$&from > /dev/null
  else
    meas tran t_d when v(db)=$&half rise=1 td=$&from > /dev/null
    meas tran t_dd when v(dbd)=$&half rise=1 td=$&from > /dev/null
  end
  if (t_p2n eq unset) | (t_w eq unset) | (t_d eq unset) | (t_dd eq unset)
    let broken = broken + 1
  end
  let lead = t_dd - t_d
  let lead_short = (lead lt lead_short) ? lead : lead_short

  let i = 0
  foreach name d1p d1n d2p d2n d1p d1n d2p d2n excp excn
    let t_close = (i lt 4) ? p2_rise[k] : t_p2n
    let t_close = (i ge 8) ? t_w : t_close
    let t_ref = t_close - 0.5e-9
    let reference = unset
    meas tran reference find v($name) at=$&t_ref > /dev/null
    if reference eq unset
      let broken = broken + 1
    end
    let window = (time gt t_ref) * (time lt t_close + 60e-9)
    let moved = (abs(v($name) - reference) gt 0.01)*window
    let t_move = vecmin(moved*time + (1 - moved))
    let lead = t_move - t_close
    if (t_move lt 1) & (i lt 4)
      let lead_dac = (lead lt lead_dac) ? lead : lead_dac
    end
    if (t_move lt 1) & (i ge 4) & (i lt 8)
      let lead_reset = (lead lt lead_reset) ? lead : lead_reset
    end
    if (t_move lt 1) & (i ge 8)
      let lead_exc = (lead lt lead_exc) ? lead : lead_exc
    end
    let i = i + 1
  end
  let k = k + 1
end
let lead = lead_dac
let lead = (lead_reset lt lead) ? lead_reset : lead
let lead = (lead_exc lt lead) ? lead_exc : lead
let lead = (lead_short lt lead) ? lead_short : lead

* figures
if finished eq 0
  echo "Error: phases: the transient stopped at $&t_end s"
  let errors = errors + 1
end
if broken gt 0
  echo "Error: phases: $&broken measurements failed"
  let errors = errors + broken
end
let p1_ns = p1_width*1e9
let p2_ns = p2_width*1e9
let gap_ns = gap*1e9
let gap_max_ns = gap_max*1e9
let exc_settle_ns = exc_settle*1e9
let exc_load_settle_ns = load_settle*1e9
let idd_ua = -idd*1e6
let iref_ua = -iref*1e6
let sample_margin_ns = sample_margin*1e9
let master_margin_ns = master_margin*1e9
let lead_dac_ns = lead_dac*1e9
let lead_reset_ns = lead_reset*1e9
let lead_exc_ns = lead_exc*1e9
let lead_short_ns = lead_short*1e9
let lead_ns = lead*1e9
print p1_ns p2_ns gap_ns gap_max_ns exc_settle_ns exc_load_settle_ns idd_ua iref_ua
print sample_margin_ns master_margin_ns lead_dac_ns lead_reset_ns lead_exc_ns lead_short_ns lead_ns order_errors checks errors
.endc
.end
