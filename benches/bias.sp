bias: start-up from all nodes at zero during a 10 us supply ramp
.include spice/bias.sp

vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsup vdd 1

xdut ib1 ib2 vdd 0 bias

* each output feeds a copy of the OTA's IREF diode
vmeas ib1 n1 0
xd1 n1 n1 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xd2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

.control
* conducting state at the full supply
op
let iref = i(vmeas)
let iref_ua = iref*1e6
let itot_ua = -i(vsup)*1e6
if iref lt 1e-6
  echo "ERROR: the operating point is not conducting"
  quit
end
set final = $&iref
echo "iref_ua = $&iref_ua"
echo "bias_idd_ua = $&itot_ua"

* start-up from zero
tran 20n 40u uic
let err = abs(i(vmeas)/$final - 1)
let outside = err gt 0.05
let n = length(outside)
let last = 0
let k = 0
while k lt n
  if outside[k] gt 0
    let last = k
  end
  let k = k + 1
end
if last ge n - 1
  let startup_us = 1000
else
  let startup_us = time[last+1]*1e6
end
echo "startup_us = $&startup_us"
.endc
.end
