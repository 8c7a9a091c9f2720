liamash ota: stage-1 and stage-2 amplifiers in their integrator networks
.include "$ROOT/spice/liamash_int1.spice"
.include "$ROOT/spice/liamash_int2.spice"
.include "$ROOT/spice/liamash_phase_gate.spice"

* ac injections, one kind a run
.param vdm=0 idm=0 icm=0 hold=1e-18

* the summing-node error at 0.1 V is about 30 uV
.option reltol=1e-4

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vtaplo taplo 0 {vcm - 0.1}
vtaphi taphi 0 {vcm + 0.1}

* static phases, phi1 state (a) and phi2 state (b)
vhigh high 0 {vdd}
rp1a high phi1_a 1k
rp1ba 0 phi1b_a 1k
rp1da high phi1d_a 1k
rp1dba 0 phi1db_a 1k
rp2a 0 phi2_a 1k
rp2ba high phi2b_a 1k
rp2da 0 phi2d_a 1k
rp2dba high phi2db_a 1k
rclkca high clkc_a 1k
rp1b 0 phi1_b 1k
rp1bb high phi1b_b 1k
rp1db 0 phi1d_b 1k
rp1dbb high phi1db_b 1k
rp2b high phi2_b 1k
rp2bb 0 phi2b_b 1k
rp2db high phi2d_b 1k
rp2dbb 0 phi2db_b 1k
rclkcb 0 clkc_b 1k

* Loop probe: the summing nodes reach the amplifier inputs through a series
* source (voltage injection) and take a shunt current (current injection).
* The common-mode loop closes inside the amplifier, so it is opened at the
* control node xota.vctrl by the hold capacitor instead. 1 Gohm resistors give
* the summing nodes and the control node their dc levels; above 10 kHz they
* load the loops by less than 2 %.
.subckt loop_probe sumn sump inn inp outp outn vctrl vbref vss
vprobep inp xp dc 0 ac {vdm / 2}
vproben inn xn dc 0 ac {-vdm / 2}
vsensep xp sump 0
vsensen xn sumn 0
iinjp vss xp dc 0 ac {idm / 2}
iinjn vss xn dc 0 ac {-idm / 2}
icmp vss outp dc 0 ac {icm / 2}
icmn vss outn dc 0 ac {icm / 2}
rdcp outp sumn 1g
rdcn outn sump 1g
ecmfb servo vss vol='v(vbref) + 10 * ((v(outp) + v(outn)) / 2 - vcm)'
rdcc servo vctrl 1g
chold vctrl vss {hold}
.ends loop_probe

* stage 1: the network of liamash_int1 around OTA1, dac at y1 = 0, pins
* selected, loaded by its comparator, Ca of stage 2 through its switches, and
* wiring
.subckt stage1_loop vdd vss vcm vrefp vrefn ibias phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc
xota vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b liamash_ota
xprobe sumn sump inn inp outp outn xota.vctrl xota.vbref vss loop_probe
xdac vdd vss phi2d phi2db vss selp selpb seln selnb liamash_dacdrv
xgatein vdd vss phi1d phi1db vdd vss phi1d_in phi1db_in liamash_phase_gate
xgateoff vdd vss phi1d phi1db vss vdd phi1d_off phi1db_off liamash_phase_gate
xinp topp vcm phi1d_in phi1db_in vrefp vss liamash_int1_tg
xzerop topp vcm phi1d_off phi1db_off vrefp vss liamash_int1_tg
xfs4p topp vcm phi1d_off phi1db_off vrefp vss liamash_int1_tg
xrefpp topp vrefp selp selpb vrefp vss liamash_tg
xrefnp topp vrefn seln selnb vrefp vss liamash_tg
xcs1p botp topp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmp botp vcm phi1 phi1b vrefp vss liamash_int1_tg
xsump botp sumn phi2 phi2b vrefp vss liamash_int1_tg
xci1p sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xinn topn vcm phi1d_in phi1db_in vrefp vss liamash_int1_tg
xzeron topn vcm phi1d_off phi1db_off vrefp vss liamash_int1_tg
xfs4n topn vcm phi1d_off phi1db_off vrefp vss liamash_int1_tg
xrefpn topn vrefn selp selpb vrefp vss liamash_tg
xrefnn topn vrefp seln selnb vrefp vss liamash_tg
xcs1n botn topn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmn botn vcm phi1 phi1b vrefp vss liamash_int1_tg
xsumn botn sump phi2 phi2b vrefp vss liamash_int1_tg
xci1n sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
cwsump sump vss 5f
cwsumn sumn vss 5f
cwtopp topp vss 6f
cwtopn topn vss 6f
cwbotp botp vss 3f
cwbotn botn vss 3f
xcmp1 vdd vss outp outn vcm vcm clkc q1 q1b liamash_comparator
cwq q1 vss 5f
cwqb q1b vss 5f
xca1p capt outp phi1d phi1db vdd vss liamash_int2_gate
xca2p capt vcm phi2d phi2db vdd vss liamash_int2_gate
xcap sharep capt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xsh1p sharep vcm phi1 phi1b vdd vss liamash_int2_gate
xca1n cant outn phi1d phi1db vdd vss liamash_int2_gate
xca2n cant vcm phi2d phi2db vdd vss liamash_int2_gate
xcan sharen cant sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xsh1n sharen vcm phi1 phi1b vdd vss liamash_int2_gate
cwv1p outp vss 10f
cwv1n outn vss 10f
.ends stage1_loop

