.subckt liamash_int1 vdd vss inp inn vrefp vrefn vcm ibias y1 y1b
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v1p v1n

* amplifier
xota vdd vss sump sumn v1p v1n vcm ibias phi1 phi1b phi2 phi2b liamash_ota

* dac select, vrefp on side p for y1 = 1
* y1b stays unused because the driver inverts y1 itself.
xdac vdd vss phi2d phi2db y1 selp selpb seln selnb liamash_dacdrv

* The switches that sit near 0.9 V (input, vcm and summing node) have their
* wells on vcm, because with the well on vdd their pmos does not conduct in
* ss_cold. The summing-node switch is two gates in parallel, since the
* summing node drops to about 0.78 V at the start of phi2, where only the
* nmos conducts.

* Cu1 = 250 fF is an 11.03 um square (the model adds 0.15 um to each side).
* Cs1 is one unit and Ci1 four. The bottom plate (c1) of Cs1 faces the
* switched node and that of Ci1 the output.

* side p
xinp topp inp phi1d phi1db vcm vss liamash_tg
xrefpp topp vrefp selp selpb vdd vss liamash_tg
xrefnp topp vrefn seln selnb vdd vss liamash_tg
xcs1p topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmp botp vcm phi1 phi1b vcm vss liamash_tg
xsum1p botp sumn phi2 phi2b vcm vss liamash_tg
xsum2p botp sumn phi2 phi2b vcm vss liamash_tg
xci1p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* side n
xinn topn inn phi1d phi1db vcm vss liamash_tg
xrefpn topn vrefn selp selpb vdd vss liamash_tg
xrefnn topn vrefp seln selnb vdd vss liamash_tg
xcs1n topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmn botn vcm phi1 phi1b vcm vss liamash_tg
xsum1n botn sump phi2 phi2b vcm vss liamash_tg
xsum2n botn sump phi2 phi2b vcm vss liamash_tg
xci1n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire loads
cwsump sump vss 5f
cwsumn sumn vss 5f
cwtopp topp vss 3f
cwtopn topn vss 3f
cwbotp botp vss 3f
cwbotn botn vss 3f
cwselp selp vss 3f
cwseln seln vss 3f
cwselpb selpb vss 3f
cwselnb selnb vss 3f
.ends liamash_int1
