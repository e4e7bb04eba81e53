* every node of the macro from t = 0, over 16 reset and 64 converting cycles
* The including deck sets x_ff, imbalance_ff and the trim pins.

.include macro.inc

.param cycles=81

.csparam tstop={cycles*ts}

.control
tran 10n $&tstop 0 10n uic
rusage all
write rails.raw allv
echo "tstop $&tstop" > rails.par
.endc
