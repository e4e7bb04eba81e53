ota: the loops that both OTAs close in the macro, open-loop gain, noise and the terms of the noise estimate
.include spice/ota.sp
.include spice/bias.sp
.include spice/res1.sp
.include spice/res2.sp
.include spice/trim.sp
.include spice/exc.sp
.include spice/dac.sp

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

* OTA alone, differential loop broken at its gates for the open-loop gain and the noise
lbp sump gp 1G
lbn sumn gn 1G
cbp gpi injp 1
vigp gpi gp 0
cbn gn injn 1
vin vin 0 dc 0 ac 1
ep injp 0 vin 0 0.5
en injn 0 vin 0 -0.5

* macro loops: res1 around OTA1 and res2 around OTA2, as the top level wires them
* The blocks that act in a cycle (clkgen, comp) are left out and their nets held at the levels of
* the phase in question. The P2 state comes first, with W0, DA and MCLK high. The P1 state keeps W0
* and samples y1 on SA. The trim code is zero, the decision is held low and x = 0.
vrefs vrefs 0 dc {vref} pwl(0 0 1u {vref})
rref vrefs vref 10
cref vref 0 100p

vlp1 lp1 0 dc 0
vlp1n lp1n 0 dc {vdd}
vlp2 lp2 0 dc {vdd}
vlp2n lp2n 0 dc 0
vlsa lsa 0 dc 0
vlsan lsan 0 dc {vdd}
vlda lda 0 dc {vdd}
vldad ldad 0 dc {vdd}
vldadn ldadn 0 dc 0
vlmclk lmclk 0 dc {vdd}
vlmclkn lmclkn 0 dc 0
vldrv ldrv 0 dc 0
vldrvn ldrvn 0 dc {vdd}

* sensor bridge at balance
rep1 excp ep 2k
rep2 excn en 2k
rep3 sp1 bp 2k
rep4 sn1 bn 2k
cep ep 0 0.3p
cen en 0 0.3p
cep1 bp 0 0.3p
cen1 bn 0 0.3p
cb1 ep bp 500f
cb2 ep bn 500f
cb3 en bp 500f
cb4 en bn 500f

xmbias mib1 mib2 vdd 0 bias
xexc 0 vdd excp excn vdd 0 vref exc
xtrim 0 0 0 0 0 0 0 0 sp1 sn1 vdd 0 vref trim
xres1 sp1 sn1 y1p y1n d1p d1n lp2 lp2n vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vcm vdd 0 res1
xota1 gp1 gn1 y1p y1n vcm lp1 lp1n lp2 lp2n mib1 vdd 0 ota
xres2 y1p y1n sp2 sn2 y2p y2n d2p d2n lp2 lp2n lsa lsan 0 vdd lda 0 ldad ldadn 0 vdd
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vcm vdd 0 res2
xota2 gp2 gn2 y2p y2n vcm lp1 lp1n lp2 lp2n mib2 vdd 0 ota
xdac 0 lmclk lmclkn ldrv ldrvn d1p d1n d2p d2n bs vdd 0 vref dac
cbs bs 0 50f

* top-level wire loads, as the macro estimates them
xw1 sp1 0 cparasitic c=60f
xw2 sn1 0 cparasitic c=60f
xw3 sp2 0 cparasitic c=20f
xw4 sn2 0 cparasitic c=20f
xw5 y1p 0 cparasitic c=40f
xw6 y1n 0 cparasitic c=40f
xw7 y2p 0 cparasitic c=30f
xw8 y2n 0 cparasitic c=30f
xw9 d1p 0 cparasitic c=30f
xw10 d1n 0 cparasitic c=30f
xw11 d2p 0 cparasitic c=30f
xw12 d2n 0 cparasitic c=30f
xw13 excp 0 cparasitic c=50f
xw14 excn 0 cparasitic c=50f

* summing nodes held near VSS through 10 MOhm, as for the OTA alone
rs1p sp1 0 10Meg
rs1n sn1 0 10Meg
rs2p sp2 0 10Meg
rs2n sn2 0 10Meg

* double injection at each OTA's gates (voltage, then current), which keeps the gate capacitance
* on the summing node
evp1 xp1 sp1 vv1 0 0.5
evn1 xn1 sn1 vv1 0 -0.5
vmp1 xp1 gp1 0
vmn1 xn1 gn1 0
gip1 0 xp1 vi1 0 0.5
gin1 0 xn1 vi1 0 -0.5
evp2 xp2 sp2 vv2 0 0.5
evn2 xn2 sn2 vv2 0 -0.5
vmp2 xp2 gp2 0
vmn2 xn2 gn2 0
gip2 0 xp2 vi2 0 0.5
gin2 0 xn2 vi2 0 -0.5
vv1 vv1 0 dc 0 ac 0
vi1 vi1 0 dc 0 ac 0
vv2 vv2 0 dc 0 ac 0
vi2 vi2 0 dc 0 ac 0

