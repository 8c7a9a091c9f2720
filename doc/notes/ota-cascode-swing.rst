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

All figures below are from the ota bench on the extraction of the drawn integrator, with the
folding sources on the switched well of the amplifier and its low-threshold well pair (see the
notes on the amplifier current into an unpowered supply and on the amplifier well at the crossed
corners). The locked corners and the crossing at 1.62 V come from the CI run of revision 55f80dc,
and the crossed corners from ``make crossed`` on the same design (revision 2985996, logs in
build/crossed/ota), with ``ss_m40c_1v98`` from the rerun described below. Stage 2 is always simulated from its schematic. The phase margin is the worse
of both amplifiers and both phases, and it is set by OTA1 at every corner.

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
     - 75.5 / 69.3 / 76.9
     - 70.1 / 70.7 / 70.0
     - 64.9
     - 82.9
     - 372
     - 37.8
   * - ``ss_cold``
     - 71.0 / 65.8 / 77.3
     - 68.9 / 69.6 / 68.9
     - 62.8
     - 79.8
     - 339
     - 28.4
   * - ``ff_hot``
     - 68.7 / 67.9 / 66.8
     - 68.4 / 70.1 / 68.4
     - 66.5
     - 84.9
     - 416
     - 49.9
   * - ``ff_85c_1v62`` (ff_hot at 1.62 V)
     - 56.2 / 63.4 / 60.0
     - 64.2 / 67.3 / 64.1
     - 65.6
     - 85.6
     - 413
     - 49.5
   * - ``ss_85c_1v62``
     - 65.4 / 66.6 / 67.7
     - 67.0 / 69.2 / 67.0
     - 67.7
     - 82.0
     - 326
     - 37.6
   * - ``ss_m40c_1v98``
     - 83.9 / 69.9 / 86.4
     - 70.9 / 71.2 / 70.9
     - 63.2
     - 80.5
     - 341
     - 28.7
   * - ``ff_m40c_1v98``
     - 76.5 / 69.8 / 77.6
     - 70.1 / 70.4 / 70.1
     - 61.9
     - 83.9
     - 423
     - 36.9
   * - ``ss_m40c_1v62_rc_low``
     - 69.7 / 67.4 / 73.7
     - 70.1 / 71.2 / 70.1
     - 61.9
     - 82.1
     - 505
     - 45.8
   * - ``ff_85c_1v98_rc_high``
     - 72.8 / 66.7 / 73.3
     - 67.9 / 68.5 / 67.9
     - 67.5
     - 81.1
     - 273
     - 30.7

At ``ss_m40c_1v98`` the operating point of the loop copies for the ac runs first found no
solution by gmin or source stepping, and the transient fallback left the common-mode loop without
a crossing. The bench now sets the switched wells of the loop copies to the supply as a nodeset.
The same make target then read 83.9 / 69.9 / 86.4 dB, 63.2 degrees and 80.5 degrees there
(revision af68acb), and the ota runs of the locked corners and of the crossing at 1.62 V moved by
at most 0.001 dB.

OTA1 keeps at least 65.4 dB over +-0.3 V at the locked corners and at every crossing but
ff_85c_1v62, where it reads 56.2 dB at the high end (44.0 dB before). That meets the 56 dB of
the specification by 0.2 dB and misses the 62 dB aimed for. On the schematic the same corner
reads 62.8, 66.9 and 62.7 dB (``signoff sim signoff/liamash.toml ota --corner ff_hot --at
vdd=1.62 --schematic``, revision 39ec4a0). The high end reads 3.8 dB below the low end on the
extraction, which points to an output common mode above vcm, as the note on amplifier gain at ff,
85 C and 1.62 V found. That offset was not traced further. OTA2 keeps at least 64.1 dB over
+-0.4 V.

The wider folding sources and cascodes cost phase margin at the fast cold corner and with low
passives: 61.9 degrees at ff_m40c_1v98 and ss_m40c_1v62_rc_low, against 68.9 and 66.5 degrees
in the note on amplifier gain at ff, 85 C and 1.62 V. The whole core draws 259.6 uA at tt
(CI run of revision 55f80dc), against 264.7 uA before.

The integrator sign-off (``signoff run signoff/liamash_int1.toml``) passes DRC, LVS and
extraction. Its settling error on the extraction is at most 0.032% at the locked corners and
0.0075% at ff, 85 C, 1.62 V, against 0.1% (settle runs of revision 2847697, whose bench takes the
step after twelve clocks, see the note on the amplifier well at the crossed corners).
