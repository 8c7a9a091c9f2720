Amplifier gain over the output swing
====================================

The pmos cascodes of the folded-cascode amplifier take their gate voltage (vcp) from a
replica stack. XMB10, a pfet of W 5.3 um and L 6 um with its gate on vbp, copies a folding
source, and XMB4, a pfet of W 0.5 um and L 1 um with its gate and drain on vcp and its bulk
on its source, copies a cascode. The stack carries ibias/2 from XMB3. XMB10 is 1.2 times
wider than a folding source at that current, so it runs just into triode with a small drain
voltage. XMB4 runs at about nine times the current density of a cascode, and its extra
source-gate voltage is the margin that the folding sources keep above their saturation
voltage. Both parts of the stack follow the bias current, the process and the temperature,
so the split of the supply between the sources and the cascodes follows them too.

The folding sources XMP1 and XMP2 are 96 um wide (64 um before) and the cascodes XMC1 and
XMC2 60 um (40 um before). Their mirror devices XMB2 and XMB7 are 8.85 um and XMB5 4.425 um,
so the currents are unchanged. W·L of a folding source rises from 384 to 576 um², so its
share of the offset does not grow with its transconductance.

The failing case
----------------

The design review (case 23) records the fault on the extraction at ff, 85 C, 1.62 V: 44.0 dB
of incremental gain between v1 = +0.2 and +0.3 V and 47.2 dB between -0.3 and -0.2 V, where
the old bench, which stepped v1 to ±0.1 V only, read 60.0 dB. A scratch dc deck (schematic,
ideal common-mode loop, ff_hot at 1.62 V) reads 49.1 dB between 0.2 and 0.3 V of output
difference for the old cell and 61.8 dB between ±0.1 V. Its operating point with the
outputs at 1.05 V and 0.75 V shows the cause. A folding source at 63 uA has a saturation
voltage of 0.39 V and a cascode 0.19 V, while a 1.05 V output leaves 0.57 V for both. The
diode put the folding node at 1.19 V, so XMC2 had 0.15 V across it and ran in triode. The
same deck with vcp forced from an ideal source reached no more than 54 dB at v1 = ±0.3 V for
any vcp from 0.1 to 0.35 V, so no bias alone could mend the old sizes.

The ota bench now integrates stage 1 to v1 = +0.1, +0.2, +0.3, then -0.1, -0.2 and -0.3 V
with a clock of x at ±0.4 V a step and two clocks of hold, and reads the gains between
+0.3 and +0.2 V (high), +0.1 and -0.1 V (centre) and -0.2 and -0.3 V (low). The same
transient steps a clocked liamash_int2, with its references on vcm and its ibias from the
second output of the bench's bias block, to ±0.4 V in steps of 0.133 V. dc_gain_db and
ota2_dc_gain_db are the worst of the three gains of each amplifier.

Attempts that failed
--------------------

All of these come from the scratch dc deck above at ff_hot with 1.62 V, with the chord gain
between 0.2 and 0.3 V of output difference.

.. list-table::
   :header-rows: 1

   * - Design
     - Gain at the ends (dB)
   * - old sizes, vcp from an ideal source, best of 0.1 to 0.35 V (slope at 0.3 V)
     - 54.0
   * - old sizes, replica stack XMB10 3.55/6 um, XMB4 0.5/1 um
     - 53.3
   * - folding sources at 96 um alone, ideal vcp, best (slope at 0.3 V)
     - 54.7
   * - final sizes, XMB10 5.9/6 um, XMB4 1/1 um
     - 57.4
   * - final sizes, XMB10 7/6 um, XMB4 1/1 um
     - 56.3
   * - final sizes, XMB10 5.3/6 um, XMB4 0.7/1 um
     - 59.7
   * - final sizes, XMB10 5.3/6 um, XMB4 0.7/2 um (cascode starved)
     - 54.6
   * - final sizes, XMB10 5.3/6 um, XMB4 0.42/1 um
     - 60.4
   * - final sizes, XMB10 5.3/6 um, XMB4 0.5/1 um (kept)
     - 60.5

A wider XMB10 leaves the folding sources less drain voltage, and a longer or narrower XMB4
takes it from the cascodes. Forcing the nmos cascode gate (vcn) below its own value lost
gain (56.7 dB at 1.26 V against 57.9 dB at 1.35 V, ideal vcp of 0.25 V), because the sinks
XMS1 and XMS2 need 0.47 V at ff_hot with 1.62 V and already run close to their edge at the
low output. The remaining limit at that crossing is therefore the headroom of the sinks,
which are sized for offset and for the divider of the common-mode loop (see the note on the
common-mode feedback divider).

