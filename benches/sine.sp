liamash sine: whole core with its logic, a tone at level_dbfs (-3 dBFS), 5 cycles in 1024 clocks
.include "$ROOT/spice/liamash_core.spice"
.include "$ROOT/spice/liamash_logic_io.spice"
.model liamash_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/liamash_logic.vvp"] delay=400p

* 8 MHz clock; the record starts after 8 start-up and 16 flush clocks (--flush 24)
* 5 cycles in 1024 clocks put the tone at 39.1 kHz, so HD2 and HD3 fall in band
.param period=125n
.param fin={5 / (1024 * period)}
.param level_dbfs=-3
.param level={level_dbfs}
.param amplitude={0.5 * 0.6 * 10 ** (level / 20)}

* supplies, the logic's apart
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

* differential tone through 500 ohm a side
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

.control
set num_threads=1
* keep trtol at 7: an XSPICE device would cut it to 1 for the whole transient
set xtrtol=7
option klu
rusage time
save v(clk) v(y1_out) v(y2_out1) v(y2_out0)
tran 1n 131.3u 0 5n
let clk = v(clk)
let y1_out = v(y1_out)
let y2_out1 = v(y2_out1)
let y2_out0 = v(y2_out0)
set wr_singlescale
set wr_vecnames
wrdata sine.txt clk y1_out y2_out1 y2_out0
rusage time
.endc
.end