* stage 2: the network of liamash_int2 around OTA2, Cb at y1 = 0 and the
* three Cc elements at the middle code, loaded by the three flash
* comparators and wiring
.subckt stage2_loop vdd vss vcm vrefp vrefn taplo taphi ibias phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc
xota vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b liamash_ota
xprobe sumn sump inn inp outp outn xota.vctrl xota.vbref vss loop_probe
xci2p sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=6
xci2n sump outn sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=6
xsh1p sharep vcm phi1 phi1b vdd vss liamash_int2_gate
xsh2p sharep sumn phi2 phi2b vdd vss liamash_int2_gate
xsh1n sharen vcm phi1 phi1b vdd vss liamash_int2_gate
xsh2n sharen sump phi2 phi2b vdd vss liamash_int2_gate
xcap sharep capt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xcan sharen cant sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=12
xca1p capt vcm phi1d phi1db vdd vss liamash_int2_gate
xca2p capt vcm phi2d phi2db vdd vss liamash_int2_gate
xca1n cant vcm phi1d phi1db vdd vss liamash_int2_gate
xca2n cant vcm phi2d phi2db vdd vss liamash_int2_gate
xcbp sharep cbpt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=3
xcbn sharen cbnt sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 m=3
xdrvb vdd vss phi2d phi2db vss bselp bselpb bseln bselnb liamash_dacdrv
xcb0p cbpt vcm phi1d phi1db vdd vss liamash_int2_gate
xcbhp cbpt vrefp bselp bselpb vrefp vss liamash_tg
xcblp cbpt vrefn bseln bselnb vrefp vss liamash_tg
xcb0n cbnt vcm phi1d phi1db vdd vss liamash_int2_gate
xcbhn cbnt vrefn bselp bselpb vrefp vss liamash_tg
xcbln cbnt vrefp bseln bselnb vrefp vss liamash_tg
xcc1 vdd vss vdd vrefp vrefn vcm phi1d phi1db phi2d phi2db vdd sharep sharen liamash_int2_element
xcc2 vdd vss vdd vrefp vrefn vcm phi1d phi1db phi2d phi2db vss sharep sharen liamash_int2_element
xcc3 vdd vss vdd vrefp vrefn vcm phi1d phi1db phi2d phi2db vss sharep sharen liamash_int2_element
cwsump sump vss 5f
cwsumn sumn vss 5f
cwsharep sharep vss 8f
cwsharen sharen vss 8f
cwap capt vss 3f
cwan cant vss 3f
cwcp cbpt vss 2f
cwcn cbnt vss 2f
xflash1 vdd vss outp outn taphi taplo clkc f1 f1b liamash_comparator
xflash2 vdd vss outp outn vcm vcm clkc f2 f2b liamash_comparator
xflash3 vdd vss outp outn taplo taphi clkc f3 f3b liamash_comparator
cwv2p outp vss 10f
cwv2n outn vss 10f
.ends stage2_loop

* each pair of amplifiers takes its currents from its own bias block, as in
* the core, so the figures follow the bias at every corner
xbiasa vdd 0 ib1a ib2a liamash_bias
xbiasb vdd 0 ib1b ib2b liamash_bias
xs1a vdd 0 vcm vrefp vrefn ib1a phi1_a phi1b_a phi1d_a phi1db_a phi2_a phi2b_a phi2d_a phi2db_a clkc_a stage1_loop
xs1b vdd 0 vcm vrefp vrefn ib1b phi1_b phi1b_b phi1d_b phi1db_b phi2_b phi2b_b phi2d_b phi2db_b clkc_b stage1_loop
xs2a vdd 0 vcm vrefp vrefn taplo taphi ib2a phi1_a phi1b_a phi1d_a phi1db_a phi2_a phi2b_a phi2d_a phi2db_a clkc_a stage2_loop
xs2b vdd 0 vcm vrefp vrefn taplo taphi ib2b phi1_b phi1b_b phi1d_b phi1db_b phi2_b phi2b_b phi2d_b phi2db_b clkc_b stage2_loop

