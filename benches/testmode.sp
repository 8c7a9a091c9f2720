liamash testmode: whole core with its logic, tm changed once after reset (10 unless tm_code says)
.include "$ROOT/spice/liamash_core.spice"
.include "$ROOT/spice/liamash_logic_io.spice"
.model liamash_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/liamash_logic.vvp"] delay=400p

* 8 MHz clock; tm goes to tm_code after 12 clocks and holds to the end
.param period=125n
.param tm_code=2
.param tm1_level={vdd * floor(tm_code / 2)}
.param tm0_level={vdd * (tm_code - 2 * floor(tm_code / 2))}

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

* input pins at common mode, unused in this mode
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 500
rinn inn_src inn 500

vclk clk_src 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {8 * period} 0 {8 * period + 1n} {vdd})
rrst rst_src rst_n 1k
vtm1 tm1_src 0 pwl(0 0 {12.3 * period} 0 {12.3 * period + 1n} {tm1_level})
rtm1 tm1_src tm1 1k
vtm0 tm0_src 0 pwl(0 0 {12.3 * period} 0 {12.3 * period + 1n} {tm0_level})
rtm0 tm0_src tm0 1k
vtmcode tm_code 0 {tm_code}

xcore vdd 0 inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3 liamash_core
xlogic vddd 0 clk rst_n tm1 tm0 y1 t1 t2 t3 y1_out y2_out1 y2_out0 sel_in sel_zero sel_fs4
+ tdo tvalid liamash_logic_io

.control
set num_threads=1
* keep trtol at 7: an XSPICE device would cut it to 1 for the whole transient
set xtrtol=7
option klu
rusage time
save v(clk) v(tdo) v(tvalid) v(tm_code)
tran 1n 40u 0 5n
let clk = v(clk)
let tdo = v(tdo)
let tvalid = v(tvalid)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt clk tdo tvalid
let mode = v(tm_code)[0]
echo "tm_code = $&mode"
rusage time
.endc
.end
