Comparator threshold and simulator tolerance
============================================

The first threshold ramp of liamash_comparator, at the default ngspice tolerances, put the flash
threshold 12 mV away from the reference difference, and a symmetric copy of the same comparator
put it 1.9 mV away in the opposite direction. With all four inputs tied to ideal sources the
threshold should be exactly the reference difference. The default reltol of 1e-3 allows an error
of about 1 mV on each node, which is as large as the overdrive being resolved, so the latch
resolved on integration error. benches/comparator.sp now sets ``reltol=1e-4 vntol=1e-7``, with
which the ideal-source threshold is within 0.1 mV of the reference difference. A whole-circuit
run at the default tolerances can decide small inputs wrongly for the same reason.
