Amplifier well at the crossed corners
=====================================

With the folding sources on the switched well of the amplifier (see the note on the amplifier
current into an unpowered supply), ``make crossed`` on revision d2de356 found two misses on the
extraction of liamash_int1:

==============================  =====================  ======  ============================
bench and corner                figure                 bound   reading
==============================  =====================  ======  ============================
sample, ``ss_m40c_1v62_rc_low``  sampled input error    0.5     0.796% FS (+0.625 FS pin)
settle, ``ff_85c_1v62``          settling error         0.1     0.200%
==============================  =====================  ======  ============================

The 1024-clock record at -1 dBFS at ss_cold (``make swing-records``) read 54.4 dB with HD3 at
-55.8 dBc, against 67.2 dB and -67.8 dBc before the amplifier changes.

Floating well
-------------

XMV1 ties the switched well to vdd with its gate on vcm. At ss, -40 C and 1.62 V a standard pmos
there has 0.72 V of gate drive against a threshold near 0.95 V, so it is off and the well is held
only by leakage and by the junctions of the devices on it. With the CMFB switches alone that did
no harm, but the folding sources bring a large well whose drains move with the signal, and their
body then followed the well. The same runs on revisions before the change pass (0.20% FS and
0.027% on revision 40e3bbc, 0.17% FS and 0.012% on f39ff68, ``signoff sim corners/crossed.toml
sample settle --corner ss_m40c_1v62_rc_low,ff_85c_1v62``).

XMV1 and XMV2 are now pfet_01v8_lvt devices of the same size. On the schematic the sample bench
at ``ss_m40c_1v62_rc_low`` read 4.04% FS with the standard pair and 0.061% FS with the
low-threshold pair (``signoff sim corners/crossed.toml sample --corner ss_m40c_1v62_rc_low
--schematic``).

Settling at ff, 85 C, 1.62 V
----------------------------

The settling error at ``ff_85c_1v62`` was 0.145% on the extraction before the well change (revision
40e3bbc), so it came with the wider folding sources, the wider cascodes and the replica stack, not
with the well. In every failing run the end of phi2 lies above the held value, so the output comes
back down slowly after the step. The schematic reads 0.017% there with the low-threshold pair, and
the extraction 0.157%. These attempts were run with the low-threshold pair (``signoff sim
corners/crossed.toml settle --corner ff_85c_1v62``):

=================================================================  ==========  ==========  ==============
attempt                                                            schematic   extraction  gain at 1.62 V
=================================================================  ==========  ==========  ==============
replica stack at ibias/2 (XMB3 4/1, XMB10 5.3/6, XMB4 0.5/1 um)    0.017%      0.157%      56.2 dB
the same with 0.8 pF of pmos gate from vcp to vdd                  0.053%
the same with 0.8 pF on vcp and on vcr                             0.052%
XMB10 at 4.4/6 um                                                  0.043%
XMB10 at 4.4/6 um with 0.8 pF on vcp                               0.090%
stack at 0.75 ibias (XMB3 6/1, XMB10 7.95/6, XMB4 0.75/1 um)                   0.056%      51.1 dB
stack at ibias (XMB3 8/1, XMB10 10.6/6, XMB4 1/1 um)                           0.076%      48.8 dB
stack at ibias, XMB10 and XMB4 as two fingers of the first sizes               0.010%      53.6 dB
stack at 2 ibias                                                               0.199%
=================================================================  ==========  ==========  ==============

The last column is the worst gain of OTA1 over the swing on the extraction at ff_hot with 1.62 V
(``signoff sim signoff/liamash.toml ota --corner ff_hot --at vdd=1.62``), which its project row
bounds at 56 dB. A capacitor on the cascode bias slows its recovery more than it shrinks the
kick. A stiffer stack ends the slow tail, but the same stack then leaves the cascode of the
rising output less margin in the held levels of the ota bench, and the gain at the swing end
falls below 56 dB. The first stack is kept, with the low-threshold well pair. Its settling at
ff, 85 C, 1.62 V stays at 0.157% against 0.1%, and it is kept as the project row
settling_error_ff_low_supply, which stands in signoff/pending with that figure. The coupling
behind the slow tail was not traced.

Trace of the slow tail
----------------------

The settle run of CI at ff_hot with 1.62 V (revision 1a4df89) was repeated with the cascode bias
nodes saved, on the extraction and on the schematic. In both, the largest step kicks vcp, the
gate of the pmos cascodes, upwards through their gate capacitance as the fold nodes move. On the
schematic the kick is 34 mV and it has decayed to 6 mV at the end of phi2 (a time constant near
25 ns). On the extraction it is 55 mV and it decays with a time constant near 100 ns, so 15 mV are
left at the end of phi2. The output then drifts with vcp by about 0.03 V/V on the extraction and
0.01 V/V on the schematic, which is the 0.157% against 0.017%.

The same deck was rerun with parts of the extracted wiring removed from the netlist (scratch
runs only, the layout unchanged):

===========================================================  ===============
extracted wiring capacitance removed                          settling error
===========================================================  ===============
none                                                          0.157%
vcn to vcp (51 fF)                                            0.152%
every coupling of vcp and vcr to a signal or bias net         0.120%
every coupling between two nets of the amplifier               0.143%
all of it                                                     0.029%
===========================================================  ===============

No single coupling carries the tail. It comes from the wiring load as a whole, which lengthens the
slewing and with it the kick on vcp. The replica stack was not changed again.
