liamash model gain: both integrators integrate a level a clock and hold it for two
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/liamash_int2.spice"
.include "$ROOT/spice/liamash_phase_gate.spice"

.param period=125n

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* The first instances repeat those of the offset bench, so a mismatch sample
* draws the same stage-1 devices here.
vclk clk_src 0 pulse({vdd} 0 {period / 2} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 1k
xclock vdd 0 clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
xgatein vdd 0 phi1d phi1db vdd 0 phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd 0 phi1d phi1db 0 vdd phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd 0 phi1d phi1db 0 vdd phi1d_fs4 phi1db_fs4 liamash_phase_gate
xint1 vdd 0 xp xn vcm vcm vcm vcm vcm ibias1 y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmp1 vdd 0 v1p v1n vcm vcm clkc q1 q1b liamash_comparator
xbias vdd 0 ibias1 ibias2 liamash_bias

* The pins of int1 move by at most 0.4 V a clock, since its vrefp, the well
* of the mid-rail gates, is on vcm here.
vx x 0 pwl(0 0 {9 * period + 5n} 0 {9 * period + 5.2n} 0.4 {10 * period + 5n} 0.4 {10 * period + 5.2n} 0
+ {12 * period + 5n} 0 {12 * period + 5.2n} 0.4 {13 * period + 5n} 0.4 {13 * period + 5.2n} 0
+ {15 * period + 5n} 0 {15 * period + 5.2n} 0.4 {16 * period + 5n} 0.4 {16 * period + 5.2n} 0
+ {18 * period + 5n} 0 {18 * period + 5.2n} -0.4 {22 * period + 5n} -0.4 {22 * period + 5.2n} 0
+ {24 * period + 5n} 0 {24 * period + 5.2n} -0.4 {25 * period + 5n} -0.4 {25 * period + 5.2n} 0
+ {27 * period + 5n} 0 {27 * period + 5.2n} -0.4 {28 * period + 5n} -0.4 {28 * period + 5.2n} 0)

* stage 1 with its dac on vcm
bxp xp_src 0 v = {vcm} + v(x) / 2
bxn xn_src 0 v = {vcm} - v(x) / 2
rxp xp_src xp 1k
rxn xn_src xn 1k
ry1 y1 0 1k
cwv1p v1p 0 10f
cwv1n v1n 0 10f
cwq q1 0 5f
cwqb q1b 0 5f

* stage 2 at two thirds of the bias, its references on vcm so that its dacs add no charge
bwp wp_src 0 v = {vcm} + v(x) / 12
bwn wn_src 0 v = {vcm} - v(x) / 12
rwp wp_src wp 1k
rwn wn_src wn 1k
xint2 vdd 0 wp wn vcm vcm vcm ibias2 0 vdd 0 0 0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n liamash_int2
cwv2p v2p 0 10f
cwv2n v2n 0 10f

.ic v(v1p)=0.9 v(v1n)=0.9 v(xint1.sump)=0.9 v(xint1.sumn)=0.9 v(xint1.xota.vctrl)=0.95
.ic v(v2p)=0.9 v(v2n)=0.9 v(xint2.sump)=0.9 v(xint2.sumn)=0.9 v(xint2.xota.vctrl)=0.95

* the summing-node error at 0.1 V is about 30 uV
.option reltol=1e-4

.control
set num_threads=1
option klu
save phi2 v1p v1n v2p v2n xint1.sump xint1.sumn xint2.sump xint2.sumn
tran 1n 3.76u
let v1 = v(v1p) - v(v1n)
let err1 = v(xint1.sump) - v(xint1.sumn)
let v2 = v(v2p) - v(v2n)
let err2 = v(xint2.sump) - v(xint2.sumn)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
wrdata gain.txt phi2 v1 err1 v2 err2
.endc
.end
