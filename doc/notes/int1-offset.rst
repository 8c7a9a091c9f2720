Stage-1 offset budget
=====================

The first amplifier (pair 90 um2, sources 192 um2, sinks 36 um2) had an offset sigma of
0.85 mV alone (30 seeds of a scratch operating-point deck at tt). The integrator read
-3.4 mV to 1.0 mV over its first eight mismatch samples of benches/offset.sp at tt, a sigma
of 1.4 mV. Two effects add to the amplifier offset. The channel charge and junctions of the
summing-node switch act as extra sampled capacitance on the summing node, so the amplifier
offset reaches the input about 1.4 times larger. Charge-injection mismatch of the
transmission gates adds about 0.35 mV.

The pair is now 200 um2, the sources 384 um2 and the sinks 54 um2, which brings the
amplifier alone to 0.56 mV. Over the 30 samples of
``signoff sim build/dev/ota.toml offset --corner tt --samples 30`` the offset now lies
between -2.27 mV and 1.93 mV, with a mean of -0.02 mV and a sigma of 0.91 mV.
