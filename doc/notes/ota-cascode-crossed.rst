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

On the extraction of the drawn integrator the same bench still reads 53.7 dB at ff_85c_1v62
(``make crossed``), against 60.0 dB with the schematic. A copy of the bench that prints the
operating point at the first reading shows why: the common-mode feedback holds the outputs at
0.988 V on the extraction and 0.940 V on the schematic, not at vcm, so the cascode on the high
output leaves saturation again. The switched-capacitor loop sets the outputs at vcm plus the
difference between vctrl and the replica voltage vbref, and at 50 uA of tail the replica
(XMB7 into XMB8) runs at a lower current density and a higher drain voltage than the sinks. The
row ota_dc_gain_ff_low_supply keeps this case and stays in signoff/pending with its figure until
the replica is matched to the sinks and the result is checked at every corner.
