liamash idd: whole core in normal operation, mean supply current over 32 clocks
.include "$ROOT/spice/liamash_core.spice"

.param period=125n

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

* a small differential input through 500 ohm a side keeps both loops busy
vinp inp_src 0 {vcm + 0.05}
vinn inn_src 0 {vcm - 0.05}
rinp inp_src inp 500
rinn inn_src inn 500

vclk clk_src 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 50

* selects as the logic drives them in normal operation
vselin sel_in_src 0 {vdd}
rselin sel_in_src sel_in 1k
rselzero sel_zero 0 1k
rselfs4 sel_fs4 0 1k

xcore vdd 0 inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3 liamash_core

* logic inputs
cy1 y1 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f

.control
set num_threads=1
option klu
rusage time
save vdd#branch vrefp#branch vrefn#branch vcm#branch
tran 1n 6.01u 0 5n
meas tran supply_avg avg vdd#branch from=2u to=6u
meas tran vrefp_avg avg vrefp#branch from=2u to=6u
meas tran vrefn_avg avg vrefn#branch from=2u to=6u
meas tran vcm_avg avg vcm#branch from=2u to=6u
let supply_ua = -1e6 * supply_avg
let vrefp_ua = -1e6 * vrefp_avg
let vrefn_ua = -1e6 * vrefn_avg
let vcm_ua = -1e6 * vcm_avg
echo "supply_ua = $&supply_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "vcm_ua = $&vcm_ua"
rusage time
.endc
.end
