comparator threshold ramps and decision time at the flash reference

.param vmid=0.2 ramp=1 low=0 high=0

* stage1=1 puts the ladder ends on vcm, so both references sit at vcm and
* the threshold at zero, as for the stage-1 comparator
.param stage1=0

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vrp vrefp 0 {stage1 ? vcm : vrefp}
vrn vrefn 0 {stage1 ? vcm : vrefn}
xladder vrefp vrefn tap8 tap9 tap12 tap15 tap16 0 liamash_ladder

vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
rclk clk_src clk 1k

* differential control: centre, +-16 mV ramp up then down, square wave for the decision time
vcentre diff_a 0 {stage1 ? 0 : vmid}
vramp diff_b diff_a pwl(0 {-0.016*ramp} 16u {0.016*ramp} 32u {-0.016*ramp})
vsquare diff diff_b pulse({low} {high} 100n 1n 1n 124n 250n)
bp inp_src 0 v = {vcm} + 0.5 * v(diff)
bn inn_src 0 v = {vcm} - 0.5 * v(diff)
* integrator output: its node capacitance absorbs the kick, its loop restores it in a few ns
rp inp_src inp 10k
rn inn_src inn 10k
cp inp 0 300f
cn inn 0 300f

xdut vdd 0 inp inn tap16 tap8 clk q qb liamash_comparator

* two gate inputs on each output
.subckt load_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xq1 q q1 vdd_load 0 load_inverter
xq2 q q2 vdd_load 0 load_inverter
xqb1 qb qb1 vdd_load 0 load_inverter
xqb2 qb qb2 vdd_load 0 load_inverter

.option reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set failed = 0
save vdd vrefp vrefn clk q diff vdd#branch vrp#branch

* thresholds from a slow ramp in each direction, 0.25 mV a clock
tran 1n 32.1u
let vh = v(vdd)[0] / 2
let period = 125n
let step = 0.25m
meas tran clk_first when v(clk)=$&vh rise=1
meas tran up_flip when v(q)=$&vh rise=1 td=300n
meas tran down_flip when v(q)=$&vh fall=1 td=16.1u
if up_flip > 16u or down_flip > 32u
  set failed = 1
end
let up_edge = clk_first + period * floor((up_flip - clk_first) / period)
let down_edge = clk_first + period * floor((down_flip - clk_first) / period)

* source voltages, behind the input impedance, against the unloaded ladder ratio
let reference = (v(vrefp)[0] - v(vrefn)[0]) / 3
meas tran up_input find v(diff) at=$&up_edge
meas tran down_input find v(diff) at=$&down_edge

* the threshold lies within half a step of the deciding sample
let rising_threshold = up_input - step / 2
let falling_threshold = down_input + step / 2
let offset = 1000 * ((rising_threshold + falling_threshold) / 2 - reference)
let hysteresis = 1000 * abs(rising_threshold - falling_threshold)
let high = rising_threshold + 1m
let low = falling_threshold - 1m
meas tran ladder avg vrp#branch from=1u to=31u
let ladder_current = -1e6 * ladder
set offset_value = "$&offset"
set hysteresis_value = "$&hysteresis"
set ladder_value = "$&ladder_current"

* 1 mV past the threshold that follows each previous decision, alternating every clock
alterparam vmid = 0
alterparam ramp = 0
alterparam low = $&low
alterparam high = $&high
reset
tran 1n 1.3u
let vh = v(vdd)[0] / 2
let period = 125n
meas tran clk_first when v(clk)=$&vh rise=1
meas tran q_rise when v(q)=$&vh rise=2 td=300n
meas tran q_fall when v(q)=$&vh fall=2 td=300n
let rise_delay = q_rise - clk_first - period * floor((q_rise - clk_first) / period)
let fall_delay = q_fall - clk_first - period * floor((q_fall - clk_first) / period)
if q_rise > 1.3u or q_fall > 1.3u
  set failed = 1
end
let delays = vector(2)
let delays[0] = rise_delay
let delays[1] = fall_delay
let decision = 1e9 * vecmax(delays)
meas tran supply avg vdd#branch from=385.1n to=1135.1n
let current = -1e6 * supply

if $failed = 0
  echo "offset_mv = $offset_value"
  echo "hysteresis_mv = $hysteresis_value"
  echo "decision_ns = $&decision"
  echo "comparator_idd_ua = $&current"
  echo "ladder_ua = $ladder_value"
else
  echo "error: a comparator decision was not found"
end
.endc
.end
