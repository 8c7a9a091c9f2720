Comparator offset and device area
=================================

The first liamash_comparator, with 1.5 um2 input devices and minimum latch devices, showed a
threshold sigma of 7.9 mV in a test deck of twelve mismatched instances (tt, ideal sources). Input
devices of 6 um2 and latch nmos of 1.5 um2 then gave 2.98 mV in
``signoff sim build/dev/comp.toml comparator --corner tt --samples 30`` but 3.4 mV over another 40
draws. The input devices carry most of the variance and are now W=10 L=2, with latch nmos of
W=2.5 L=0.8. The same 30-sample run gives a sigma of 1.99 mV and a mean of -2.6 mV. The cost is
supply current: the input channels pump their inversion charge from vdd to ground once a clock,
and one comparator draws 3.35 uA at tt with its output toggling every clock.
