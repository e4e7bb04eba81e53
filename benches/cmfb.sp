cmfb: output common mode 16 cycles after a 100 mV common-mode kick, in the resonator load
.include spice/ota.sp
.include spice/bias.sp

* supply ramps up over 1 us, references from the bench
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 1
vcms vcms 0 {vcm}
rcm vcms vcm 10
ccm vcm 0 100p

* phases, non-overlapping by 3 ns, through 50 Ohm
vp1 p1s 0 pulse(0 {vdd} 3n 1n 1n 190.3125n 390.625n)
vp1n p1ns 0 pulse({vdd} 0 3n 1n 1n 190.3125n 390.625n)
vp2 p2s 0 pulse(0 {vdd} 198.3125n 1n 1n 190.3125n 390.625n)
vp2n p2ns 0 pulse({vdd} 0 198.3125n 1n 1n 190.3125n 390.625n)
rp1 p1s p1 50
rp1n p1ns p1n 50
rp2 p2s p2 50
rp2n p2ns p2n 50

* summing-node reset for the first 8 cycles, as the resonator's RST does
vrst rsts 0 pwl(0 {vdd} 3.125u {vdd} 3.126u 0)
rrst rsts rst 50
xrsp sump rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrsn sumn rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

xbias ib1 ib2 vdd 0 bias
xdut sump sumn outp outn vcm p1 p1n p2 p2n ib1 vdd 0 ota
xload ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* resonator load: 7 pF storage, 3 pF summing node, 3 pF next stage
xcfp outp sump cap_cmim w=68.3u l=68.3u
xcfn outn sumn cap_cmim w=68.3u l=68.3u
csp sump 0 3p
csn sumn 0 3p
clp outp 0 3p
cln outn 0 3p

* kick: a 1 V step through 0.64 pF onto each output moves the common mode by about 100 mV
* It starts 100 ns into P1 of cycle 40 and is read at the same point of cycle 56.
vkick kick 0 pwl(0 0 15.728125u 0 15.729125u 1)
ckp kick outp 0.64p
ckn kick outn 0.64p

.control
tran 5n 22.5u uic
let ocm = (v(outp)+v(outn))/2 - v(vcm)
meas tran before find ocm at=15.7271u
meas tran kick_peak max ocm from=15.728u to=15.9u
meas tran after find ocm at=21.978125u
let kick_mv = kick_peak*1000
let before_mv = before*1000
let cm_error_pct = abs(after)/0.1*100
echo "kick_mv = $&kick_mv"
echo "before_mv = $&before_mv"
echo "cm_error_pct = $&cm_error_pct"
.endc
.end
