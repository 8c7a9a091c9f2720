* liamash_core: MASH 1-1 modulator, stage-1 and stage-2 integrators, four comparators,
* reference ladder, clock generator, bias and input mux

.include liamash_int1.spice
.include liamash_int2.spice

.subckt liamash_core vdd vss inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3

* clocks and bias
xclk vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
xbias vdd vss ibias1 ibias2 liamash_bias
xladder vrefp vrefn tap8 tap9 tap12 tap15 tap16 vss liamash_ladder

* input mux
xselin vdd vss sel_in sel_inb liamash_core_inverter
xselzero vdd vss sel_zero sel_zerob liamash_core_inverter
xselfs4 vdd vss sel_fs4 sel_fs4b liamash_core_inverter
xmuxinp inp xinp sel_in sel_inb vdd vss liamash_tg
xmuxzerop vcm xinp sel_zero sel_zerob vdd vss liamash_tg
xmuxfs4p tap15 xinp sel_fs4 sel_fs4b vdd vss liamash_tg
xmuxinn inn xinn sel_in sel_inb vdd vss liamash_tg
xmuxzeron vcm xinn sel_zero sel_zerob vdd vss liamash_tg
xmuxfs4n tap9 xinn sel_fs4 sel_fs4b vdd vss liamash_tg

* stage 1
xint1 vdd vss xinp xinn vrefp vrefn vcm ibias1 y1 y1b
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmp1 vdd vss v1p v1n vcm vcm clkc y1 y1b liamash_comparator

* stage 2
xint2 vdd vss v1p v1n vrefp vrefn vcm ibias2 y1 y1b t1 t2 t3
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n liamash_int2
xflash1 vdd vss v2p v2n tap8 tap16 clkc t1 t1b liamash_comparator
xflash2 vdd vss v2p v2n tap12 tap12 clkc t2 t2b liamash_comparator
xflash3 vdd vss v2p v2n tap16 tap8 clkc t3 t3b liamash_comparator

* wire loads
cwv1p v1p vss 10f
cwv1n v1n vss 10f
cwv2p v2p vss 10f
cwv2n v2n vss 10f
cwxp xinp vss 5f
cwxn xinn vss 5f
cwclkc clkc vss 10f
.ends liamash_core

* select complements for the mux gates
.subckt liamash_core_inverter vdd vss in out
* minimum devices, they only drive six gates
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends liamash_core_inverter
