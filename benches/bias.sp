liamash_bias start-up from 1 us and 100 us supply ramps, output currents and supply current

vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})

xfast vdd_fast 0 ibias1_fast ibias2_fast liamash_bias
xslow vdd_slow 0 ibias1_slow ibias2_slow liamash_bias

* ota ibias pins
vsense1_fast ibias1_fast load1_fast 0
vsense2_fast ibias2_fast load2_fast 0
vsense1_slow ibias1_slow load1_slow 0
vsense2_slow ibias2_slow load2_slow 0
xload1_fast load1_fast load1_fast 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload2_fast load2_fast load2_fast 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload1_slow load1_slow load1_slow 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload2_slow load2_slow load2_slow 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) vfast#branch vsense1_fast#branch vsense2_fast#branch vsense1_slow#branch
tran 5n 130u 0 50n

* ibias1 copies the reference branch 1:1, so half of its 5 uA design value marks a running core.
* the post script takes the worse ramp as startup_us
* each time is the first sample that meets its condition, found as a minimum: a condition never met gives 1 s
let half = 2.5e-6
let last = length(time) - 1
foreach ramp fast slow
  let level = 0.9 * v(vdd_$ramp)[last]
  let t90 = vecmin(time + (v(vdd_$ramp) lt level))
  let started = vecmin(time + (1 - (i(vsense1_$ramp) ge half) * (time ge t90)))
  let delay = (started - t90) * 1e6
  if delay gt 1000
    let delay = 1000
  end
  echo "startup_us_$ramp = $&delay"
end

let ibias1_ua = i(vsense1_fast)[last] * 1e6
let ibias2_ua = i(vsense2_fast)[last] * 1e6
let bias_idd_ua = -vfast#branch[last] * 1e6
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "bias_idd_ua = $&bias_idd_ua"
.endc
.end
