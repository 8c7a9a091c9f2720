Amplifier gain at ff, 85 C and 1.62 V
=====================================

The ota bench at the crossed corner ff_85c_1v62 (``make crossed``) read a DC gain of 54.1 dB
against the 56 dB of the specification, while the locked corners read 70 dB or more. The constant
gm bias gives about 50 uA of tail current there, so the folding sources need 0.39 V and the pmos
cascodes 0.18 V from a supply that leaves 0.72 V above the 0.9 V output. The cascodes were left
with 0.235 V and an intrinsic gain near 20 (operating point of OTA1 with liamash_bias, scratch deck,
ff_85c_1v62).

A wider diode for the cascode bias (XMB4 W 1.5 to 1.75 um), which moves that voltage from the
sources to the cascodes, gave only 55.3 dB. Longer cascodes did it. With XMC1 and XMC2 at L 1 um
and W 40 um (from L 0.5 um W 20 um), and the input pair at L 1.65 um, the same bench reads
60.0 dB at ff_85c_1v62 and 84.0 dB at ss_cold, with 70.8 and 71.6 degrees of phase margin for
OTA1.
