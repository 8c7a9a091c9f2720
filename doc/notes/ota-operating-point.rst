Operating point of the integrators
==================================

The control node of the switched-capacitor common-mode feedback and the summing nodes of
an integrator have no dc path. In a plain operating point ngspice leaves them where the
junction leakage puts them, about 0.45 V on the summing nodes, and the outputs start at a
rail. The feedback then needs 15 to 20 clocks to recover.

The benches set the outputs and summing nodes to vcm and the control node (xota.vctrl) to
0.95 V with .ic, so the loops start within a few tens of millivolts of their balance.
A bench that ramps the supply instead must allow for the 15 to 20 clocks.
