Ardiq whole modulator on transistors, x = -350 fF
.param x_ff=-350 imbalance_ff=0 trim_sign=0 trim_mag=0 window=128
.include spice/ardiq.sp
.include benches/modulator.inc
.end
