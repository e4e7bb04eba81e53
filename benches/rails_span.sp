Ardiq rails, x = -350 fF, code zero
.param x_ff=-350 imbalance_ff=0 trim_sign=0 trim_mag=0
.include spice/ardiq.sp
.include benches/trim_pins.inc
.include benches/rails.inc
.end
