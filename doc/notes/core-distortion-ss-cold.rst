Third harmonic at ss_cold
=========================

With the input selection repaired, the 1024-clock sine record at ss_cold reads 59.6 dB against
the 64 dB that the repairs aimed for (58 dB is the specification). Its in-band HD3 is -60.5 dBc,
while HD2 is -79 dBc (``signoff sim signoff/liamash.toml sine --corner ss_cold``, and 59.58 dB,
-60.7 dBc with the present amplifier sizes and ``--schematic``). The sample bench rules out the
sampling: the pins at ss_cold read within 0.03% FS at every level.

A 528-clock copy of the record without the logic, saving the integrator outputs
(``sinediag`` scratch deck at ss_cold), shows where to look. The common mode of v2 moves between
0.82 V and 1.06 V with the signal, and v2p reaches 1.24 V. At 1.62 V the folding sources and
the pmos cascodes of OTA2 need about 0.35 V together, so near 1.24 V the cascode leaves
saturation and the stage-2 gain collapses on the signal peaks. The common mode of v1 also moves,
by about 35 mV, and Ca carries that into stage 2 as common-mode charge on every clock.

This is not mended yet. The next step is a common-mode reset of the stage-2 summing nodes or a
faster common-mode loop for OTA2, checked with the same scratch deck before the sine record.
