Ardiq cost of 20 conversion cycles after reset, x = +250 fF
.param x_ff=250 imbalance_ff=0 trim_sign=0 trim_mag=0
.include spice/ardiq.sp
.include benches/trim_pins.inc
.include benches/macro.inc

.csparam tstop={reset_end+20*ts}
.csparam treset={reset_end}

* The run stops once at the end of reset, so that the counts of the 20 cycles after it are the
* difference of the two reports.
.control
stop when time > $&treset
tran 10n $&tstop 0 10n uic
rusage time traniter tranpoints
delete all
resume
rusage time traniter tranpoints
echo "cycles 20" > cost.par
echo "tstop $&tstop" >> cost.par
.endc
.end
