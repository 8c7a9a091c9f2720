* liamash_core: MASH 1-1 modulator, stage-1 and stage-2 integrators, four comparators,
* reference ladder, clock generator, bias and the select gating of the sampling phase

.include liamash_int1.spice
.include liamash_int2.spice
.include liamash_phase_gate.spice

.subckt liamash_core vdd vss inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3

* clock generator and the gated phases of stage 1
* The first instances repeat those of the offset bench, so a mismatch sample
* draws the same devices of stage 1 in both benches.
xclk vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
xgatein vdd vss phi1d phi1db sel_in sel_inb phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd vss phi1d phi1db sel_zero sel_zerob phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd vss phi1d phi1db sel_fs4 sel_fs4b phi1d_fs4 phi1db_fs4 liamash_phase_gate

* stage 1
* one line, so that signoff renames the inner nodes of the drawn integrator's extraction
xint1 vdd vss inp inn tap15 tap9 vrefp vrefn vcm ibias1 y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmp1 vdd vss v1p v1n vcm vcm clkc y1 y1b liamash_comparator

* bias and ladder
xbias vdd vss ibias1 ibias2 liamash_bias
xladder vrefp vrefn tap8 tap9 tap12 tap15 tap16 vss liamash_ladder

* select inverters for the gated phases
* The selects change on the falling clock edge, while phi1d is low, so a
* gated phase never carries a short pulse.
xselin vdd vss sel_in sel_inb liamash_phase_inverter
xselzero vdd vss sel_zero sel_zerob liamash_phase_inverter
xselfs4 vdd vss sel_fs4 sel_fs4b liamash_phase_inverter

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
cwgin phi1d_in vss 10f
cwgbin phi1db_in vss 10f
cwgzero phi1d_zero vss 5f
cwgbzero phi1db_zero vss 5f
cwgfs4 phi1d_fs4 vss 5f
cwgbfs4 phi1db_fs4 vss 5f
cwclkc clkc vss 10f
.ends liamash_core
