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

With the low-threshold well pair the settling error at ``ff_85c_1v62`` still read 0.157% on the
extraction. That miss came from the start of the settle bench, not from the integrator. The bench
took its step in the third clock after an operating point that .ic forces on the summing nodes and
on the common-mode control node. The common-mode loop and the cascode bias vcp were still leaving
that state (the output common mode stood 127 mV above vcm at the end of that phi1, against 28 mV
after twelve clocks), and the copy with phi2 held drifted with them through its 250 ns, so the
figure held that drift as well as the settling of the step. The bench now takes the step after
twelve clocks of y1 = 1 at X = +1, and the extraction reads 0.0075% at ff, 85 C, 1.62 V
(``signoff sim signoff/liamash.toml settle --corner ff_hot --at vdd=1.62``, revision 2847697).

The step still kicks vcp by 49 mV, and 8 mV of the kick is left at the end of phi2, but the held
output now moves by 0.04 mV at most while vcp recovers, about 0.005 V/V against the 0.03 V/V that
a trace of the bench with its step after two clocks found. These figures come from the settle run
of the CI run of f02e7eb, rerun at ff_hot with 1.62 V with vcp, the phases and the outputs saved.

The replica stack of the cascode bias at ibias/2 (XMB3 4/1, XMB10 5.3/6, XMB4 0.5/1 um) is kept
with the low-threshold well pair. It holds the worst gain of OTA1 over the swing at 56.2 dB on the
extraction at ff_hot with 1.62 V, which its project row bounds at 56 dB.
