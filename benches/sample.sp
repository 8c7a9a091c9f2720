liamash sample: stage-1 input error at +FS/4 and at three pin levels of each sign
.include "$ROOT/spice/liamash_core.spice"

* Seven segments of 30 clocks after 16 start-up clocks: +FS/4 from the
* ladder taps, then the pins at +-0.125, +-0.375 and +-0.625 FS. Inputs and
* selects change 20 ns into phi2, after the sampling gates have opened, so
* that the last sample of a segment is not taken on a moving input.
.param period=125n settle=6 span=24 first=16
.param length={settle + span}
.param fs={vrefp - vrefn}

vdd vdd 0 pwl(0 0 100n {vdd})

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

* pin levels through 500 ohm a side
.param s1={(first + length) * period + period / 2 + 20n}
.param s2={s1 + length * period} s3={s2 + length * period} s4={s3 + length * period}
.param s5={s4 + length * period} s6={s5 + length * period}
vdiff diff 0 pwl(0 0 {s1} 0 {s1 + 1n} {0.125 * fs} {s2} {0.125 * fs} {s2 + 1n} {-0.125 * fs}
+ {s3} {-0.125 * fs} {s3 + 1n} {0.375 * fs} {s4} {0.375 * fs} {s4 + 1n} {-0.375 * fs}
+ {s5} {-0.375 * fs} {s5 + 1n} {0.625 * fs} {s6} {0.625 * fs} {s6 + 1n} {-0.625 * fs})
binp inp_src 0 v = {vcm} + v(diff) / 2
binn inn_src 0 v = {vcm} - v(diff) / 2
rinp inp_src inp 500
rinn inn_src inn 500

vclk clk_src 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 50

* +FS/4 in the first segment, the pins after it
vselin sel_in_src 0 pwl(0 0 {s1} 0 {s1 + 1n} {vdd})
vselfs4 sel_fs4_src 0 pwl(0 {vdd} {s1} {vdd} {s1 + 1n} 0)
rselin sel_in_src sel_in 1k
rselfs4 sel_fs4_src sel_fs4 1k
rselzero sel_zero 0 1k

xcore vdd 0 inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3 liamash_core

* logic inputs
cy1 y1 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f

* The common-mode feedback and the summing nodes have no dc path, so the
* operating point starts them where the loops hold them. The control node
* of OTA1 is left free, because its name inside the core differs between
* the schematic and the extraction, and the 16 start-up clocks settle it.
.ic v(xcore.v1p)=0.9 v(xcore.v1n)=0.9 v(xcore.v2p)=0.9 v(xcore.v2n)=0.9
+ v(xcore.xint1.sump)=0.9 v(xcore.xint1.sumn)=0.9 v(xcore.xint2.sump)=0.9 v(xcore.xint2.sumn)=0.9
+ v(xcore.xint2.xota.vctrl)=0.95

.control
set num_threads=1
* Sparse 1.3, not KLU: with KLU this deck took 17 times the Newton iterations
* in its first microsecond at ff_hot (note "Cost of the sample bench")
save vdd clk y1 vrefp_src vrefn_src xcore.v1p xcore.v1n xcore.phi1 xcore.phi2 xcore.phi1d_fs4 xcore.phi1d_in
tran 1n 28.5u 0 5n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let v1 = v(xcore.v1p) - v(xcore.v1n)
let period = 125n
let g1 = 0.25
let fs = v(vrefp_src)[0] - v(vrefn_src)[0]
let settle = 6
let span = 24
let length = settle + span

* Each clock k takes the bit decided on v1 at the end of the last phi2
* and adds g1 (x - y1) to v1, so over span clocks
* x = (sum of y1 + (v1 end - v1 start) / (g1 fs)) / span, without
* quantization error. v1 is read at the clock edge, before phi2 opens.
let ideal = vector(7)
let ideal[0] = 0.25
let ideal[1] = 0.125
let ideal[2] = -0.125
let ideal[3] = 0.375
let ideal[4] = -0.375
let ideal[5] = 0.625
let ideal[6] = -0.625
let error = vector(7)
let segment = 0
set failed = 0
while segment < 7
  let start = 16 + segment * length + settle
  let t_start = (start + 1) * period
  meas tran v_start find v1 at=$&t_start
  let total = 0
  let k = start
  while k < start + span
    let t_bit = (k + 1) * period + 100n
    meas tran bit find v(y1) at=$&t_bit
    if bit > 0.9 * vh * 2 or bit < 0.1 * vh * 2
      let total = total + 2 * (bit gt vh) - 1
    else
      set failed = 1
    end
    let k = k + 1
  end
  let t_end = (start + span + 1) * period
  meas tran v_end find v1 at=$&t_end
  let measured = (total + (v_end - v_start) / (g1 * fs)) / span
  let error[segment] = 100 * (measured - ideal[segment])
  let segment = segment + 1
end

* gated phases: phi1 must open first, and neither gated phase may overlap
* phi2, read on clock 28 for the +FS/4 gate and clock 58 for the pin gate
let lag = vector(2)
let gap = vector(2)
let g = 0
foreach gated phi1d_fs4 phi1d_in
  let t0 = (29 + 30 * g) * period
  let t_after = t0 + period
  meas tran phi2_fall when v(xcore.phi2)=$&vh fall=1 td=$&t0
  meas tran gate_rise when v(xcore.$gated)=$&vh rise=1 td=$&t0
  meas tran phi1_fall when v(xcore.phi1)=$&vh fall=1 td=$&t0
  meas tran gate_fall when v(xcore.$gated)=$&vh fall=1 td=$&t0
  meas tran phi2_rise when v(xcore.phi2)=$&vh rise=1 td=$&t0
  if gate_fall > t_after or phi2_rise > t_after
    set failed = 1
  end
  let lag[g] = 1e9 * (gate_fall - phi1_fall)
  let gap[g] = 1e9 * (gate_rise - phi2_fall)
  if phi2_rise - gate_fall < gate_rise - phi2_fall
    let gap[g] = 1e9 * (phi2_rise - gate_fall)
  end
  let g = g + 1
end

if $failed = 1
  echo "error: y1 was not at a logic level at a read, or a phase edge was not found"
else
  let worst = vecmax(abs(error))
  let e0 = error[0]
  let e1 = error[1]
  let e2 = error[2]
  let e3 = error[3]
  let e4 = error[4]
  let e5 = error[5]
  let e6 = error[6]
  let fs4_code_error = e0 / 0.25
  echo "fs4_error_pct = $&e0"
  echo "fs4_code_error_pct = $&fs4_code_error"
  echo "pin_p0125_error_pct = $&e1"
  echo "pin_n0125_error_pct = $&e2"
  echo "pin_p0375_error_pct = $&e3"
  echo "pin_n0375_error_pct = $&e4"
  echo "pin_p0625_error_pct = $&e5"
  echo "pin_n0625_error_pct = $&e6"
  echo "input_error_pct = $&worst"
  let lag_min = vecmin(lag)
  let gap_min = vecmin(gap)
  echo "gated_lag_ns = $&lag_min"
  echo "gated_gap_ns = $&gap_min"
end
.endc
.end
