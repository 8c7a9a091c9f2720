liamash_logic_io probe: tm = 10 with a fixed stream whose ideal code is 192

.include "$ROOT/spice/liamash_logic_io.spice"
.model liamash_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/liamash_logic.vvp"] delay=400p

vdd vdd 0 {vdd}

* clock rises at 10 ns + k 125 ns, the stream moves 5 ns after each rise
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
vrst rst_source 0 pwl(0 0 260n 0 260.2n {vdd})
vtm1 tm1_source 0 pwl(0 0 385n 0 385.2n {vdd})
vtm0 tm0_source 0 0

* one 8-clock period: y1 = 11011010 (5/8), y2 = 0 1 2 3 3 2 1 0, so every 256-clock sum is 192
vy1 y1_source 0 pwl(0 0 15n 0 15.2n {vdd} 140n {vdd} 140.2n {vdd} 265n {vdd} 265.2n 0 390n 0 390.2n {vdd}
+ 515n {vdd} 515.2n {vdd} 640n {vdd} 640.2n 0 765n 0 765.2n {vdd} 890n {vdd} 890.2n 0 1u 0) r=0
vt1 t1_source 0 pwl(0 0 15n 0 15.2n 0 140n 0 140.2n {vdd} 765n {vdd} 765.2n {vdd} 890n {vdd} 890.2n 0 1u 0) r=0
vt2 t2_source 0 pwl(0 0 265n 0 265.2n {vdd} 765n {vdd} 765.2n 0 1u 0) r=0
vt3 t3_source 0 pwl(0 0 390n 0 390.2n {vdd} 640n {vdd} 640.2n 0 1u 0) r=0

rclk clk_source clk 1k
rrst rst_source rst_n 1k
rtm1 tm1_source tm1 1k
rtm0 tm0_source tm0 1k
ry1 y1_source y1 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
cclk clk 0 5f
crst rst_n 0 5f
ctm1 tm1 0 5f
ctm0 tm0 0 5f
cy1 y1 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f

xlogic vdd 0 clk rst_n tm1 tm0 y1 t1 t2 t3 y1_out y2_out1 y2_out0 sel_in sel_zero sel_fs4 tdo tvalid liamash_logic_io

* the input mux and the bench load the outputs
cy1_out y1_out 0 10f
cy2_out1 y2_out1 0 10f
cy2_out0 y2_out0 0 10f
csel_in sel_in 0 20f
csel_zero sel_zero 0 20f
csel_fs4 sel_fs4 0 20f
ctdo tdo 0 10f
ctvalid tvalid 0 10f

.control
set num_threads=1
save v(vdd) v(tdo) v(tvalid) v(sel_fs4)
tran 1n 42.5u 0 10n
rusage time

* read tdo at each rising clock edge while tvalid is high, one frame only
linearize v(vdd) v(tdo) v(tvalid)
let half = v(vdd)[0] / 2
let code = 0
let bits = 0
let done = 0
let edge = 0
repeat 340
  let index = 11 + 125 * edge
  if done eq 0
    if v(tvalid)[index] gt half
      let bit = v(tdo)[index] gt half
      let code = 2 * code + bit
      let bits = bits + 1
    else
      if bits gt 0
        let done = 1
      end
    end
  end
  let edge = edge + 1
end
if code ge 32768
  let code = code - 65536
end
echo "code = $&code"
echo "bits = $&bits"
.endc
.end
