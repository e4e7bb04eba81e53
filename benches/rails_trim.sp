Ardiq rails, +200 fF baseline with its trim code applied
* 200 fF over the 6 fF unit is 33 units, subtracted
.param x_ff=0 imbalance_ff=200 trim_sign=1 trim_mag=33
.include spice/ardiq.sp
.include benches/trim_pins.inc
.include benches/rails.inc
.end
