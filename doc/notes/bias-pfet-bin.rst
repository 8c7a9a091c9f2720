Long PMOS start-up pull-up
==========================

A start-up pull-up of W=0.42 L=20 (pfet_01v8) stopped ngspice at the ss corner with a BSIM4 fatal
error (Pclm negative in model bin 41), so no figure came out of that corner. W=0.42 L=15 passes with
a warning only. The pull-up M13 is now W=0.5 L=8. The bias bench logs at tt, ss_cold and ff_hot
show no model warning, and the start-up branch draws about 0.1 uA at ff_hot once the core runs.
