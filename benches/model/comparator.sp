liamash model comparator: thresholds and hysteresis of the stage-1 comparator and the flash
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
rclk clk_src clk 1k

* +-8 mV about the nominal threshold, up then down, 0.25 mV a clock
vramp ramp 0 pwl(0 -0.008 8u 0.008 16u -0.008)

* differential drive about a centre, through the integrator's node
.subckt ramp_drive ramp inp inn vcm vss centre=0
bp inp_src vss v = v(vcm) + 0.5 * ({centre} + v(ramp))
bn inn_src vss v = v(vcm) - 0.5 * ({centre} + v(ramp))
rp inp_src inp 10k
rn inn_src inn 10k
cp inp vss 300f
cn inn vss 300f
.ends ramp_drive

* two gate inputs on each output
.subckt load_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_inverter
.subckt comparator_load q qb vdd vss
xq1 q q1 vdd vss load_inverter
xq2 q q2 vdd vss load_inverter
xqb1 qb qb1 vdd vss load_inverter
xqb2 qb qb2 vdd vss load_inverter
.ends comparator_load

* the four comparators on their references as in the core
xladder vrefp vrefn tap8 tap9 tap12 tap15 tap16 0 liamash_ladder
xd1 ramp s1p s1n vcm 0 ramp_drive centre=0
xcmp1 vdd 0 s1p s1n vcm vcm clk q1 q1b liamash_comparator
xl1 q1 q1b vdd_load 0 comparator_load
xd2 ramp s2p s2n vcm 0 ramp_drive centre={-(vrefp - vrefn) / 3}
xflash1 vdd 0 s2p s2n tap8 tap16 clk q2 q2b liamash_comparator
xl2 q2 q2b vdd_load 0 comparator_load
xd3 ramp s3p s3n vcm 0 ramp_drive centre=0
xflash2 vdd 0 s3p s3n tap12 tap12 clk q3 q3b liamash_comparator
xl3 q3 q3b vdd_load 0 comparator_load
xd4 ramp s4p s4n vcm 0 ramp_drive centre={(vrefp - vrefn) / 3}
xflash3 vdd 0 s4p s4n tap16 tap8 clk q4 q4b liamash_comparator
xl4 q4 q4b vdd_load 0 comparator_load

.option reltol=1e-4 vntol=1e-7

.control
set num_threads=1
option klu
save vdd vrefp vrefn clk ramp q1 q2 q3 q4
tran 1n 16.1u
let vh = v(vdd)[0] / 2
let period = 125n
let step = 0.25m
let reference = (v(vrefp)[0] - v(vrefn)[0]) / 3
meas tran clk_first when v(clk)=$&vh rise=1
set failed = 0
foreach k 1 2 3 4
  let centre = 0
  if $k = 2
    let centre = -reference
  end
  if $k = 4
    let centre = reference
  end
  let up_flip = -1
  let down_flip = -1
  let up_input = -1
  let down_input = -1
  meas tran up_flip when v(q$k)=$&vh rise=1 td=300n
  meas tran down_flip when v(q$k)=$&vh fall=1 td=8.1u
  if up_flip < 300n or up_flip > 8u or down_flip < 8.1u or down_flip > 16u
    set failed = 1
  else
    * the ramp source, behind the input impedance, at the deciding clock edge
    let up_edge = clk_first + period * floor((up_flip - clk_first) / period)
    let down_edge = clk_first + period * floor((down_flip - clk_first) / period)
    meas tran up_input find v(ramp) at=$&up_edge
    meas tran down_input find v(ramp) at=$&down_edge
    let rising = centre + up_input - step / 2
    let falling = centre + down_input + step / 2
    let threshold = 1000 * (rising + falling) / 2
    let hysteresis = 1000 * (rising - falling)
    echo "threshold_mv_$k = $&threshold"
    echo "hysteresis_mv_$k = $&hysteresis"
  end
end
if $failed = 1
  echo "error: a comparator decision was not found"
end
.endc
.end
