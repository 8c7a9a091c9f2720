Stage-1 switches at mid rail
============================

The first transmission gate (nmos 2 um, pmos 20 um, wells on vdd) read 860 kohm at 0.9 V
in ss_cold. At 1.62 V and -40 C the pmos threshold at L = 0.15 um is about 0.93 V before
body effect, so neither device conducts near vcm, and a 2 kohm gate there would need a pmos
several hundred microns wide.

The mid-rail switches of liamash_int1 (input, vcm and summing node) now have their wells on
vcm, which removes the body effect, and the gate is nmos-heavy (20 um against 10 um) because
the summing node drops to about 0.78 V at the start of phi2. Two gates in parallel form the
summing-node switch. One gate there left 0.2 % of the step unsettled in ss_cold.
