Gain code at ss_cold
====================

The first cut read a gain code of 194 at tt (+1.0%) and 192 at ff_hot (0%), but 162 at ss_cold
(-15.6%), outside the specification's 4%
(``signoff sim signoff/liamash.toml testmode --corner ss_cold`` on the first-cut netlists).

The cause was the input mux of liamash_core. Each source reached the sampling gate through a
transmission gate with its well on vdd, which reads about 59 kohm at 0.9 V in ss_cold, and the
+FS/4 taps 9 and 15 were not decoupled (about 22 kohm Thevenin). The +FS/4 input was sampled
18.9% low, and the pins showed a crossover nonlinearity near -31 dBc.

The mux is gone. The selection is now the sampling gate itself, one gate a source (pins, vcm,
+FS/4 taps), each driven by its own copy of phi1d gated with its select in liamash_phase_gate,
with wells on vcm like the other mid-rail gates of stage 1. Taps 9 and 15 carry 1 pF of MIM like
the flash taps. benches/sample.sp measures the result; the +FS/4 gate is sized in
int1-fs4-gate.rst.
