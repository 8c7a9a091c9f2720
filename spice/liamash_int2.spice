* liamash_int2: stage-2 integrator, a = 2, b = 0.5, c = 0.5 on Ci2 = 250 fF
* Cu2 = 41.7 fF is a 4.42 um square of cap_mim_m3_1: Ca 12, Cb 3, Cc 3 x 1, Ci2 6 units
* the MIM top plate (c0) faces the summing node, the met3 bottom plate the driven side

.subckt liamash_int2 vdd vss v1p v1n vrefp vrefn vcm ibias y1 y1b t1 t2 t3
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n

* amplifier, two thirds of the stage-1 bias from ibias
xota vdd vss sump sumn v2p v2n vcm ibias phi1 phi1b phi2 phi2b liamash_ota

* integration caps
xci2p sumn v2p sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=6
xci2n sump v2n sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=6

* well of the mid-rail gates, on vdd in operation and on vcm while vdd is
* below vcm, as vcm and the references come up before the supply
* the wells draw no dc current, so 1 um devices suffice
xwellvdd well vcm vdd well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwellvcm well vdd vcm well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* summing-side plates of Ca, Cb and Cc share one node a side
xshare1p sharep vcm phi1 phi1b well vss liamash_int2_gate
xshare2p sharep sumn phi2 phi2b well vss liamash_int2_gate
xshare1n sharen vcm phi1 phi1b well vss liamash_int2_gate
xshare2n sharen sump phi2 phi2b well vss liamash_int2_gate

* Ca samples v1 in phi1 and returns to vcm in phi2
xcap sharep capt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xcan sharen cant sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xca1p capt v1p phi1d phi1db well vss liamash_int2_gate
xca2p capt vcm phi2d phi2db well vss liamash_int2_gate
xca1n cant v1n phi1d phi1db well vss liamash_int2_gate
xca2n cant vcm phi2d phi2db well vss liamash_int2_gate

* Cb, the DAC of y1
xcbp sharep cbpt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=3
xcbn sharen cbnt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=3
xdrvb vdd vss phi2d phi2db y1 bselp bselpb bseln bselnb liamash_dacdrv
xcb0p cbpt vcm phi1d phi1db well vss liamash_int2_gate
* reference gates: wells on vrefp, since the switched well sits at vcm below vrefp while vdd is off
xcbhp cbpt vrefp bselp bselpb vrefp vss liamash_tg
xcblp cbpt vrefn bseln bselnb vrefp vss liamash_tg
xcb0n cbnt vcm phi1d phi1db well vss liamash_int2_gate
xcbhn cbnt vrefn bselp bselpb vrefp vss liamash_tg
xcbln cbnt vrefp bseln bselnb vrefp vss liamash_tg

* Cc, one element a thermometer bit
xcc1 vdd vss well vrefp vrefn vcm phi1d phi1db phi2d phi2db t1 sharep sharen liamash_int2_element
xcc2 vdd vss well vrefp vrefn vcm phi1d phi1db phi2d phi2db t2 sharep sharen liamash_int2_element
xcc3 vdd vss well vrefp vrefn vcm phi1d phi1db phi2d phi2db t3 sharep sharen liamash_int2_element

* wire loads
cwsp sump vss 5f
cwsn sumn vss 5f
cwbp sharep vss 8f
cwbn sharen vss 8f
cwap capt vss 3f
cwan cant vss 3f
cwcp cbpt vss 2f
cwcn cbnt vss 2f
.ends liamash_int2

.subckt liamash_int2_element vdd vss well vrefp vrefn vcm phi1d phi1db phi2d phi2db bit sharep sharen
xdrv vdd vss phi2d phi2db bit selp selpb seln selnb liamash_dacdrv
xccp sharep topp sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42
xccn sharen topn sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42
xc0p topp vcm phi1d phi1db well vss liamash_int2_gate
* reference gates: wells on vrefp, since the switched well sits at vcm below vrefp while vdd is off
xchp topp vrefp selp selpb vrefp vss liamash_tg
xclp topp vrefn seln selnb vrefp vss liamash_tg
xc0n topn vcm phi1d phi1db well vss liamash_int2_gate
xchn topn vrefn selp selpb vrefp vss liamash_tg
xcln topn vrefp seln selnb vrefp vss liamash_tg
cwtp topp vss 2f
cwtn topn vss 2f
.ends liamash_int2_element

* low-threshold mid-rail gate, since standard devices conduct near 0.9 V at
* ss_cold only on a well at vcm, which v1 and v2 near 1.8 V forward bias
.subckt liamash_int2_gate a b en enb well vss
* 5.7 kohm at 0.9 V in ss_cold, a quarter of liamash_tg on vcm, with half its gate area
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* pfet_01v8_lvt is 0.35 um or longer
xmp a enb b well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends liamash_int2_gate
