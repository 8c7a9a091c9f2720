liamash settle: stage-1 integrator, largest step, end of phi2 against a held phi2
.include "$ROOT/spice/liamash_int1.spice"
.include "$ROOT/spice/liamash_int2.spice"
.include "$ROOT/spice/liamash_phase_gate.spice"
.include "$ROOT/build/xschem/liamash_ota.spice"
.include "$ROOT/build/xschem/liamash_tg.spice"
.include "$ROOT/build/xschem/liamash_dacdrv.spice"
.include "$ROOT/build/xschem/liamash_comparator.spice"
.include "$ROOT/build/xschem/liamash_clockgen.spice"
.include "$ROOT/build/xschem/liamash_bias.spice"

.param period=125n steps=12

* Stage 1 as it sits in the core: bias, clock generator, the stage-1
* comparator, stage 2 on v1 and the flash comparators on clkc, references
* from an external buffer with its decoupling.
.subckt settle_stage vdd vss clk inp_src inn_src refp_src refn_src vcm_src y1 y1b v1p v1n
xbias vdd vss ibias1 ibias2 liamash_bias
xclock vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
rrefp refp_src vrefp 20
crefp vrefp vss 100p
rrefn refn_src vrefn 20
crefn vrefn vss 100p
rvcm vcm_src vcm 20
cvcm vcm vss 100p
rinp inp_src inp 1k
rinn inn_src inn 1k

* selection gates with the pins selected
xgatein vdd vss phi1d phi1db vdd vss phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd vss phi1d phi1db vss vdd phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd vss phi1d phi1db vss vdd phi1d_fs4 phi1db_fs4 liamash_phase_gate
* one line, so that signoff renames the inner nodes of the drawn integrator's extraction
xint1 vdd vss inp inn vcm vcm vrefp vrefn vcm ibias1 y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
.ic v(xint1.sump)=0.9 v(xint1.sumn)=0.9 v(xint1.xota.vctrl)=0.95
xcmp1 vdd vss v1p v1n vcm vcm clkc q1 q1b liamash_comparator

* stage 2 holds a middle code
vt1 t1 vss {vdd}
vt2 t2 vss 0
vt3 t3 vss 0
xint2 vdd vss v1p v1n vrefp vrefn vcm ibias2 y1 y1b t1 t2 t3
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n liamash_int2
vtaplo taplo vss {vcm - 0.1}
vtaphi taphi vss {vcm + 0.1}
xflash1 vdd vss v2p v2n taphi taplo clkc f1 f1b liamash_comparator
xflash2 vdd vss v2p v2n vcm vcm clkc f2 f2b liamash_comparator
xflash3 vdd vss v2p v2n taplo taphi clkc f3 f3b liamash_comparator

cwv1p v1p vss 10f
cwv1n v1n vss 10f
cwv2p v2p vss 10f
cwv2n v2n vss 10f
cwq q1 vss 5f
cwqb q1b vss 5f
.ends settle_stage

vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
vcm vcm_src 0 {vcm}

* full-scale input, X = +1
vinp inp_src 0 {vcm + 0.3}
vinn inn_src 0 {vcm - 0.3}

* y1 = 1 (no net charge) for the first clocks, then y1 = 0 for the step,
* changing 5 ns after the clock rises as the comparator latch would. The
* common-mode loops and the cascode bias leave the state forced by .ic over
* the first clocks, and the held copy would drift with them, so the step
* comes only after twelve clocks.
vy1 y1_src 0 pwl(0 {vdd} {steps * period + 5n} {vdd} {steps * period + 5.2n} 0)
vy1b y1b_src 0 pwl(0 0 {steps * period + 5n} 0 {steps * period + 5.2n} {vdd})
ry1a y1_src y1_a 1k
ry1ba y1b_src y1b_a 1k
ry1b y1_src y1_b 1k
ry1bb y1b_src y1b_b 1k

* Both clocks run at 8 MHz up to the step. Copy a then stays in phi1 and
* copy b keeps phi2 for 250 ns more.
vclka clka_src 0 pulse({vdd} 0 {0.5 * period} 200p 200p {0.5 * period - 200p} {period} {steps + 1})
* copy b: the same first clocks on a level that falls at the step and stays low
vclkb clkb_src clkb_hold pulse(0 {-vdd} {0.5 * period} 200p 200p {0.5 * period - 200p} {period} {steps})
vhold clkb_hold 0 pwl(0 {vdd} {(steps + 0.5) * period} {vdd} {(steps + 0.5) * period + 200p} 0)
rclka clka_src clka 1k
rclkb clkb_src clkb 1k

* copy b repeats copy a up to the step, so both see the same clock edges
xa vdd 0 clka inp_src inn_src refp_src refn_src vcm_src y1_a y1b_a v1pa v1na settle_stage
xb vdd 0 clkb inp_src inn_src refp_src refn_src vcm_src y1_b y1b_b v1pb v1nb settle_stage

* The common-mode feedback and the summing nodes have no dc path, so the
* operating point starts them where the loops hold them.
.ic v(v1pa)=0.9 v(v1na)=0.9 v(v1pb)=0.9 v(v1nb)=0.9
+ v(xa.v2p)=0.9 v(xa.v2n)=0.9 v(xb.v2p)=0.9 v(xb.v2n)=0.9
+ v(xa.xint2.sump)=0.9 v(xa.xint2.sumn)=0.9 v(xb.xint2.sump)=0.9 v(xb.xint2.sumn)=0.9
+ v(xa.xint2.xota.vctrl)=0.95 v(xb.xint2.xota.vctrl)=0.95

.tran 0.5n {(steps + 3) * period + 5n}

.control
set num_threads=1
save vdd v1pa v1na v1pb v1nb xa.phi2 xa.phi2d clka_src clkb_src
run
let vh = v(vdd)[0] / 2
let va = v(v1pa) - v(v1na)
let vb = v(v1pb) - v(v1nb)

* step clock: the last fall of clock b, then phi2d rises and phi2 falls
let clock_fall = -1
let clock_rise = -1
let phi2d_rise = -1
let phi2_fall = -1
let v_start = -1
let v_end = -1
let v_held = -1
meas tran clock_fall when v(clkb_src)=$&vh fall=last
meas tran clock_rise when v(clka_src)=$&vh rise=last
meas tran phi2d_rise when v(xa.phi2d)=$&vh rise=1 td=$&clock_fall
meas tran phi2_fall when v(xa.phi2)=$&vh fall=1 td=$&phi2d_rise

* read 0.5 ns ahead of the falling gate, whose edge couples into v1
let t_start = clock_fall - 0.5n
let t_read = phi2_fall - 0.5n
let t_held = time[length(time) - 1] - 10n
meas tran v_start find va at=$&t_start
meas tran v_end find va at=$&t_read
meas tran v_held find vb at=$&t_held

let step = v_held - v_start
let error = 100 * abs(v_end - v_held) / abs(step)
let window = 1e9 * (phi2_fall - phi2d_rise)
if clock_fall < 0 or phi2d_rise < clock_fall or phi2_fall < clock_rise - 1n or phi2_fall > clock_rise + 10n or abs(step) < 0.2
  echo "error: the step or its phase edges were not found"
else
  echo "error_pct = $&error"
  echo "window_ns = $&window"
  echo "step_v = $&step"
end
.endc
.end
