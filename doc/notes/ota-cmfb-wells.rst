Amplifier switch wells
======================

The pmos of the transmission gates in the common-mode feedback of liamash_ota had their wells
on vcm, which kept them conducting at 0.9 V in ss_cold. At power-up and in overload the outputs
reach 1.6 to 1.8 V, and the gates that touch them (XMW10 and XMW12) forward-biased their
drains into the well and so into the external vcm. The vcmwell bench read 441 and 325 uA in
XMW10 and XMW12 of OTA2 in overload at ff_hot and 669 uA at power-up, and 67 and 45 uA in
those of OTA1 (``make vcm-well``).

Wells on vdd were tried first. They end the current in overload, but the bench applies vcm
before the supply, and with vdd still at 0 V the sources of XMW2 and XMW4 on vcm drove 313 uA
each into the wells at ff_hot (``signoff sim corners/crossed.toml vcmwell --corner ff_hot
--schematic``).

The wells now sit on a local node held at the higher of vdd and vcm by two pmos of W 1 um and
L 0.5 um with their wells on the same node. XMV1 connects it to vdd with its gate on vcm, and
XMV2 connects it to vcm with its gate on vdd. Once the supply is up the node is at vdd and
XMV2 is off, so the gates see the same body bias as with wells on vdd. Before the supply the
node follows vcm, so no junction of a switch is forward biased. The outputs of OTA2 overshoot
vdd by up to 0.1 V at power-up in ff_hot, which is too little to forward-bias a junction.

With the body at vdd the gates are weaker near 0.9 V in ss_cold. On the extraction of
liamash_int1, benches/settle.sp at ss_cold read 0.106 % with the gates at their old size
(nmos 2 um, pmos 4 um), against 0.052 % with the wells on vcm and 0.1 % allowed. The gates are
now nmos 6 um and pmos 12 um, which read 0.062 % (scratch layouts of the same script, ``signoff
sim`` of the settle bench at ss_cold on each); nmos 4 um and pmos 8 um read 0.084 %.

The peak junction current of the amplifier switches, from the vcmwell bench (``signoff sim
corners/crossed.toml vcmwell --corner ss_cold,ff_hot --schematic``), is now below 0.02 uA in
both runs at both corners. The earlier figures are those of the crossed-corners document
(Crossed corners and mismatch, Current into vcm).

.. list-table::
   :header-rows: 1

   * - Run
     - OTA1 before (uA)
     - OTA2 before (uA)
     - OTA1 now (uA)
     - OTA2 now (uA)
   * - power-up, ss_cold
     - 0.0026
     - 0.73
     - below 0.0001
     - below 0.0001
   * - power-up, ff_hot
     - 100
     - 669
     - below 0.0001
     - 0.013
   * - overload, ss_cold
     - 0.030
     - 7.69
     - below 0.0001
     - below 0.0001
   * - overload, ff_hot
     - 40.7
     - 441
     - below 0.0001
     - 0.0002

With the larger gates the ota bench reads a common-mode phase margin of 78.7 deg at ss_cold
(``signoff sim corners/crossed.toml ota --corner ss_cold``), and the settle bench on the
extraction reads 0.062 % at ss_cold and 0.010 % at ff_hot (``signoff sim
signoff/liamash.toml settle --corner ss_cold,ff_hot``). The gates add about 60 fF to phi1b and
phi2b and 30 fF to phi1 and phi2 in each amplifier, which the 200 fF a phase of the clock
generator bench does not yet include.
