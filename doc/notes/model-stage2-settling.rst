Settling of stage 2
===================

Cause
-----

The plan expected stage 2 to settle to about 1%, with a feedback factor near 0.18. The settle
deck of the model reads a feedback factor of 0.14 to 0.16 on the settling tail, and after the
0.4 V step that stage 2 takes with the largest stage-1 step it leaves 4.6% at tt, 11.5% at
ss_cold and 2.4% at ff_hot at the end of phi2. At ss_cold OTA2 slews at 10 V/us for the first
part of the step, so the error depends on the size of the step.

A linear settling error is a small gain error of the stage-2 integrator, which its own loop
corrects in band. The slew limit is not linear. With the whole output error kept in the
integrator, the model read 66.41 dB at ss_cold against 69.66 dB for the ideal loop.

Fix
---

The model now keeps only the share of the output error that stays in the integrator. When phi2
opens, Ca, Cb and Cc leave with the charge of the summing-node error, and in phi1 OTA2 settles
out the rest, so the state keeps beta (a + b + c) of the output error, about 0.45. The SNDR at
ss_cold is then 69.17 dB, 0.5 dB under the ideal loop. The circuit is unchanged, and the margin
of 11 dB to the sndr row leaves no need to speed up OTA2. A faster stage 2 would come from more
bias current in OTA2, which runs at two thirds of the stage-1 bias.
