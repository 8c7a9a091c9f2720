.subckt liamash_int1 vdd vss inp inn fs4p fs4n vrefp vrefn vcm ibias y1
+ phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4
+ phi2 phi2b phi2d phi2db v1p v1n

* amplifier
xota vdd vss sump sumn v1p v1n vcm ibias phi1 phi1b phi2 phi2b liamash_ota

* dac select, vrefp on side p for y1 = 1
xdac vdd vss phi2d phi2db y1 selp selpb seln selnb liamash_dacdrv

* The gates near 0.9 V (pins, vcm, +FS/4, bottom plates and summing nodes)
* are one liamash_int1_tg each, of low-threshold devices, because standard
* devices are in weak inversion near vcm at ss_cold. Their pmos wells are on
* vrefp, which tops the input range: no well conducts at power-up, whether
* the references come up before the supply or after it, and a pin at 1.5 V
* in overload forward biases one by 0.3 V only. See doc/notes/int1-fs4-gate.rst and int1-vcm-wells.rst.

* The input selection is the sampling gate itself: one gate a source, each
* on its own gated copy of phi1d, so the input sees a single switch.

* Cu1 = 250 fF is an 11.03 um square (the model adds 0.15 um to each side).
* Cs1 is one unit and Ci1 four. The met3 bottom plate (c1) of Cs1 faces the
* sampled node and that of Ci1 the output, so no bottom plate sits on the
* summing node.

* side p
xinp topp inp phi1d_in phi1db_in vrefp vss liamash_int1_tg
xzerop topp vcm phi1d_zero phi1db_zero vrefp vss liamash_int1_tg
xfs4p topp fs4p phi1d_fs4 phi1db_fs4 vrefp vss liamash_int1_tg
* dac gates: wells on vrefp, which no terminal exceeds in either power-up order
xrefpp topp vrefp selp selpb vrefp vss liamash_tg
xrefnp topp vrefn seln selnb vrefp vss liamash_tg
xcs1p botp topp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmp botp vcm phi1 phi1b vrefp vss liamash_int1_tg
xsump botp sumn phi2 phi2b vrefp vss liamash_int1_tg
xci1p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* side n
xinn topn inn phi1d_in phi1db_in vrefp vss liamash_int1_tg
xzeron topn vcm phi1d_zero phi1db_zero vrefp vss liamash_int1_tg
xfs4n topn fs4n phi1d_fs4 phi1db_fs4 vrefp vss liamash_int1_tg
* dac gates: wells on vrefp, which no terminal exceeds in either power-up order
xrefpn topn vrefn selp selpb vrefp vss liamash_tg
xrefnn topn vrefp seln selnb vrefp vss liamash_tg
xcs1n botn topn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmn botn vcm phi1 phi1b vrefp vss liamash_int1_tg
xsumn botn sump phi2 phi2b vrefp vss liamash_int1_tg
xci1n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends liamash_int1

* mid-rail gate, one unit of 20/10 um
* The pmos is 0.35 um long, the shortest low-threshold pmos of the kit.
* At ss_cold (1.62 V, -40 C) the gate reads 0.70, 1.47 and 1.29 kohm at
* 0.825, 0.9 and 0.975 V with its well at 1.2 V, against 7.4, 21 and
* 6.3 kohm for the standard 20/10 gate with its well on vcm.
.subckt liamash_int1_tg a b en enb well vss
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xmp a enb b well sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
.ends liamash_int1_tg
