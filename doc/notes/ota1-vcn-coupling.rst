Clock coupling into the cascode bias of OTA1
============================================

Finding
-------

The extraction of liamash_int1 as drawn now holds 11.3 fF of wiring capacitance from phi2 to
the nmos cascode bias vcn of its amplifier, against 0.27 fF in the extraction before the
amplifier's replica cascode and cmfb switches were redrawn. vcn is set by the diode XMB6
(1/20 um) from a bias current of a few microamps, so it is a weak node, and each phi2 edge kicks
it.

In a 4-us cut of the sample deck at tt (Sparse 1.3, extracted liamash_int1), vcn averages
1.251 V over the fourth microsecond and falls to 1.187 V, 90 mV down, at each rising edge of
phi2, and is back within 5 ns; over the rest of the phase it wanders by 15 mV. In OTA2, which has
no wiring capacitance, vcn moves by 53 mV peak to peak over a clock, from the cascodes' own
gate-drain capacitance to the swinging outputs. During the power-up at ff_hot the kick on OTA1's
vcn is about 0.1 V.

Effect
------

The kick falls at the start of the integration phase and dies out long before its end, and
the cascode gate moves the output only through the cascode's own output conductance. No row
shows it: the extracted settling error is 0.0030% at tt and 0.0137% at ss_cold, and the DC gain
69.7 dB at tt (CI run of revision affcddb).

Not mended
----------

The fix is a decoupling capacitor from vcn (and vcp) to vss in the amplifier, and a route of
phi2 in the layout script that keeps clear of vcn. Both change the amplifier and the drawn
integrator, which then need a new extraction and every row again, so they wait for the next
revision of the amplifier.
