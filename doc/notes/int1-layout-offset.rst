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

Side n of the sampling and summing rows now mirrors side p, strips included, which brings the
offset to 1.32 mV at tt and 1.88 mV at ff_hot. The rest comes from the channel tracks: in the
channels above the summing rows the bottom plates lie on the outer tracks, and only the botn
track is next to the vcm track. Putting the summing gates outside, so that both bottom-plate
tracks lie between those of the summing nodes, gave 0.64 mV at tt and 1.09 mV at ff_hot, but the
sample bench then ran for 24 minutes at ff_hot and did not finish in 30 minutes at ss_cold,
against about 6 minutes with the mirrored rows, so that order was not kept.

With the mirrored rows the offset row still holds. Over its 30 mismatch samples at tt the
offset lies between -0.89 and 3.11 mV with a sigma of 0.98 mV, against -2.27 to 1.93 mV before
(``signoff sim signoff/liamash.toml offset --corner tt``). The gain code of the test mode reads
192 at ss_cold (``signoff sim signoff/liamash.toml testmode --corner ss_cold``), where it read
188 before the change.
