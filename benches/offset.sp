liamash offset: stage-1 integrator at zero input, output drift over 32 clocks
.include "$ROOT/spice/liamash_int1.spice"
.include "$ROOT/spice/liamash_phase_gate.spice"

.param period=125n

vdd vdd 0 {vdd}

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

* input pins at vcm
rinp vcm_src inp 1k
rinn vcm_src inn 1k

* mismatch in the bias block only scales the currents, so an ideal source stands in
ibias vdd ibias1 5u

vclk clk_src 0 pulse({vdd} 0 {period / 2} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 1k
xclock vdd 0 clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen

* y1 alternates as the loop does at zero input, so the dac adds nothing
* over an even number of clocks and every clock moves v1 by g1 times the
* offset on top of a +-0.15 V square wave
vy1 y1_src 0 pulse(0 {vdd} 5n 200p 200p {period - 200p} {2 * period})
vy1b y1b_src 0 pulse({vdd} 0 5n 200p 200p {period - 200p} {2 * period})
ry1 y1_src y1 1k
ry1b y1b_src y1b 1k

xgatein vdd 0 phi1d phi1db vdd 0 phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd 0 phi1d phi1db 0 vdd phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd 0 phi1d phi1db 0 vdd phi1d_fs4 phi1db_fs4 liamash_phase_gate
* one line, so that signoff renames the inner nodes of the drawn integrator's extraction
xint1 vdd 0 inp inn vcm vcm vrefp vrefn vcm ibias1 y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmp1 vdd 0 v1p v1n vcm vcm clkc q1 q1b liamash_comparator
cwv1p v1p 0 10f
cwv1n v1n 0 10f
cwq q1 0 5f
cwqb q1b 0 5f

* The common-mode feedback and the summing nodes have no dc path, so the
* operating point starts them where the loops hold them.
.ic v(v1p)=0.9 v(v1n)=0.9 v(xint1.sump)=0.9 v(xint1.sumn)=0.9 v(xint1.xota.vctrl)=0.95

.control
set num_threads=1
save vdd v1p v1n phi2

* six clocks to settle, then 32 clocks of drift, g1 = 0.25
tran 1n 4.9u
let vh = v(vdd)[0] / 2
let v1 = v(v1p) - v(v1n)
let span = 32
let g1 = 0.25

* end of phi2 in clocks 6 and 38, read ahead of the gate edge
let t_first = -1
let t_last = -1
let v_first = -1
let v_last = -1
meas tran t_first when v(phi2)=$&vh fall=1 td=748n
meas tran t_last when v(phi2)=$&vh fall=1 td=4748n
let t_first_read = t_first - 0.5n
let t_last_read = t_last - 0.5n
meas tran v_first find v1 at=$&t_first_read
meas tran v_last find v1 at=$&t_last_read

let offset = 1000 * (v_last - v_first) / (span * g1)
let spacing = (t_last - t_first) / (span * 125n)
if t_first < 748n or abs(spacing - 1) > 0.01
  echo "error: the phi2 edges of the measured clocks were not found"
else
  echo "offset_mv = $&offset"
end
.endc
.end
