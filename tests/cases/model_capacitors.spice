* stage-2 capacitors in the form of liamash_int2
.subckt liamash_int2 vdd vss sump sumn v2p v2n
xci2p sumn v2p sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=6
xcap sharep capt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xcbp sharep cbpt sky130_fd_pr__cap_mim_m3_1
+ w=4.42 l=4.42 m=3
* xcx sharep capt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
.ends liamash_int2
.subckt other a b
xcap sharep capt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
.ends other
