Bias PMOS mirror size
=====================

The first cut of liamash_bias used PMOS mirror devices of W=12 L=0.5, chosen for their lower
threshold at ss_cold. A 10-sample mismatch run at tt
(``signoff sim build/dev/biaslogic.toml bias --corner tt --samples 10``) gave ibias1 from 3.9 uA
to 6.6 uA (sigma 0.81 uA, 16%). With the start-up device disabled, the same core also started from
leakage 1.3 us after the supply reached 90% at ff_hot. The mirror mismatch dominated, because four
times the NMOS area left the spread unchanged. The mirror devices are now W=48 L=1, which gives
sigma 0.31 uA (6.2%) in the same run. The zero-current state then holds at all three corners when
the start-up is disabled.
