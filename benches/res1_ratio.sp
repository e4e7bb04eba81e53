res1_ratio: DAC1 against each storage capacitor of res1, both sides and both pairs
.include spice/res1.sp

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* virtual grounds, held at VSS level as the OTA holds them
Vsump sump 0 0
Vsumn sumn 0 0

* charge meters, 1 V per pC, integrated by the simulator
Fchgp 0 chgp Vsump 1
Cchgp chgp 0 1p
Rchgp chgp 0 1e12
Fchgn 0 chgn Vsumn 1
Cchgn chgn 0 1p
Rchgn chgn 0 1e12

* outputs around VCM through 10 Ohm: 0.2 V steps on pair 1 at 500 ns and on pair 2 at 2000 ns
* The output-side switches are slowest at the slow corner, so every step gets 500 ns to settle, and each
* pair is switched on and off only while the outputs sit at VCM, where its plates were left.
Voutp outp_s 0 PWL(0 {vcm} 500n {vcm} 501n {vcm+0.2} 1000n {vcm+0.2} 1001n {vcm} 2000n {vcm} 2001n {vcm+0.2})
Routp outp_s outp 10
Voutn outn_s 0 PWL(0 {vcm} 500n {vcm} 501n {vcm-0.2} 1000n {vcm-0.2} 1001n {vcm} 2000n {vcm} 2001n {vcm-0.2})
Routn outn_s outn 10

* DAC1 drive plates, one VREF step at 3000 ns
Vd1p d1p_s 0 PWL(0 0 3000n 0 3001n {vref})
Rd1p d1p_s d1p 10
Vd1n d1n_s 0 PWL(0 {vref} 3000n {vref} 3001n 0)
Rd1n d1n_s d1n 10

* windows: both pairs on until 200 ns, then pair 1 alone to 1500 ns and pair 2 alone from 1600 to 2500 ns
Vw0 w0 0 PWL(0 {vdd} 1500n {vdd} 1501n 0)
Vw0n w0_n 0 PWL(0 0 1500n 0 1501n {vdd})
Vw1 w1 0 PWL(0 {vdd} 200n {vdd} 201n 0 1600n 0 1601n {vdd} 2500n {vdd} 2501n 0)
Vw1n w1_n 0 PWL(0 0 200n 0 201n {vdd} 1600n {vdd} 1601n 0 2500n 0 2501n {vdd})
Vw2 w2 0 0
Vw2n w2_n 0 {vdd}
Vw3 w3 0 0
Vw3n w3_n 0 {vdd}

* DAC plates on the summing nodes except from 201 to 2600 ns
Vp2 p2 0 PWL(0 {vdd} 200n {vdd} 201n 0 2600n 0 2601n {vdd})
Vp2n p2_n 0 PWL(0 0 200n 0 201n {vdd} 2600n {vdd} 2601n 0)
Vrst rst 0 0
Vrstn rst_n 0 {vdd}

Xres1 sump sumn outp outn d1p d1n p2 p2_n w0 w0_n w1 w1_n w2 w2_n w3 w3_n rst rst_n vcm vdd vss res1

.control
option noinit
save chgp chgn d1p_s
tran 2n 3500n

* Charge over each step, from 4 ns before it to 496 ns after, less the leakage of the 100 ns before it.
* The meters are read from a uniform 2 ns grid, because meas results came out in steps of 0.01 once the
* leakage at fast and 85 C had taken the meters near 1500.
linearize chgp chgn d1p_s
let vreflevel = d1p_s[length(d1p_s) - 1]
let grid = 2n
let charge = vector(6)
let start = vector(3)
let start[0] = 500n
let start[1] = 2000n
let start[2] = 3000n
let k = 0
while k lt 3
  let a0 = floor((start[k] - 104n) / grid + 0.5)
  let a = floor((start[k] - 4n) / grid + 0.5)
  let b = floor((start[k] + 496n) / grid + 0.5)
  let charge[2 * k] = chgp[b] - chgp[a] - (chgp[a] - chgp[a0]) * 5
  let charge[2 * k + 1] = chgn[b] - chgn[a] - (chgn[a] - chgn[a0]) * 5
  let k = k + 1
end

* capacitances in fF from the 0.2 V output steps and the VREF plate step
let c_pair1_p_ff = 1000 * abs(charge[0]) / 0.2
let c_pair1_n_ff = 1000 * abs(charge[1]) / 0.2
let c_pair2_p_ff = 1000 * abs(charge[2]) / 0.2
let c_pair2_n_ff = 1000 * abs(charge[3]) / 0.2
let c_dac_p_ff = 1000 * abs(charge[4]) / vreflevel
let c_dac_n_ff = 1000 * abs(charge[5]) / vreflevel

* the four copies of the coefficient
let r1p = c_dac_p_ff / c_pair1_p_ff
let r1n = c_dac_n_ff / c_pair1_n_ff
let r2p = c_dac_p_ff / c_pair2_p_ff
let r2n = c_dac_n_ff / c_pair2_n_ff
let rmean = (r1p + r1n + r2p + r2n) / 4
let rmax = r1p
let rmin = r1p
foreach name r1n r2p r2n
  if $name gt rmax
    let rmax = $name
  end
  if $name lt rmin
    let rmin = $name
  end
end
let ratio_spread_pct = 100 * (rmax - rmin) / rmean
let ratio_mean = rmean

echo "c_pair1_p_ff = $&c_pair1_p_ff"
echo "c_pair1_n_ff = $&c_pair1_n_ff"
echo "c_pair2_p_ff = $&c_pair2_p_ff"
echo "c_pair2_n_ff = $&c_pair2_n_ff"
echo "c_dac_p_ff = $&c_dac_p_ff"
echo "c_dac_n_ff = $&c_dac_n_ff"
echo "ratio_mean = $&ratio_mean"
echo "ratio_spread_pct = $&ratio_spread_pct"
.endc

.end
