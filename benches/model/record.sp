liamash model record: whole core at a DC input from balance, y1 and t1..t3 every clock
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/liamash_core.spice"

.param period=125n
.param vin_dc=0

vdd vdd 0 {vdd}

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

* differential DC input through 500 ohm a side
vinp inp_src 0 {vcm + vin_dc / 2}
vinn inn_src 0 {vcm - vin_dc / 2}
rinp inp_src inp 500
rinn inn_src inn 500

* the first rising edge, and so the first decision, comes one period in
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

* both loops start at balance
.ic v(xcore.v1p)=0.9 v(xcore.v1n)=0.9 v(xcore.v2p)=0.9 v(xcore.v2n)=0.9
+ v(xcore.xint1.sump)=0.9 v(xcore.xint1.sumn)=0.9 v(xcore.xint1.xota.vctrl)=0.95
+ v(xcore.xint2.sump)=0.9 v(xcore.xint2.sumn)=0.9 v(xcore.xint2.xota.vctrl)=0.95

.control
set num_threads=1
option klu
rusage time
save clk y1 t1 t2 t3
tran 1n 34.125u 0 5n
let clk = v(clk)
let y1 = v(y1)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
set wr_singlescale
set wr_vecnames
wrdata record.txt clk y1 t1 t2 t3
rusage time
.endc
.end
