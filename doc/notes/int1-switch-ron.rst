Stage-1 switches at mid rail
============================

A first transmission gate of nmos 2 um and pmos 20 um with its well on vdd read 147 kohm at
0.9 V in ss_cold (scratch dc deck, 1.62 V, -40 C). There the pmos threshold at L = 0.15 um
is about 0.93 V before body effect and the nmos sees 0.8 V of body bias, so neither device
conducts well near vcm, and 2 kohm at 0.9 V would take devices several hundred microns wide.

The mid-rail switches of liamash_int1 (input, vcm and summing node) have their wells on
vcm, which removes the body effect, and the gate is nmos-heavy (20 um against 10 um) because
the summing node drops to about 0.78 V at the start of phi2. Two gates in parallel form the
summing-node switch. With one gate there, benches/settle.sp left 0.2 % of the step
unsettled in ss_cold. The gate reads 22 kohm at 0.9 V and 0.88 kohm at 1.2 V in ss_cold
with its well on vcm, and 59 kohm and 1.7 kohm with its well on vdd.

These gates are now one unit each of low-threshold devices with their pmos wells on vrefp,
which reads 1.47 kohm at 0.9 V in ss_cold (int1-vcm-wells.rst).
