Ardiq rails, +200 fF baseline with the trim code stepped as the search does
.param x_ff=0 imbalance_ff=200
.include spice/ardiq.sp
.include benches/rails.inc

* code 0, then -32, -48, -40, -36, -34 and -33, each held 8 cycles
* Each step comes 2 ns after a CLK rising edge, as from logic clocked on CLK.
.param step1={17*ts+8*ts+2n} step2={step1+8*ts} step3={step2+8*ts} step4={step3+8*ts} step5={step4+8*ts} step6={step5+8*ts}
VT6 t6 0 PWL(0 0 50n 0 {step1} 0 {step1+1n} {vdd})
VT5 t5 0 PWL(0 0 50n 0 {step1} 0 {step1+1n} {vdd})
VT4 t4 0 PWL(0 0 50n 0 {step2} 0 {step2+1n} {vdd} {step3} {vdd} {step3+1n} 0)
VT3 t3 0 PWL(0 0 50n 0 {step3} 0 {step3+1n} {vdd} {step4} {vdd} {step4+1n} 0)
VT2 t2 0 PWL(0 0 50n 0 {step4} 0 {step4+1n} {vdd} {step5} {vdd} {step5+1n} 0)
VT1 t1 0 PWL(0 0 50n 0 {step5} 0 {step5+1n} {vdd} {step6} {vdd} {step6+1n} 0)
VT0 t0 0 PWL(0 0 50n 0 {step6} 0 {step6+1n} {vdd})
.end
