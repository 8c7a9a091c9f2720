Operating point of the integrators
==================================

The control node of the switched-capacitor common-mode feedback and the summing nodes of
an integrator have no dc path. In a plain operating point ngspice leaves them where the
junction leakage puts them. Without its .ic, benches/offset.sp at tt starts with the
outputs at 1.68 V and the summing nodes at 0.44 V. The output common mode is back near
0.9 V after about 9 clocks, but the summing nodes take about 25 clocks, since each clock
moves them by only Cs1/(Cs1 + Ci1 + Cp) of their error.

The benches therefore set the outputs and summing nodes to vcm and the control node
(xota.vctrl) to 0.95 V with .ic, which starts the loops within a few tens of millivolts of
their balance. A bench that ramps the supply must allow for the 25 clocks.
