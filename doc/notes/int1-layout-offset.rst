Systematic offset of the drawn integrator
=========================================

With the low-threshold gates (int1-vcm-wells.rst) the offset bench without mismatch read
1.45 mV at tt and 2.09 mV at ff_hot on the extraction, against 0.09 and 0.44 mV before the
change and 0.01 mV on the schematic (``signoff sim signoff/liamash.toml offset --corner
tt,ff_hot --samples 0``). In the sample bench it shows as a common shift of the six pin
errors, about +0.23% FS at ff_hot.

The cause is the difference between the parasitics of the two bottom plates. botn carries
about 2.4 fF more than botp to its summing node, 2.9 fF more to vcm and 2.1 fF more to vss
(capacitors of the extracted netlist summed by net pair). A bottom plate is switched between
vcm and the summing node every clock, so its parasitics act as sampled capacitance, and the
larger channel charge of the low-threshold gates makes them count for more. Copies of the
extracted deck at tt show the share:

================================================================  ===========
extracted deck at tt                                              offset
================================================================  ===========
as extracted                                                      1.45 mV
every capacitor of botp and botn removed                          0.11 mV
botp given the 2.4, 2.9 and 2.1 fF that botn has in excess        0.69 mV
================================================================  ===========

Side n of the sampling and summing rows now mirrors side p, strips included, which brought the
offset to 1.32 mV at tt and 1.88 mV at ff_hot. The rest came from the channel tracks: in the
channels above the summing rows the bottom plates lay on the outer tracks, and only the botn track
was next to the vcm track. Putting the summing gates outside, so that both bottom-plate tracks lie
between those of the summing nodes, gave 0.64 mV at tt and 1.09 mV at ff_hot, but the sample bench
then ran for 24 minutes at ff_hot and did not finish in 30 minutes at ss_cold, so that order was
first undone. The cost came from the KLU solver, not from the layout (see "Cost of the sample
bench"), and with the sample bench on Sparse 1.3 the summing gates stand outside again. The
extraction then reads 0.60 mV at tt and 0.97 mV at ff_hot (``signoff sim signoff/liamash.toml offset
--corner tt,ff_hot --samples 0``), and the sampled input error falls from 0.306 to 0.202% FS at tt,
from 0.472 to 0.341% FS at ff_hot and from 0.526 to 0.317% FS at the crossed corner ff_m40c_1v98,
where it had missed the 0.5% FS of its row, and goes from 0.19 to 0.21% FS at ss_cold (``signoff
sim`` of the sample bench). The extracted settling error rises from 0.0137 to 0.0313% at ss_cold,
still within 0.1% (``signoff run signoff/liamash_int1.toml``).

With the mirrored rows, before the summing gates moved out, the offset row held. Over its 30
mismatch samples at tt the offset lay between -0.89 and 3.11 mV with a sigma of 0.98 mV, against
-2.27 to 1.93 mV before (``signoff sim signoff/liamash.toml offset --corner tt``). The gain code of
the test mode read 192 at ss_cold (``signoff sim signoff/liamash.toml testmode --corner ss_cold``),
where it read 188 before the change.