Stage-2 gate wells
==================

The mid-rail gates of liamash_int2 were first liamash_tg units (nmos 20 um, pmos 10 um, L =
0.15 um) with their wells on vcm, as in stage 1. In the power-up and overload runs of the whole
core, V1 and V2 reach 1.6 to 1.8 V, which forward biases the p+ junctions of the gates on Ca
into their wells and so into the external vcm. The vcmwell bench read peaks of 149, 110,
105 and 101 uA in xca1p, xca1n, xca2n and xca2p at ff_hot, and 0.4 to 0.7 uA in xcb0p/n and
xshare2p/n (``signoff sim corners/crossed.toml vcmwell --corner ss_cold,ff_hot --schematic -j 2``).

A standard pmos needs its well on vcm to conduct near 0.9 V at ss_cold. With the well on vdd the
unit reads 67 kohm at 0.9 V in ss_cold (scratch dc deck, 1.62 V, -40 C), against 21 kohm on vcm,
so a gate of standard devices on vdd would need several times the channel charge on V1. The
gates are now a low-threshold unit, nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 4/0.35. In the same
deck it reads 5.7 kohm at 0.9 V in ss_cold and at most 1.3 kohm at ff_hot, with about half the gate
area of the liamash_tg unit. Seen from V1 at 0.9 V in ss_cold, the gate presents 4.5 fF off and
8.2 fF on, against 21 fF and 33 fF.

A first attempt put these wells on vdd. The overload run was then clean, but at power-up vcm and the
references are on before the supply, and every gate terminal held at vcm drove its junction into
the unpowered vdd: 1525 uA of stage-2 well current at the start of the ff_hot run and 49 uA at
ss_cold. The wells now sit on a node of their own, which a pfet_01v8_lvt pair ties to vdd in
operation and to vcm while vdd is below vcm. The wells draw no dc current, so the pair is 1 um
wide.

The vcmwell bench reads the junction currents of the new devices under pfet_01v8_lvt, and the
ota bench copies the new gates into its loop networks with their wells on vdd.

Results
-------

Peak stage-2 well current, from the command above, before (liamash_tg units on vcm) and after
(low-threshold gates on the selected well):

========== ================ =============== =============== ==============
run        ss_cold before   ss_cold after   ff_hot before   ff_hot after
========== ================ =============== =============== ==============
power-up   0.0059 uA        1.1e-6 uA       419 uA          0.00093 uA
overload   0.070 uA         -1.2e-5 uA      91.8 uA         -3.1e-5 uA
========== ================ =============== =============== ==============

The Ca gates had also clamped V1 through their junctions. Without them V1 peaks at 1.72 V
against 1.66 V at ff_hot, so the vcm wells of stage 1 and of the OTA1 common-mode switches carry
more: 270 uA against 100 uA at power-up and 113 uA against 41 uA in overload for the OTA1
switches, and 68 uA against 41 uA in overload for the stage-1 gates (``python3 -m liamash.crossed
vcm-well --runs build/vcm-well`` on the runs above). Those wells are mended in their own blocks.

The low-threshold gates conduct while vdd ramps and the clock phases are not yet defined, so in
the first 0.6 us of the ramp more current passes from vrefp into vcm. Averaged over the first
0.7 us at ss_cold (a shortened copy of the vcmwell deck), vcm takes 152 uA against 36 uA, vrefp
gives 84 uA more and vrefn takes 40 uA less. The largest one-clock mean returned into vcm at
power-up rose from 69 to 282 uA at ss_cold and fell from 473 to 260 uA at ff_hot. Once vdd
passes about 1.1 V the current is as before.

The rows that hold stage 2 are below. The settle and sine benches simulate liamash_int1 from its
extraction, and the ota bench its own schematic loop copies.

========================================== ========== ==========
figure                                     before     after
========================================== ========== ==========
settling_error, ss_cold                    0.048 %    0.043 %
settling_error, ff_hot                     0.008 %    0.0068 %
OTA phase margin, worst of both, ss_cold   71.6 deg   73.7 deg
OTA phase margin, worst of both, ff_hot    71.6 deg   71.3 deg
CMFB phase margin, ss_cold                 78.3 deg   78.4 deg
CMFB phase margin, ff_hot                  82.1 deg   82.2 deg
function SNDR, ss_cold                     66.4 dB    65.9 dB
in-band HD3 of that record                 -73.2 dBc  -66.6 dBc
function SNDR, ff_hot                      68.4 dB    75.6 dB
in-band HD3 of that record                 -71.4 dBc  -81.2 dBc
========================================== ========== ==========

These come from ``signoff sim signoff/liamash.toml settle --corner ss_cold``, ``... ota --corner
ss_cold`` and ``... sine --corner ss_cold``, and the same at ff_hot. The figures before the
change are those of the CI run of revision f3e3f89.

The third harmonic at ss_cold rose by 6.6 dB while ff_hot gained 7 dB of SNDR. The third
harmonic of the ss_cold record is sensitive to small changes around the integrators (the note
Third harmonic at ss_cold records 13 dB between liamash_int1 as its schematic and as its
extraction), and the cause of this change is not established. It is not the load that the Ca
gates put on OTA1. A copy of the ss_cold deck that signoff wrote, with xca1p and xca1n at half
width (2 um devices) and read by liamash.sine_post, gave 65.8 dB with HD3 at -66.6 dBc. A copy
with the well tied straight to vdd, to rule out well bounce, did not finish its record in time.
