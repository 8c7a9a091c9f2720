Input pair length and extracted settling
========================================

On the first extraction of the drawn integrator, benches/settle.sp left 0.344% of the largest
step at ss_cold against the specification's 0.1%, where the schematic with its estimated wire
loads left 0.021% (int1-layout-settling.rst gives the layout steps). Each summing node and output
carried 75 to 90 fF of wiring beyond the fringe of the MIM units, about ten times the estimate.
The loop then lost both feedback factor and bandwidth, because the input pair already put about
390 fF of gate on each summing node.

Copies of the ss_cold extraction with device sizes edited in gave:

================================================================  =========
change to the extracted netlist                                   ss_cold
================================================================  =========
none                                                              0.344%
OTA1 currents 16% higher (diode of the bias mirror narrowed)      0.141%
input pair W 60 to 30 um, L 3.3 um                                0.285%
input pair L 3.3 to 1.65 um, W 60 um                              0.077%
pair L 1.65 um and pmos cascodes L 1 um W 40 um                   0.051%
================================================================  =========

The pair is now W 60 L 1.65 (100 um2). Its gate capacitance halves and its transconductance
rises, while more current would have cost about 20 uA against the supply limit. The pair's share
of the offset sigma grows by about 1.4 times, which the offset row's 30 samples carry
(ota-cascode-crossed.rst gives the reason for the cascode size).