* Transconductance, tail and supply current: each amplifier alone with its
* outputs held at vcm and its control node on the replica gate voltage. The
* input difference swings to +-0.3 V during the transient to steer the tail.
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
xbiasg vdd 0 ibg1 ibg2 liamash_bias
vdiff diff 0 pwl(0 0 200n 0 250n 0.3 450n 0.3 500n -0.3 700n -0.3 750n 0) ac {vdm}
bginp ginp_src 0 v = {vcm} + v(diff) / 2
bginn ginn_src 0 v = {vcm} - v(diff) / 2
rginp ginp_src ginp 1k
rginn ginn_src ginn 1k
rg2p vcm g2p 1k
rg2n vcm g2n 1k
voutp goutp 0 {vcm}
voutn goutn 0 {vcm}
vout2p g2outp 0 {vcm}
vout2n g2outn 0 {vcm}
xg1 vdd1 0 ginp ginn goutp goutn vcm ibg1 phi1_a phi1b_a phi2_a phi2b_a liamash_ota
xg2 vdd2 0 g2p g2n g2outp g2outn vcm ibg2 phi1_a phi1b_a phi2_a phi2b_a liamash_ota
egctrl1 xg1.vctrl 0 vol='v(xg1.vbref)'
egctrl2 xg2.vctrl 0 vol='v(xg2.vbref)'