* the dac's slave latch holds its state in the P2 state, so its level is given to the operating point
.nodeset v(xdac.s)=0 v(xdac.m)={vdd}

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
.csparam vdd_v={vdd}

* CMFB hold for the small-signal runs
* The switched-capacitor CMFB has no DC path, so a transient from power-up finds its control level
* and this source holds CMC there for .op, .ac and .noise. The 1e15 Ohm keeps it out of the transient.
rhold xdut.cmc hold 1e15
vhold hold 0 dc 0

* The OTAs of the macro loops sit in other DC surroundings, so servos move their CMC from that level
* until their output common mode is the settled one. The 1 GH keeps the servos out of the loops.
vocm ocm_target 0 dc {vcm}
bsv1 sv1 0 v = v(hold) + (v(y1p)+v(y1n))/2 - v(ocm_target)
bsv2 sv2 0 v = v(hold) + (v(y2p)+v(y2n))/2 - v(ocm_target)
lsv1 sv1 hl1 1G
lsv2 sv2 hl2 1G
rhold1 hl1 xota1.cmc 1e15
rhold2 hl2 xota2.cmc 1e15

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

* open-loop gain at 10 Hz and loaded GBW of the OTA alone
ac dec 40 10 1G
let a = (v(outp)-v(outn))/(v(gp)-v(gn))
let adb = db(a)
meas ac dc_gain_db find adb at=10
meas ac gbw when adb=0 fall=1
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"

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
set white = $&white_nv

* macro loops in both phase states, each OTA's CMC held at the level found above
* T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection at the same point.
alter rhold1 = 1
alter rhold2 = 1
alter vocm dc = $ocm_settled
set pm_worst = 180
set fc_first = 0
foreach state 2 1
  if $state eq 1
    alter vlp1 dc = $&vdd_v
    alter vlp1n dc = 0
    alter vlp2 dc = 0
    alter vlp2n dc = $&vdd_v
    alter vlsa dc = $&vdd_v
    alter vlsan dc = 0
    alter vlda dc = 0
    alter vldad dc = 0
    alter vldadn dc = $&vdd_v
    alter vlmclk dc = 0
    alter vlmclkn dc = $&vdd_v
    alter vldrv dc = $&vdd_v
    alter vldrvn dc = 0
  end
  op
  let ocm_loop = max(abs((v(y1p)+v(y1n))/2 - $ocm_settled), abs((v(y2p)+v(y2n))/2 - $ocm_settled))
  if ocm_loop gt 0.005
    echo "ERROR: an OTA of the macro loops sits $&ocm_loop V off the settled common mode in P$state"
    quit
  end
  foreach loop 1 2
    alter vv$loop ac = 1
    ac dec 40 100k 1G
    let tv = -(v(sp$loop)-v(sn$loop))/(v(xp$loop)-v(xn$loop))
    set vplot = $curplot
    alter vv$loop ac = 0
    alter vi$loop ac = 1
    ac dec 40 100k 1G
    alter vi$loop ac = 0
    let ix = i(vmp$loop) - i(vmn$loop)
    let ti = (1 - ix)/ix
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fc when tdb=0 fall=1
    meas ac ph_c find tph when tdb=0 fall=1
    let fc_mhz = fc/1e6
    let pm = 180 + ph_c
    echo "pm{$loop}_p{$state}_deg = $&pm"
    echo "fc{$loop}_p{$state}_mhz = $&fc_mhz"
    if pm lt $pm_worst
      set pm_worst = $&pm
    end
    if $loop eq 1
      if fc_mhz gt $fc_first
        set fc_first = $&fc_mhz
      end
    end
  end
end

* worst margin of the four loops, and the first resonator's higher crossover, which is also the
* noise bandwidth of the OTA term
echo "pm_deg = $pm_worst"
echo "fc_mhz = $fc_first"

* terms of the noise estimate, read by benches/noise_est.tcl
echo "temp_c $temp" > noise.par
echo "vref $&vref_v" >> noise.par
echo "white_nv $white" >> noise.par
echo "fc_mhz $fc_first" >> noise.par
echo "cswitch_pf $cswitch" >> noise.par
echo "cs_pf $cs" >> noise.par
echo "cf_pf $cf" >> noise.par
echo "cl_pf $cload" >> noise.par
.endc
.end
