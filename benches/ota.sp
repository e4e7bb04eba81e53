ota: loop gain, open-loop gain, noise and the terms of the noise estimate in the resonator load, fed by the real bias
.include spice/ota.sp
.include spice/bias.sp

* supply ramps up over 1 us, references from the bench
vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vsup vdd 1
* idd_ua is the OTA's own supply current, without the 10 uA it takes from the bias
vidd vdd vdd_ota 0
vcms vcms 0 {vcm}
rcm vcms vcm 10
ccm vcm 0 100p

* phases, non-overlapping by 3 ns, through 50 Ohm
* The dc values hold P2 active for .op, .ac and .noise, while the transient starts from the pulse values.
vp1 p1s 0 dc 0 pulse(0 {vdd} 3n 1n 1n 190.3125n 390.625n)
vp1n p1ns 0 dc {vdd} pulse({vdd} 0 3n 1n 1n 190.3125n 390.625n)
vp2 p2s 0 dc {vdd} pulse(0 {vdd} 198.3125n 1n 1n 190.3125n 390.625n)
vp2n p2ns 0 dc 0 pulse({vdd} 0 198.3125n 1n 1n 190.3125n 390.625n)
rp1 p1s p1 50
rp1n p1ns p1n 50
rp2 p2s p2 50
rp2n p2ns p2n 50

xbias ib1 ib2 vdd 0 bias
xdut gp gn outp outn vcm p1 p1n p2 p2n ib1 vdd_ota 0 ota
* second output loaded like the OTA's IREF diode
xload ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* resonator load: 7 pF storage, 3 pF summing node, 3 pF next stage
xcfp outp sump cap_cmim w=68.3u l=68.3u
xcfn outn sumn cap_cmim w=68.3u l=68.3u
csp sump 0 3p
csn sumn 0 3p
clp outp 0 3p
cln outn 0 3p
* summing nodes at VSS, as the resonator's reset leaves them
* Through 1 GOhm the input gate leakage lifted them by 0.23 V at fast, which gave the inputs headroom
* they do not have in the resonator and hid a gain loss. 10 MOhm holds them within a few mV.
rsp sump 0 10Meg
rsn sumn 0 10Meg

* differential loop broken at the OTA gates: DC through L, AC injected through C
* The summing nodes miss the 0.23 pF input gate capacitance in the loop gain, about 2 % of their load.
lbp sump gp 1G
lbn sumn gn 1G
cbp gpi injp 1
vigp gpi gp 0
cbn gn injn 1
vin vin 0 dc 0 ac 1
ep injp 0 vin 0 0.5
en injn 0 vin 0 -0.5

* kit capacitors on their own, for their values at this corner
* Same sizes as the storage capacitor (res1), the sampling capacitor (res2), the CMFB sense capacitor
* and one compensation capacitor (ota), one DAC unit (res1) and one trim unit (trim). They must follow
* those blocks, because the noise estimate takes its capacitors from here.
vqf qf 0 pwl(0 0 5n 0 6n 1)
xqf qf 0 cap_cmim w=68.3u l=68.3u
vqs qs 0 pwl(0 0 5n 0 6n 1)
xqs qs 0 cap_cmim w=34.1u l=34.1u
vqe qe 0 pwl(0 0 5n 0 6n 1)
xqe qe 0 cap_cmim w=25.5u l=25.5u
vqc qc 0 pwl(0 0 5n 0 6n 1)
xqc qc 0 cap_cmim w=36u l=36u
vqd qd 0 pwl(0 0 5n 0 6n 1)
xqd qd 0 cap_cmim w=12.85u l=12.85u
vqu qu 0 pwl(0 0 5n 0 6n 1)
xqu qu 0 cap_cmim w=1.95u l=1.95u

* temperature of the run, for the noise estimate
btemp tempc 0 v=temper

.csparam vref_v={vref}

* CMFB hold for the small-signal runs
* The switched-capacitor CMFB has no DC path, so a transient from power-up finds its control level
* and this source holds CMC there for .op, .ac and .noise. The 1e15 Ohm keeps it out of the transient.
rhold xdut.cmc hold 1e15
vhold hold 0 dc 0

.control
* power up and settle the CMFB, 48 clock cycles
tran 5n 18.75u uic
let ocm = (v(outp)+v(outn))/2
meas tran cmc find v(xdut.cmc) at=18.7375u
meas tran ocm_tran find ocm at=18.7375u
meas tran idd_avg avg i(vidd) from=18.359375u to=18.75u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"