Results
-------

All figures below are from the ota bench on the extraction of the drawn integrator, on
revision 39ec4a0, which also holds the folding sources on the switched well of the amplifier
(see the note on the amplifier current into an unpowered supply). The locked corners and the
crossing at 1.62 V were run with ``signoff sim signoff/liamash.toml ota``, which runs each row
at its corners, and the crossed corners with ``signoff sim corners/crossed.toml ota --corner
ss_85c_1v62,ss_m40c_1v98,ff_85c_1v62,ff_m40c_1v98,ss_m40c_1v62_rc_low,ff_85c_1v98_rc_high -j 3
--out build/crossed/ota``, the ota part of ``make crossed``. Stage 2 is always simulated from its
schematic. The phase margin is the worse of both amplifiers and both phases, and it is set by
OTA1 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 gain, high / centre / low (dB)
     - OTA2 gain, high / centre / low (dB)
     - Phase margin (deg)
     - CMFB phase margin (deg)
     - gm (uS)
     - Tail (uA)
   * - ``tt``
     - 75.7 / 69.3 / 77.1
     - 70.0 / 70.7 / 70.0
     - 64.9
     - 82.6
     - 372
     - 37.8
   * - ``ss_cold``
     - 71.0 / 65.8 / 77.3
     - 68.9 / 69.6 / 69.0
     - 62.9
     - 79.7
     - 339
     - 28.5
   * - ``ff_hot``
     - 68.7 / 67.9 / 66.7
     - 68.4 / 70.1 / 68.4
     - 66.5
     - 84.8
     - 416
     - 49.9
   * - ``ff_85c_1v62`` (ff_hot at 1.62 V)
     - 56.5 / 63.4 / 60.2
     - 64.2 / 67.3 / 64.1
     - 65.6
     - 85.2
     - 413
     - 49.5
   * - ``ss_85c_1v62``
     - 65.7 / 66.6 / 67.9
     - 67.0 / 69.1 / 66.9
     - 67.7
     - 81.6
     - 326
     - 37.6
   * - ``ss_m40c_1v98``
     - 84.4 / 69.7 / 87.8
     - 70.9 / 71.1 / 70.9
     - 63.2
     - 80.2
     - 341
     - 28.8
   * - ``ff_m40c_1v98``
     - 76.8 / 69.7 / 77.8
     - 70.0 / 70.4 / 70.0
     - 61.9
     - 83.6
     - 423
     - 36.9
   * - ``ss_m40c_1v62_rc_low``
     - 69.8 / 67.4 / 73.7
     - 70.1 / 71.2 / 70.1
     - 61.9
     - 81.9
     - 505
     - 45.8
   * - ``ff_85c_1v98_rc_high``
     - 72.9 / 66.6 / 73.4
     - 67.9 / 68.5 / 67.9
     - 67.5
     - 81.0
     - 273
     - 30.7

OTA1 keeps at least 65.7 dB over +-0.3 V at the locked corners and at every crossing but
ff_85c_1v62, where it reads 56.5 dB at the high end (44.0 dB before). That meets the 56 dB of
the specification by 0.5 dB and misses the 62 dB aimed for. Before the folding sources moved to
the switched well the same corner read 57.2 dB, and on the schematic it reads 62.8, 66.9 and
62.7 dB (``signoff sim signoff/liamash.toml ota --corner ff_hot --at vdd=1.62 --schematic``).
The high end reads 3.7 dB below the low end on the extraction, which points to an output common
mode above vcm, as the note on amplifier gain at ff, 85 C and 1.62 V found. That offset was not
traced further. OTA2 keeps at least 64.1 dB over +-0.4 V.

The wider folding sources and cascodes cost phase margin at the fast cold corner and with low
passives: 61.9 degrees at ff_m40c_1v98 and ss_m40c_1v62_rc_low, against 68.9 and 66.5 degrees
in the note on amplifier gain at ff, 85 C and 1.62 V. The bench's lone copy of OTA1 draws
114.3 uA with its local bias at tt and 148.7 uA at ff_hot with 1.62 V, against 145.0 uA there
before (``signoff sim signoff/liamash.toml ota --corner ff_hot --at vdd=1.62 --schematic``),
since the folding sources no longer lose current in triode. The whole core draws 256.7 uA at tt
(``signoff sim signoff/liamash.toml idd --corner tt``).

The integrator sign-off (``signoff run signoff/liamash_int1.toml``) passes DRC, LVS and
extraction, and its settling error on the extraction is at most 0.028% against 0.1%.
