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

On the extraction of the drawn integrator the same bench still read 53.7 dB at ff_85c_1v62,
against 60.0 dB with the schematic (``signoff sim signoff/liamash.toml ota --corner ff_hot
--at vdd=1.62``). At its first reading the common-mode feedback held the outputs at 0.988 V on
the extraction and 0.940 V on the schematic, so the cascode on the high output left
saturation again.

Most of that offset was the common-mode loop still settling from the bench's start. The bench
starts the control node at 0.95 V with the outputs at vcm, while at ff with 1.62 V the sinks
need about 1.02 V there. The switched-capacitor loop takes back only about a quarter of its
error a clock (100 fF share capacitors against the 200 fF sense capacitors and the sink
gates). A scratch copy of the bench's transient that prints the output common mode at each
reading (``signoff sim``, ff_hot at 1.62 V, extraction) read 0.988 V at clock 4 and 0.951 V at
clock 8. Started with the control node at 1.03 V, the same deck read 0.943 V and 0.941 V and
58.7 dB.

The replica of the sinks added the rest. A dc deck with the outputs held at vcm by an ideal
common-mode loop put the control node 11 mV above vbref at ff_hot with 1.62 V, because the
replica (XMB7 into XMB8) had its drain at 1.02 V and the sinks theirs at 0.54 V. XMB9, an nmos
of W 1.65 um and L 0.5 um at the density of XMN1 with its gate on vcn, now cascodes the
replica, so the drain of XMB8 sits at 0.53 V. The difference fell to 6 mV there, and the same
deck reads 5 mV at tt, -9 mV at ss_cold and 18 mV at ff_hot. What remains follows the split of
the folding current between the tail and the sinks, which puts the current of a sink unit at
0.95 (ss_cold) to 1.06 (ff_hot) times the replica current. A replica with its own pmos cascode
on vcp did not narrow that spread, so it was not kept. The replica still draws the current of
one XMB2, so the supply current is unchanged.

With the control node started at 1.03 V, the scratch transient (ff_hot at 1.62 V, before the
switches were resized for their wells, see the note on the amplifier switch wells) settled
at 0.899 V and 63.1 dB on the schematic and at 0.936 V and 59.1 dB on the extraction. That
difference of 37 mV was not traced. The extraction gives the share nodes 10 to 33 fF of
coupling to each other and to the control node, which is comparable to the 100 fF share
capacitors.

The ota bench now steps stage 1 at clock 9 and reads the gain at clocks 12 and 16, so the
common-mode loop has settled from the fixed starting value at every corner. Stepped at
clock 5, the figure at ff_hot with 1.62 V was 58.1 dB, 0.7 dB short of the settled one. The
bench takes about twice as long (6.5 min for one corner against 3.4 min).

The ota bench after the change, with liamash_int1 extracted:

.. list-table::
   :header-rows: 1

   * - Run
     - DC gain (dB)
     - Phase margin (deg)
     - CMFB phase margin (deg)
   * - ``signoff sim corners/crossed.toml ota --corner tt``
     - 69.5
     - 70.9
     - 81.8
   * - ``signoff sim corners/crossed.toml ota --corner ss_cold``
     - 68.6
     - 70.4
     - 78.7
   * - ``signoff sim signoff/liamash.toml ota --corner ff_hot``
     - 67.7
     - 71.8
     - 83.1
   * - the same at ``--at vdd=1.62`` (53.7 dB before)
     - 60.1
     - 70.9
     - 83.3

At the crossed corners (``signoff sim corners/crossed.toml ota --corner ss_85c_1v62,
ss_m40c_1v98,ff_85c_1v62,ff_m40c_1v98,ss_m40c_1v62_rc_low,ff_85c_1v98_rc_high``):

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Phase margin (deg)
     - CMFB phase margin (deg)
   * - ``ss_85c_1v62``
     - 64.8
     - 72.8
     - 80.3
   * - ``ss_m40c_1v98``
     - 69.9
     - 70.1
     - 80.2
   * - ``ff_85c_1v62``
     - 60.1
     - 70.9
     - 83.3
   * - ``ff_m40c_1v98``
     - 69.8
     - 68.9
     - 82.8
   * - ``ss_m40c_1v62_rc_low``
     - 66.9
     - 66.5
     - 80.4
   * - ``ff_85c_1v98_rc_high``
     - 67.6
     - 73.3
     - 79.8
