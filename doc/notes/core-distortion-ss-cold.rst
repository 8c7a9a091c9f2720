Third harmonic at ss_cold
=========================

With the input selection repaired, two 1024-clock sine records at ss_cold with liamash_int1 as
its schematic (no wire loads) read 59.6 dB, with an in-band HD3 of -60.5 dBc and -60.7 dBc and
an HD2 below -76 dBc (``signoff sim signoff/liamash.toml sine --corner ss_cold``, the second with
the present amplifier sizes and ``--schematic``). The sample bench rules out the sampling, since
the pins at ss_cold read within 0.03% FS at every level.

A 528-clock copy of that record without the logic, saving the integrator outputs (a scratch
deck at ss_cold), showed the common mode of v2 moving between 0.82 V and 1.06 V with the signal,
with v2p reaching 1.24 V, where the pmos cascode of OTA2 leaves saturation at 1.62 V. The common
mode of v1 moved by about 35 mV, and Ca carries that into stage 2 as common-mode charge on every
clock.

The CI run of revision 44ce35c, with liamash_int1 simulated from its extraction, reads 66.4 dB at
ss_cold with HD3 at -73.2 dBc, and 68.6 dB and 68.4 dB at tt and ff_hot. Why the extracted
integrator removes most of the third harmonic is not established yet. The common-mode excursion
of stage 2 is the first thing to measure on the extraction before any change.
