DAC gate wells
==============

Each DAC gate of both stages is a liamash_tg unit (nfet_01v8 W 20 um, pfet_01v8 W 10 um) with one
terminal on vrefp or vrefn: xrefpp, xrefnp, xrefpn and xrefnn in liamash_int1, the Cb gates
xcbhp, xcblp, xcbhn and xcbln in liamash_int2, and xchp, xclp, xchn and xcln in each of the three
Cc elements, 20 gates in all. Their pmos wells were on vdd. The references, vcm and the input may
come up before the supply or after it. With the references up first, every p+ terminal on vrefp
is forward biased into its well by 1.2 V and every one on vrefn by 0.6 V, so the reference
buffer back-powers the dead supply through 20 junctions and latch-up becomes possible.

Failing case
------------

The powerup bench takes four operating points of the whole core: the supply at 0 V with the
references, vcm and the input at their values, and the supply at its value with the references,
vcm and the input at 0 V, each with the clock held low and high. Every pin is driven through the
source impedances of the idd bench (20 ohm on the references and vcm, 500 ohm on the input). The
row powerup_unpowered_current bounds the largest current into an unpowered pin at 1 uA. Before the
change, with liamash_int1 from its extraction (``signoff sim signoff/liamash.toml powerup --corner
tt,ss_cold,ff_hot``), the current into vdd with the references up was:

=========  =============  ===================
corner     into vdd (uA)  out of vrefp (uA)
=========  =============  ===================
tt         10382          11150
ss_cold    7105           8118
ff_hot     13986          13972
=========  =============  ===================

The clock level made no difference, since the clock generator is unpowered. In the power-up
transient of the vcmwell bench (schematic, from the run named under Results) the DAC gate
junctions carried 13421 uA together at ff_hot and 6813 uA at ss_cold. Each gate with a terminal
on vrefp took 1244 to 1311 uA at ff_hot, and each one on vrefn 77 to 133 uA.

Fix
---

The wells of all 20 DAC gates are now on vrefp, in the schematics and in the layout of
liamash_int1 (the well field of the four DAC gates in the sample rows of its layout script). A
DAC gate terminal meets only vrefp, vrefn, vcm and, in stage 1, the pins through the top plate
of Cs1, so no terminal rises above vrefp in normal operation or in either power-up order. A pin at
1.5 V in overload forward biases a stage-1 DAC gate by 0.3 V only, as it does the mid-rail gates.
With the well nearer the sources the body effect is smaller than with the well on vdd.

The switched well of stage 2 (the higher of vdd and vcm) was the other choice. While vdd is at
0 V that node sits at vcm, 0.3 V below vrefp, so the gates on vrefp would forward bias into it
and through it into the external vcm. On the schematic at ff_hot it gave 52.3 uA into vdd against
52.6 uA with vrefp and drew 2502 uA from vrefp against 2334 uA, so it brings nothing for that
junction.

The other pmos that meet a reference, vcm or a capacitor plate were read at the operating
points of both orders at ff_hot on the schematic: the stage-1 mid-rail gates (wells on vrefp), the
stage-2 mid-rail gates and the stage-2 well pair (switched well), and the common-mode switches and
the well pair of liamash_ota (its own switched well). None carried more than 1 nA of junction
current, and in the vcmwell transients none carries more than 0.17 uA, so none was changed.

Results
-------

With the wells on vrefp and liamash_int1 from its extraction (``signoff sim
signoff/liamash.toml powerup --corner tt,ss_cold,ff_hot``):

=========  ================  ==================  =====================  ==============
corner     leak_ua           into vdd, refs up   between powered pins   into vcm,
                                                 (uA)                   supply up (uA)
=========  ================  ==================  =====================  ==============
tt         8.08              8.08                1569                   0.0044
ss_cold    0.38              0.38                797                    0.00005
ff_hot     43.5              43.5                2316                   0.41
=========  ================  ==================  =====================  ==============

The current between powered pins flows while vdd is at 0 V, when every pmos gate sits at 0 V and
every pmos switch conducts. The DAC gates then join vrefp to vrefn through each top plate, and
the mid-rail gates join the plates to vcm and the pins. It is reported, not bounded.

The row still failed at tt and ff_hot. What remained flowed through liamash_ota, not through a
DAC gate. While vdd is at 0 V the common-mode switches hold each amplifier output near vcm, the
pmos cascodes pass that level to the fold nodes, and the drains of the folding sources MP1 and MP2
(pfet_01v8 64/6 um, wells on vdd) forward bias into the supply. Split by device at ff_hot
(schematic), MP1 and MP2 each carried 13.5 uA of junction current in OTA1 and 12.5 uA in OTA2. A
scratch copy with the wells of MP1 and MP2 on the amplifier's own switched well read 2.8 uA into
vdd, the rest being channel current of the same devices with their gates at 0 V. The note on the
amplifier current into an unpowered supply gives the change to the amplifier cell that mends it.

In the vcmwell bench (``make vcm-well``, schematic, revision 5335f60) the DAC gate junctions now
read at most 0.0136 uA at ff_hot, and the reference and supply currents at power-up are:

====================================================  ==============  ==============  ==============  ==============
figure (uA)                                           before,         after,          before,         after,
                                                      ``ss_cold``     ``ss_cold``     ``ff_hot``      ``ff_hot``
====================================================  ==============  ==============  ==============  ==============
peak drawn from vrefp, references first               7841            793             13471           2334
largest one-clock mean into vdd, references first     3569            -0.97           8672            26.5
peak DAC gate junction current, references first      6813            -8.6e-6         13421           0.0038
peak DAC gate junction current, supply first          -2.9e-5         -1.2e-5         -1.6e-4         -7.1e-5
====================================================  ==============  ==============  ==============  ==============

The figures before the change come from ``signoff sim corners/crossed.toml vcmwell --corner
ss_cold,ff_hot --schematic`` on a scratch copy of the same revision with the former netlists of
both integrators. The vrefp current that remains at power-up is the channel current between
powered pins described above, and it ends once the supply passes about 0.9 V.

The settle bench on the extraction (``signoff run signoff/liamash_int1.toml``) reads a settling
error of 0.036 % with the new wells, and that configuration ends SIGNOFF PASS. The loop copies of
the DAC gates in benches/ota.sp have their wells on vrefp as well.
