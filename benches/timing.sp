liamash timing: stage bits against the rising clock edge and the logic's streams against the falling edge
.include "$ROOT/spice/liamash_core.spice"
.include "$ROOT/spice/liamash_logic_io.spice"
.model liamash_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/liamash_logic.vvp"] delay=400p

* a -3 dBFS tone near 31 kHz keeps every stage bit moving
.param period=125n
.param fin=31.25k
.param amplitude={0.5 * 0.6 * 10 ** (-3 / 20)}

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 {vdd}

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

vinp inp_src 0 sin({vcm} {amplitude} {fin})
vinn inn_src 0 sin({vcm} {-amplitude} {fin})
rinp inp_src inp 500
rinn inn_src inn 500

vclk clk_src 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {8 * period} 0 {8 * period + 1n} {vdd})
rrst rst_src rst_n 1k
rtm1 tm1 0 1k
rtm0 tm0 0 1k

xcore vdd 0 inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3 liamash_core
xlogic vddd 0 clk rst_n tm1 tm0 y1 t1 t2 t3 y1_out y2_out1 y2_out0 sel_in sel_zero sel_fs4
+ tdo tvalid liamash_logic_io

* the streams leave the macro into about 50 fF of routing and pad input
cy1out y1_out 0 50f
cy2out1 y2_out1 0 50f
cy2out0 y2_out0 0 50f

.control
set num_threads=1
* keep trtol at 7: an XSPICE device would cut it to 1 for the whole transient
set xtrtol=7
option klu
save v(clk) v(y1) v(t1) v(t2) v(t3) v(y1_out) v(y2_out1) v(y2_out0)
tran 0.1n 6.01u 0 0.5n
let clk = v(clk)
let y1 = v(y1)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let y1_out = v(y1_out)
let y2_out1 = v(y2_out1)
let y2_out0 = v(y2_out0)
set wr_singlescale
set wr_vecnames
wrdata timing.txt clk y1 t1 t2 t3 y1_out y2_out1 y2_out0
.endc
.end