* kit capacitor values in pF
meas tran qf_pc integ i(vqf) from=0 to=100n
meas tran qs_pc integ i(vqs) from=0 to=100n
meas tran qe_pc integ i(vqe) from=0 to=100n
meas tran qc_pc integ i(vqc) from=0 to=100n
meas tran qd_pc integ i(vqd) from=0 to=100n
meas tran qu_pc integ i(vqu) from=0 to=100n
let cf_pf = -qf_pc*1e12
let csample_pf = -qs_pc*1e12
let csense_pf = -qe_pc*1e12
let ccomp_pf = -qc_pc*1e12
let cdac_pf = -qd_pc*1e12
let cunit_pf = -qu_pc*1e12

* Switched into each summing node: bridge 2 x 500 fF and electrode 0.3 pF (ideal, as in the modulator
* bench), two DAC units and 63 trim units.
* Output load per side when a storage pair is released at the end of P1: res2's sampling capacitor,
* the CMFB sense capacitor, both compensation capacitors (each counts twice a side, because they sit
* between the outputs), the estimated 350 fF bottom plate of the storage pair and 40 fF of wire. The
* CMFB switched capacitors are on their refresh side during P1.
let cswitch_pf = 1.0 + 0.3 + 2*cdac_pf + 63*cunit_pf
let cload_pf = csample_pf + csense_pf + 4*ccomp_pf + 0.35 + 0.04
set cswitch = $&cswitch_pf
set cload = $&cload_pf
set cf = $&cf_pf
set cmc_hold = $&cmc
set ocm_settled = $&ocm_tran

* small-signal runs with P2 active and CMC held
* The output common mode moves by volts per mV of CMC, so the held level is trimmed by a short
* sweep to the one that gives the settled output common mode of the transient.
alter rhold = 1
let hold_lo = $cmc_hold - 0.005
let hold_hi = $cmc_hold + 0.005
dc vhold $&hold_lo $&hold_hi 0.00001
let ocm_dc = (v(outp)+v(outn))/2
meas dc hold_v find v(hold) when ocm_dc=$ocm_settled
alter vhold dc = $&hold_v
op
let ocm_op = (v(outp)+v(outn))/2
let temp_c = v(tempc)
set temp = $&temp_c
let ocm_shift = abs(ocm_op - $ocm_settled)
echo "ocm_op_v = $&ocm_op"
if ocm_shift gt 0.005
  echo "ERROR: output common mode moved by $&ocm_shift V when CMC was held"
  quit
end

* open-loop gain at 10 Hz, loop gain and phase margin at the crossover
ac dec 40 10 1G
let a = (v(outp)-v(outn))/(v(gp)-v(gn))
let adb = db(a)
let t = -(v(sump)-v(sumn))/(v(gp)-v(gn))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dc_gain_db find adb at=10
meas ac gbw when adb=0 fall=1
meas ac fc when tdb=0 fall=1
meas ac ph_c find tph when tdb=0 fall=1
let gbw_mhz = gbw/1e6
let fc_mhz = fc/1e6
let pm_deg = 180 + ph_c
echo "gbw_mhz = $&gbw_mhz"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"

* input capacitance of one side at the carrier
let yin = i(vigp)/v(gp)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_f find cin at=640e3
let cin_ff = cin_f*1e15
echo "cin_ff = $&cin_ff"

* summing-node capacitance per side: the switched part, the OTA gate and 60 fF of wire
let cs_pf = $cswitch + cin_ff*1e-3 + 0.06
echo "cs_pf = $&cs_pf"
let cl_pf = $cload
echo "cl_pf = $&cl_pf"
set cs = $&cs_pf
set fcm = $&fc_mhz

* input-referred differential noise at the carrier (estimate from .noise)
noise v(outp,outn) vin lin 3 639k 641k
setplot noise1
let vn = inoise_spectrum[1]*1e9
echo "noise_nv = $&vn"

* white noise at 10 MHz, within 2 % of the flat minimum near 25 MHz. The rest of the flicker
* noise makes it slightly high.
noise v(outp,outn) vin lin 3 9.99e6 10.01e6
setplot noise3
let white_nv = inoise_spectrum[1]*1e9
echo "white_nv = $&white_nv"

* terms of the noise estimate, read by benches/noise_est.tcl
echo "temp_c $temp" > noise.par
echo "vref $&vref_v" >> noise.par
echo "white_nv $&white_nv" >> noise.par
echo "fc_mhz $fcm" >> noise.par
echo "cswitch_pf $cswitch" >> noise.par
echo "cs_pf $cs" >> noise.par
echo "cf_pf $cf" >> noise.par
echo "cl_pf $cload" >> noise.par
.endc
.end
