.subckt liamash_int1 vdd vss inp inn fs4p fs4n vrefp vrefn vcm ibias y1
+ phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4
+ phi2 phi2b phi2d phi2db v1p v1n

* amplifier
xota vdd vss sump sumn v1p v1n vcm ibias phi1 phi1b phi2 phi2b liamash_ota

* dac select, vrefp on side p for y1 = 1
xdac vdd vss phi2d phi2db y1 selp selpb seln selnb liamash_dacdrv

* The switches that sit near 0.9 V (input, vcm and summing node) have their
* wells on vcm, because with the well on vdd their pmos does not conduct in
* ss_cold. The summing-node switch is two gates in parallel, since the
* summing node drops to about 0.78 V at the start of phi2, where only the
* nmos conducts.

* The input selection is the sampling gate itself: one gate a source, each
* on its own gated copy of phi1d, so the input sees a single switch. The vcm
* gate stays at one unit, because every opening leaves half its channel
* charge on the source. The +FS/4 gate has three units: with one, tap 9 at
* 0.825 V is sampled in weak inversion at ss_cold and the gain code reads
* 2.9% low, while three read 1.4% low and a fourth unit gains nothing.
* See doc/notes/int1-fs4-gate.rst.

* Cu1 = 250 fF is an 11.03 um square (the model adds 0.15 um to each side).
* Cs1 is one unit and Ci1 four. The met3 bottom plate (c1) of Cs1 faces the
* sampled node and that of Ci1 the output, so no bottom plate sits on the
* summing node.

* side p
* pin gate: four units, 80/40 um
xinp1 topp inp phi1d_in phi1db_in vcm vss liamash_tg
xinp2 topp inp phi1d_in phi1db_in vcm vss liamash_tg
xinp3 topp inp phi1d_in phi1db_in vcm vss liamash_tg
xinp4 topp inp phi1d_in phi1db_in vcm vss liamash_tg
xzerop topp vcm phi1d_zero phi1db_zero vcm vss liamash_tg
* +FS/4 gate: three units, 60/30 um
xfs4p1 topp fs4p phi1d_fs4 phi1db_fs4 vcm vss liamash_tg
xfs4p2 topp fs4p phi1d_fs4 phi1db_fs4 vcm vss liamash_tg
xfs4p3 topp fs4p phi1d_fs4 phi1db_fs4 vcm vss liamash_tg
xrefpp topp vrefp selp selpb vdd vss liamash_tg
xrefnp topp vrefn seln selnb vdd vss liamash_tg
xcs1p botp topp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmp botp vcm phi1 phi1b vcm vss liamash_tg
xsum1p botp sumn phi2 phi2b vcm vss liamash_tg
xsum2p botp sumn phi2 phi2b vcm vss liamash_tg
xci1p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4p sumn v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* side n
xinn1 topn inn phi1d_in phi1db_in vcm vss liamash_tg
xinn2 topn inn phi1d_in phi1db_in vcm vss liamash_tg
xinn3 topn inn phi1d_in phi1db_in vcm vss liamash_tg
xinn4 topn inn phi1d_in phi1db_in vcm vss liamash_tg
xzeron topn vcm phi1d_zero phi1db_zero vcm vss liamash_tg
* +FS/4 gate: three units, 60/30 um
xfs4n1 topn fs4n phi1d_fs4 phi1db_fs4 vcm vss liamash_tg
xfs4n2 topn fs4n phi1d_fs4 phi1db_fs4 vcm vss liamash_tg
xfs4n3 topn fs4n phi1d_fs4 phi1db_fs4 vcm vss liamash_tg
xrefpn topn vrefn selp selpb vdd vss liamash_tg
xrefnn topn vrefp seln selnb vdd vss liamash_tg
xcs1n botn topn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmn botn vcm phi1 phi1b vcm vss liamash_tg
xsum1n botn sump phi2 phi2b vcm vss liamash_tg
xsum2n botn sump phi2 phi2b vcm vss liamash_tg
xci1n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4n sump v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends liamash_int1
