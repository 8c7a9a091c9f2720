liamash model settle: both integrators after the largest stage-1 step, phi2 held
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/liamash_int2.spice"
.include "$ROOT/spice/liamash_phase_gate.spice"

.param period=125n steps=2

vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
vcm vcm_src 0 {vcm}
rrefp refp_src vrefp 20
crefp vrefp 0 100p
rrefn refn_src vrefn 20
crefn vrefn 0 100p
rvcm vcm_src vcm 20
cvcm vcm 0 100p

* full-scale input, X = +1
vinp inp_src 0 {vcm + 0.3}
vinn inn_src 0 {vcm - 0.3}
rinp inp_src inp 1k
rinn inn_src inn 1k

* y1 = 1 (no net charge in stage 1) for two clocks, then y1 = 0 for the step
vy1 y1_src 0 pwl(0 {vdd} {steps * period + 5n} {vdd} {steps * period + 5.2n} 0)
vy1b y1b_src 0 pwl(0 0 {steps * period + 5n} 0 {steps * period + 5.2n} {vdd})
ry1 y1_src y1 1k
ry1b y1b_src y1b 1k

* 8 MHz up to the step, then phi2 held for 250 ns
vclk clk_src 0 pwl(0 {vdd}
+ {0.5 * period} {vdd} {0.5 * period + 200p} 0 {period} 0 {period + 200p} {vdd}
+ {1.5 * period} {vdd} {1.5 * period + 200p} 0 {2 * period} 0 {2 * period + 200p} {vdd}
+ {2.5 * period} {vdd} {2.5 * period + 200p} 0)
rclk clk_src clk 1k

xclock vdd 0 clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
xgatein vdd 0 phi1d phi1db vdd 0 phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd 0 phi1d phi1db 0 vdd phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd 0 phi1d phi1db 0 vdd phi1d_fs4 phi1db_fs4 liamash_phase_gate
xint1 vdd 0 inp inn vcm vcm vrefp vrefn vcm ibias1 y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmp1 vdd 0 v1p v1n vcm vcm clkc q1 q1b liamash_comparator
xbias vdd 0 ibias1 ibias2 liamash_bias

* stage 2 holds the code 1, so it steps by about 0.4 V in the same clock
vt1 t1 0 {vdd}
vt2 t2 0 0
vt3 t3 0 0
xint2 vdd 0 v1p v1n vrefp vrefn vcm ibias2 y1 y1b t1 t2 t3
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n liamash_int2
vtaplo taplo 0 {vcm - 0.1}
vtaphi taphi 0 {vcm + 0.1}
xflash1 vdd 0 v2p v2n taphi taplo clkc f1 f1b liamash_comparator
xflash2 vdd 0 v2p v2n vcm vcm clkc f2 f2b liamash_comparator
xflash3 vdd 0 v2p v2n taplo taphi clkc f3 f3b liamash_comparator

cwv1p v1p 0 10f
cwv1n v1n 0 10f
cwv2p v2p 0 10f
cwv2n v2n 0 10f
cwq q1 0 5f
cwqb q1b 0 5f

.ic v(v1p)=0.9 v(v1n)=0.9 v(v2p)=0.9 v(v2n)=0.9
+ v(xint1.sump)=0.9 v(xint1.sumn)=0.9 v(xint1.xota.vctrl)=0.95
+ v(xint2.sump)=0.9 v(xint2.sumn)=0.9 v(xint2.xota.vctrl)=0.95

* the tail is read down to 0.05% of a 0.3 V step
.option reltol=1e-4

.control
set num_threads=1
option klu
save phi2 phi2d v1p v1n v2p v2n xint1.sump xint1.sumn xint2.sump xint2.sumn
tran 0.2n 630n
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let x1 = v(xint1.sumn) - v(xint1.sump)
let x2 = v(xint2.sumn) - v(xint2.sump)
let phi2 = v(phi2)
let phi2d = v(phi2d)
set wr_singlescale
set wr_vecnames
wrdata settle.txt phi2 phi2d v1 v2 x1 x2
.endc
.end
