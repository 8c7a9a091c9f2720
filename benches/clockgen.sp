clock generator with its switch loads

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
rclk clk_src clk 1k

xclock vdd 0 clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen

* Gate loads of the core's schematic, summed from the devices on each phase,
* are 90 to 115 fF, except phi1db at about 235 fF (the three phase gates and
* the stage-2 gates). Each phase takes 200 fF, and phi1db 260 fF.
cphi1 phi1 0 200f
cphi1b phi1b 0 200f
cphi1d phi1d 0 200f
cphi1db phi1db 0 260f
cphi2 phi2 0 200f
cphi2b phi2b 0 200f
cphi2d phi2d 0 200f
cphi2db phi2db 0 200f

* the four comparators on clkc, inputs held 20 mV apart so each decision is clear
vcmp vdd_cmp 0 {vdd}
vhigh high_src 0 {vcm + 0.01}
vlow low_src 0 {vcm - 0.01}
rhigh high_src high 1k
rlow low_src low 1k
xcmp1 vdd_cmp 0 high low low high clkc y1 y1b liamash_comparator
xcmp2 vdd_cmp 0 high low low high clkc y2 y2b liamash_comparator
xcmp3 vdd_cmp 0 high low low high clkc y3 y3b liamash_comparator
xcmp4 vdd_cmp 0 high low low high clkc y4 y4b liamash_comparator

.control
set num_threads=1
save vdd clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc vdd#branch
tran 50p 520n
let vh = v(vdd)[0] / 2
set failed = 0

* edges of the third period, clk rising at 260.1 ns and falling at 322.6 ns
meas tran phi2_fall when v(phi2)=$&vh fall=1 td=250n
meas tran phi2b_rise when v(phi2b)=$&vh rise=1 td=250n
meas tran phi2d_fall when v(phi2d)=$&vh fall=1 td=250n
meas tran phi2db_rise when v(phi2db)=$&vh rise=1 td=250n
meas tran phi1_rise when v(phi1)=$&vh rise=1 td=250n
meas tran phi1b_fall when v(phi1b)=$&vh fall=1 td=250n
meas tran phi1d_rise when v(phi1d)=$&vh rise=1 td=250n
meas tran phi1db_fall when v(phi1db)=$&vh fall=1 td=250n
meas tran clkc_rise when v(clkc)=$&vh rise=1 td=250n
meas tran phi1_fall when v(phi1)=$&vh fall=1 td=300n
meas tran phi1b_rise when v(phi1b)=$&vh rise=1 td=300n
meas tran phi1d_fall when v(phi1d)=$&vh fall=1 td=300n
meas tran phi1db_rise when v(phi1db)=$&vh rise=1 td=300n
meas tran clkc_fall when v(clkc)=$&vh fall=1 td=300n
meas tran phi2_rise when v(phi2)=$&vh rise=1 td=300n
meas tran phi2b_fall when v(phi2b)=$&vh fall=1 td=300n
meas tran phi2d_rise when v(phi2d)=$&vh rise=1 td=300n
meas tran phi2db_fall when v(phi2db)=$&vh fall=1 td=300n
meas tran phi2_next when v(phi2)=$&vh fall=1 td=380n
meas tran idd avg vdd#branch from=250n to=500n

* each edge must lie inside its own half period
let first = vector(9)
let first[0] = phi2_fall
let first[1] = phi2b_rise
let first[2] = phi2d_fall
let first[3] = phi2db_rise
let first[4] = phi1_rise
let first[5] = phi1b_fall
let first[6] = phi1d_rise
let first[7] = phi1db_fall
let first[8] = clkc_rise
let second = vector(9)
let second[0] = phi1_fall
let second[1] = phi1b_rise
let second[2] = phi1d_fall
let second[3] = phi1db_rise
let second[4] = clkc_fall
let second[5] = phi2_rise
let second[6] = phi2b_fall
let second[7] = phi2d_rise
let second[8] = phi2db_fall
if vecmin(first) < 260n or vecmax(first) > 322n
  set failed = 1
end
if vecmin(second) < 322n or vecmax(second) > 385n
  set failed = 1
end
if phi2_next < 385n or phi2_next > 450n
  set failed = 1
end

* non-overlap on the nmos (true) and pmos (complement) gates
let gap = vector(8)
let gap[0] = phi1_rise - phi2d_fall
let gap[1] = phi2_rise - phi1d_fall
let gap[2] = phi1_rise - phi2_fall
let gap[3] = phi2_rise - phi1_fall
let gap[4] = phi1b_fall - phi2db_rise
let gap[5] = phi2b_fall - phi1db_rise
let gap[6] = phi1b_fall - phi2b_rise
let gap[7] = phi2b_fall - phi1b_rise
let nonoverlap = 1e9 * vecmin(gap)
let window = 1e9 * (phi2_next - phi2d_rise)

let skew = vector(8)
let skew[0] = abs(phi1_rise - phi1b_fall)
let skew[1] = abs(phi1_fall - phi1b_rise)
let skew[2] = abs(phi1d_rise - phi1db_fall)
let skew[3] = abs(phi1d_fall - phi1db_rise)
let skew[4] = abs(phi2_rise - phi2b_fall)
let skew[5] = abs(phi2_fall - phi2b_rise)
let skew[6] = abs(phi2d_rise - phi2db_fall)
let skew[7] = abs(phi2d_fall - phi2db_rise)
let skew_max = 1e9 * vecmax(skew)
let current = -1e6 * idd
let clkc_delay = 1e9 * (clkc_rise - phi2d_fall)
let clkc_margin = 1e9 * (phi2_rise - clkc_fall)
let clkc_eval = 1e9 * (phi1d_rise - clkc_rise)
let advance = 1e9 * (phi2d_fall - phi2_fall)

if $failed = 0
  echo "nonoverlap_ns = $&nonoverlap"
  echo "window_ns = $&window"
  echo "skew_ns = $&skew_max"
  echo "clockgen_idd_ua = $&current"
  echo "advance_ns = $&advance"
  echo "clkc_delay_ns = $&clkc_delay"
  echo "clkc_eval_ns = $&clkc_eval"
  echo "clkc_margin_ns = $&clkc_margin"
else
  echo "error: an edge of the clock generator was not found"
end
.endc
.end
