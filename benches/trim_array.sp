trim_array: effective input of the trim at every signed code
.include spice/trim.sp

* supplies, VREF through 10 Ohm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10

* code pins, set from the control loop
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* one rising excitation edge at 5 ns
Vexl exl 0 pulse(0 {vdd} 5n 1n 1n 1u 2u)

* virtual grounds
Vsump sump 0 0
Vsumn sumn 0 0

* charge meters, 1 V per pC
* The simulator integrates the source currents here with its own formula, which keeps the
* charge exact at a 0.5 ns print step, where a trapezoidal sum of the saved currents is off
* by up to 2 fF (typ schematic, codes 31 and 32).
Fchgp 0 chgp Vsump 1
Cchgp chgp 0 1p
Rchgp chgp 0 1e12
Fchgn 0 chgn Vsumn 1
Cchgn chgn 0 1p
Rchgn chgn 0 1e12

Xtrim t6 t5 t4 t3 t2 t1 t0 exl sump sumn vdd vss vref trim

.control
option noinit
save vsump#branch vsumn#branch chgp chgn vdd vref_src
op
setplot const
let vddlevel = op1.vdd
let vreflevel = op1.vref_src
destroy op1

let code = -63
while code le 63

  * sign and magnitude pins
  let magnitude = abs(code)
  let value = (code lt 0) * vddlevel
  alter vt6 dc = value
  let value = (magnitude - 2 * floor(magnitude / 2)) * vddlevel
  alter vt0 dc = value
  let value = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vddlevel
  alter vt1 dc = value
  let value = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vddlevel
  alter vt2 dc = value
  let value = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vddlevel
  alter vt3 dc = value
  let value = (floor(magnitude / 16) - 2 * floor(magnitude / 32)) * vddlevel
  alter vt4 dc = value
  let value = floor(magnitude / 32) * vddlevel
  alter vt5 dc = value

  * The plates move over about 15 ns, and in the modulator they have the rest of P2, about
  * 170 ns, to settle.
  tran 0.5n 160n

  * charge through the edge
  let n = length(time)
  let xff = 1000 * (chgp[n-1] - chgp[0] - chgn[n-1] + chgn[0]) / (2 * vreflevel)

  * the plates must have settled well before the end of the window
  let ip = vsump#branch
  let in = vsumn#branch
  let residue = abs(ip[n-1]) + abs(in[n-1])
  let bad = (n lt 20) + (residue gt 1e-9)
  if code = -63
    echo "$&code $&xff" > trim_array.dat
  else
    echo "$&code $&xff" >> trim_array.dat
  end
  if bad gt 0
    echo "trim_array: code $&code did not settle, residual current $&residue A"
    echo "$&code unsettled" >> trim_array.dat
  end

  destroy $curplot
  setplot const
  let code = code + 1
end
.endc

.end
