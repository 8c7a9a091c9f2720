Stage-1 offset budget
=====================

The first amplifier (pair 90 um2, sources 192 um2, sinks 36 um2) had an offset sigma of
0.85 mV alone, and the integrator read about 1.4 mV over eight mismatch samples at tt. Two
effects add to the amplifier offset. The channel charge and junctions of the summing-node
switch act as extra sampled capacitance on the summing node, so the amplifier offset reaches
the input about 1.4 times larger. Charge-injection mismatch of the gates adds about 0.35 mV
with a mean near -0.35 mV.

The pair is now 200 um2, the sources 384 um2 and the sinks 54 um2, which brings the
amplifier alone to 0.56 mV.
