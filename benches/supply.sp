liamash supply: supply current of each block of the core in normal operation, over 32 clocks
.include "$ROOT/spice/liamash_int1.spice"
.include "$ROOT/spice/liamash_int2.spice"
.include "$ROOT/spice/liamash_phase_gate.spice"

.param period=125n

* The instances of liamash_core sit at the top level here, so that .probe can put an ammeter in
* the supply pin of each. Their order is the core's.
xclk vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
xgatein vdd vss phi1d phi1db sel_in sel_inb phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd vss phi1d phi1db sel_zero sel_zerob phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd vss phi1d phi1db sel_fs4 sel_fs4b phi1d_fs4 phi1db_fs4 liamash_phase_gate
xint1 vdd vss inp inn tap15 tap9 vrefp vrefn vcm ibias1 y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmp1 vdd vss v1p v1n vcm vcm clkc y1 y1b liamash_comparator
xbias vdd vss ibias1 ibias2 liamash_bias
xladder vrefp vrefn tap8 tap9 tap12 tap15 tap16 vss liamash_ladder
xselin vdd vss sel_in sel_inb liamash_phase_inverter
xselzero vdd vss sel_zero sel_zerob liamash_phase_inverter
xselfs4 vdd vss sel_fs4 sel_fs4b liamash_phase_inverter
xint2 vdd vss v1p v1n vrefp vrefn vcm ibias2 y1 y1b t1 t2 t3
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n liamash_int2
xflash1 vdd vss v2p v2n tap8 tap16 clkc t1 t1b liamash_comparator
xflash2 vdd vss v2p v2n tap12 tap12 clkc t2 t2b liamash_comparator
xflash3 vdd vss v2p v2n tap16 tap8 clkc t3 t3b liamash_comparator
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
.probe i(xclk:1) i(xgatein:1) i(xgatezero:1) i(xgatefs4:1) i(xint1:1) i(xcmp1:1) i(xbias:1)
+ i(xselin:1) i(xselzero:1) i(xselfs4:1) i(xint2:1) i(xflash1:1) i(xflash2:1) i(xflash3:1)

vss vss 0 0
vdd vdd 0 pwl(0 0 1u {vdd})

* references from an external buffer with its decoupling
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 20
cvcm vcm 0 100p

* the input and clock of the idd bench
vinp inp_src 0 {vcm + 0.05}
vinn inn_src 0 {vcm - 0.05}
rinp inp_src inp 500
rinn inn_src inn 500
vclk clk_src 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 50
vselin sel_in_src 0 {vdd}
rselin sel_in_src sel_in 1k
rselzero sel_zero 0 1k
rselfs4 sel_fs4 0 1k
cy1 y1 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f

.control
set num_threads=1
option klu
tran 1n 6.01u 0 5n
meas tran supply_avg avg vdd#branch from=2u to=6u
meas tran vrefp_avg avg vrefp#branch from=2u to=6u
meas tran vrefn_avg avg vrefn#branch from=2u to=6u
meas tran vcm_avg avg vcm#branch from=2u to=6u
meas tran clock_avg avg xclk:vdd#branch from=2u to=6u
meas tran gatein_avg avg xgatein:vdd#branch from=2u to=6u
meas tran gatezero_avg avg xgatezero:vdd#branch from=2u to=6u
meas tran gatefs4_avg avg xgatefs4:vdd#branch from=2u to=6u
meas tran selin_avg avg xselin:vdd#branch from=2u to=6u
meas tran selzero_avg avg xselzero:vdd#branch from=2u to=6u
meas tran selfs4_avg avg xselfs4:vdd#branch from=2u to=6u
meas tran int1_avg avg xint1:vdd#branch from=2u to=6u
meas tran int2_avg avg xint2:vdd#branch from=2u to=6u
meas tran bias_avg avg xbias:vdd#branch from=2u to=6u
meas tran cmp1_avg avg xcmp1:vdd#branch from=2u to=6u
meas tran flash1_avg avg xflash1:vdd#branch from=2u to=6u
meas tran flash2_avg avg xflash2:vdd#branch from=2u to=6u
meas tran flash3_avg avg xflash3:vdd#branch from=2u to=6u
let supply_ua = -1e6 * supply_avg
let vrefp_ua = -1e6 * vrefp_avg
let vrefn_ua = -1e6 * vrefn_avg
let vcm_ua = -1e6 * vcm_avg
let clock_ua = 1e6 * clock_avg
let gating_ua = 1e6 * (gatein_avg + gatezero_avg + gatefs4_avg + selin_avg + selzero_avg + selfs4_avg)
let int1_ua = 1e6 * int1_avg
let int2_ua = 1e6 * int2_avg
let bias_ua = 1e6 * bias_avg
let comparators_ua = 1e6 * (cmp1_avg + flash1_avg + flash2_avg + flash3_avg)
let blocks_ua = clock_ua + gating_ua + int1_ua + int2_ua + bias_ua + comparators_ua
echo "supply_ua = $&supply_ua"
echo "clock_ua = $&clock_ua"
echo "gating_ua = $&gating_ua"
echo "int1_ua = $&int1_ua"
echo "int2_ua = $&int2_ua"
echo "bias_ua = $&bias_ua"
echo "comparators_ua = $&comparators_ua"
echo "blocks_ua = $&blocks_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "vcm_ua = $&vcm_ua"
.endc
.end