* Dc gain: each stage integrates a level a clock and holds it for two, up
* to three levels of each sign, and the gain is the change of its output over
* the change of its summing-node difference at the end of phi2. Stage 1 steps
* by 0.1 V (x of 0.4 V for one clock) to +-0.3 V, stage 2 by 0.133 V to
* +-0.4 V. The steps start at clock 9: the switched-capacitor cmfb recovers
* about a quarter of its error a clock from the fixed start of the control
* node, and at ff with 1.62 V it was still 80 mV off at clock 4.
.param period=125n
vclk clk_src 0 pulse({vdd} 0 {period / 2} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 1k
xclock vdd 0 clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc liamash_clockgen
xbiast vdd 0 ibt ibt2 liamash_bias

* The pins of int1 move by at most 0.4 V a clock, since its vrefp, the well
* of the mid-rail gates, is on vcm here.
vx x 0 pwl(0 0 {9 * period + 5n} 0 {9 * period + 5.2n} 0.4 {10 * period + 5n} 0.4 {10 * period + 5.2n} 0
+ {12 * period + 5n} 0 {12 * period + 5.2n} 0.4 {13 * period + 5n} 0.4 {13 * period + 5.2n} 0
+ {15 * period + 5n} 0 {15 * period + 5.2n} 0.4 {16 * period + 5n} 0.4 {16 * period + 5.2n} 0
+ {18 * period + 5n} 0 {18 * period + 5.2n} -0.4 {22 * period + 5n} -0.4 {22 * period + 5.2n} 0
+ {24 * period + 5n} 0 {24 * period + 5.2n} -0.4 {25 * period + 5n} -0.4 {25 * period + 5.2n} 0
+ {27 * period + 5n} 0 {27 * period + 5.2n} -0.4 {28 * period + 5n} -0.4 {28 * period + 5.2n} 0)

* stage 1
bxp xp_src 0 v = {vcm} + v(x) / 2
bxn xn_src 0 v = {vcm} - v(x) / 2
rxp xp_src xp 1k
rxn xn_src xn 1k
ry1 y1 0 1k
ry1b y1b vdd 1k
xgatein vdd 0 phi1d phi1db vdd 0 phi1d_in phi1db_in liamash_phase_gate
xgatezero vdd 0 phi1d phi1db 0 vdd phi1d_zero phi1db_zero liamash_phase_gate
xgatefs4 vdd 0 phi1d phi1db 0 vdd phi1d_fs4 phi1db_fs4 liamash_phase_gate
* one line, so that signoff renames the inner nodes of the drawn integrator's extraction
xint1 vdd 0 xp xn vcm vcm vcm vcm vcm ibt y1 phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4 phi2 phi2b phi2d phi2db v1p v1n liamash_int1
xcmpt vdd 0 v1p v1n vcm vcm clkc qt qtb liamash_comparator
cwv1p v1p 0 10f
cwv1n v1n 0 10f
cwqt qt 0 5f
cwqtb qtb 0 5f

* stage 2 at two thirds of the bias, its references on vcm so that its dacs
* add no charge
bwp wp_src 0 v = {vcm} + v(x) / 12
bwn wn_src 0 v = {vcm} - v(x) / 12
rwp wp_src wp 1k
rwn wn_src wn 1k
xint2 vdd 0 wp wn vcm vcm vcm ibt2 0 vdd 0 0 0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db v2p v2n liamash_int2
cwv2p v2p 0 10f
cwv2n v2n 0 10f

.ic v(v1p)=0.9 v(v1n)=0.9 v(xint1.sump)=0.9 v(xint1.sumn)=0.9 v(xint1.xota.vctrl)=0.95
.ic v(v2p)=0.9 v(v2n)=0.9 v(xint2.sump)=0.9 v(xint2.sumn)=0.9 v(xint2.xota.vctrl)=0.95

* The switched wells of the loop copies start at the supply: at ss, -40 C, 1.98 V the operating
* point of the ac runs found no solution by gmin or source stepping without it.
.nodeset v(xs1a.xota.well)={vdd} v(xs1b.xota.well)={vdd} v(xs2a.xota.well)={vdd} v(xs2b.xota.well)={vdd} v(xg1.well)={vdd} v(xg2.well)={vdd}

.control
set num_threads=1
save vdd v1p v1n v2p v2n phi2 xint1.sump xint1.sumn xint2.sump xint2.sumn vdd1#branch vdd2#branch voutp#branch voutn#branch

* dc gains from the transient, at the end of the hold clocks
tran 1n 3.76u
let vh = v(vdd)[0] / 2
let v1 = v(v1p) - v(v1n)
let err = v(xint1.sump) - v(xint1.sumn)
let v2 = v(v2p) - v(v2n)
let err2 = v(xint2.sump) - v(xint2.sumn)
let iout = i(voutp) - i(voutn)
set gain_ok = 1
foreach clock 12 15 18 24 27 30
  let td = $clock * 125n - 5n
  let t_$clock = -1
  meas tran t_$clock when v(phi2)=$&vh fall=1 td=$&td
  if t_$clock < td or t_$clock > td + 10n
    set gain_ok = 0
  end
  let t_read = t_$clock - 0.5n
  meas tran v1_$clock find v1 at=$&t_read
  meas tran err_$clock find err at=$&t_read
  meas tran v2_$clock find v2 at=$&t_read
  meas tran err2_$clock find err2 at=$&t_read
end

* levels within half a step of their targets, the pins being sampled through
* gates whose wells sit on vcm here
let s2 = v2_18 / abs(v2_18)
let level1 = vector(6)
let level1[0] = v1_12 - 0.1
let level1[1] = v1_15 - 0.2
let level1[2] = v1_18 - 0.3
let level1[3] = v1_24 + 0.1
let level1[4] = v1_27 + 0.2
let level1[5] = v1_30 + 0.3
let level2 = vector(6)
let level2[0] = s2 * v2_12 - 0.4 / 3
let level2[1] = s2 * v2_15 - 0.8 / 3
let level2[2] = s2 * v2_18 - 0.4
let level2[3] = s2 * v2_24 + 0.4 / 3
let level2[4] = s2 * v2_27 + 0.8 / 3
let level2[5] = s2 * v2_30 + 0.4
if vecmax(abs(level1)) > 0.05 or vecmax(abs(level2)) > 0.067
  set gain_ok = 0
end

let gain_high = db((v1_18 - v1_15) / (err_18 - err_15))
let gain_centre = db((v1_12 - v1_24) / (err_12 - err_24))
let gain_low = db((v1_27 - v1_30) / (err_27 - err_30))
let gain_worst = min(gain_high, min(gain_centre, gain_low))
let gain2_high = db((v2_18 - v2_15) / (err2_18 - err2_15))
let gain2_centre = db((v2_12 - v2_24) / (err2_12 - err2_24))
let gain2_low = db((v2_27 - v2_30) / (err2_27 - err2_30))
let gain2_worst = min(gain2_high, min(gain2_centre, gain2_low))
set dc_gain_db = "$&gain_worst"
set dc_gain_high_db = "$&gain_high"
set dc_gain_centre_db = "$&gain_centre"
set dc_gain_low_db = "$&gain_low"
set ota2_dc_gain_db = "$&gain2_worst"
set ota2_dc_gain_high_db = "$&gain2_high"
set ota2_dc_gain_centre_db = "$&gain2_centre"
set ota2_dc_gain_low_db = "$&gain2_low"

* tail and supply currents from the same transient
meas tran iout_hi find iout at=400n
meas tran iout_lo find iout at=650n
meas tran idd1 find i(vdd1) at=1.1u
meas tran idd2 find i(vdd2) at=1.1u
let tail = 1e6 * (iout_hi - iout_lo) / 2
let idd1_ua = -1e6 * idd1
let idd2_ua = -1e6 * idd2
set tail_ua = "$&tail"
set ota1_idd_ua = "$&idd1_ua"
set ota2_idd_ua = "$&idd2_ua"

* loop gains: differential by double injection, common mode from the
* output impedance with the control node free and held
save all
alterparam vdm=1
reset
ac dec 20 10k 3g
let gmac = ac1.i(voutp) - ac1.i(voutn)
let gm = 1e6 * abs(gmac[0])
set gm_us = "$&gm"
alterparam vdm=0
alterparam idm=1
reset
ac dec 20 10k 3g
alterparam idm=0
alterparam icm=1
reset
ac dec 20 10k 3g
alterparam hold=1
reset
ac dec 20 10k 3g

set names = ( xs1a xs1b xs2a xs2b )
let pm = vector(4)
let pmcm = vector(4)
let ugf = vector(4)
let k = 0
set loops_ok = 1
foreach n $names
  set xp = "{$n}.xprobe.xp"
  set xn = "{$n}.xprobe.xn"
  set ip = "{$n}.inp"
  set in = "{$n}.inn"
  set op = "{$n}.outp"
  set on = "{$n}.outn"
  set sensep = "v.{$n}.xprobe.vsensep"
  set sensen = "v.{$n}.xprobe.vsensen"
  set probep = "v.{$n}.xprobe.vprobep"
  set proben = "v.{$n}.xprobe.vproben"
  let tv = -(ac1.v($xp) - ac1.v($xn)) / (ac1.v($ip) - ac1.v($in))
  let ti = -(ac2.i($sensep) - ac2.i($sensen)) / (ac2.i($probep) - ac2.i($proben))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let f0 = -1
  let p0 = -1
  meas ac f0 when tdb=0 fall=1
  meas ac p0 find tph at=$&f0
  let zcl = (ac3.v($op) + ac3.v($on)) / 2
  let zol = (ac4.v($op) + ac4.v($on)) / 2
  let tcm = zol / zcl - 1
  let tcmdb = db(tcm)
  let tcmph = 180 / pi * cph(tcm)
  let fc = -1
  let pc = -1
  meas ac fc when tcmdb=0 fall=1
  meas ac pc find tcmph at=$&fc
  if f0 < 0 or fc < 0
    set loops_ok = 0
  end
  let pm[k] = 180 + p0
  let pmcm[k] = 180 + pc
  let ugf[k] = f0 / 1e6
  let k = k + 1
end

* a: phi1 state, b: phi2 state
let ota1_pm = min(pm[0], pm[1])
let ota2_pm = min(pm[2], pm[3])
let ota1_pmcm = min(pmcm[0], pmcm[1])
let ota2_pmcm = min(pmcm[2], pmcm[3])
let pm_worst = vecmin(pm)
let pmcm_worst = vecmin(pmcm)
let ugf_phi2 = ugf[1]
if $gain_ok = 0 or $loops_ok = 0
  echo "error: a gain level or a loop crossing was not found"
else
  echo "dc_gain_db = $dc_gain_db"
  echo "dc_gain_high_db = $dc_gain_high_db"
  echo "dc_gain_centre_db = $dc_gain_centre_db"
  echo "dc_gain_low_db = $dc_gain_low_db"
  echo "ota2_dc_gain_db = $ota2_dc_gain_db"
  echo "ota2_dc_gain_high_db = $ota2_dc_gain_high_db"
  echo "ota2_dc_gain_centre_db = $ota2_dc_gain_centre_db"
  echo "ota2_dc_gain_low_db = $ota2_dc_gain_low_db"
  echo "phase_margin_deg = $&pm_worst"
  echo "cmfb_phase_margin_deg = $&pmcm_worst"
  echo "ota1_phase_margin_deg = $&ota1_pm"
  echo "ota1_cmfb_phase_margin_deg = $&ota1_pmcm"
  echo "ota2_phase_margin_deg = $&ota2_pm"
  echo "ota2_cmfb_phase_margin_deg = $&ota2_pmcm"
  echo "ugf_mhz = $&ugf_phi2"
  echo "gm_us = $gm_us"
  echo "tail_ua = $tail_ua"
  echo "ota1_idd_ua = $ota1_idd_ua"
  echo "ota2_idd_ua = $ota2_idd_ua"
end
.endc
.end
