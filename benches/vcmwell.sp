liamash vcmwell: current between the core and the external vcm at power-up and in overload
.include "$ROOT/spice/liamash_core.spice"

* Power-up from a 1 us supply ramp and 40 clocks of normal input, then
* 40 clocks of an input twice full scale, so both integrators rail.
.param period=125n
.param overload={1u + 40.5 * period}

vdd vdd 0 pwl(0 0 1u {vdd})

* references from an external buffer with its decoupling, on before the supply
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 20
cvcm vcm 0 100p

* +-0.05 V a side, then +-0.6 V on the falling clock edge
vdiff diff 0 pwl(0 0.1 {overload} 0.1 {overload + 1n} 1.2)
binp inp_src 0 v = {vcm} + v(diff) / 2
binn inn_src 0 v = {vcm} - v(diff) / 2
rinp inp_src inp 500
rinn inn_src inn 500

vclk clk_src 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200p} {period})
rclk clk_src clk 50

* selects as the logic drives them in normal operation
vselin sel_in_src 0 {vdd}
rselin sel_in_src sel_in 1k
rselzero sel_zero 0 1k
rselfs4 sel_fs4 0 1k

xcore vdd 0 inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3 liamash_core

* logic inputs
cy1 y1 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f

.control
set num_threads=1
option klu
let period = 125n
let overload = 1u + 40.5 * period
let finish = overload + 40 * period

* Junction currents of the pmos of every mid-rail gate, positive into the
* well, so each block's share of the current into vcm can be read. A renamed
* gate stops the run. The stage-1 gates have their wells on vrefp, and the stage-2 gates and the
* amplifiers' cmfb switches on a well node that follows vdd and takes vcm
* only while vdd is below it. All stay in the lists, so each figure shows what
* those junctions carry.
set model = msky130_fd_pr__pfet_01v8
set lvtp = msky130_fd_pr__pfet_01v8_lvt
set int1 = ( xinp xinn xzerop xzeron xfs4p xfs4n xcmp xcmn xsump xsumn )
set int2 = ( xshare1p xshare2p xshare1n xshare2n xca1p xca2p xca1n xca2n xcb0p xcb0n )
set elements = ( xcc1 xcc2 xcc3 )
set ota = ( xmw2 xmw4 xmw6 xmw8 xmw10 xmw12 xmw14 xmw16 )
save vdd vcm vcm#branch xcore.v1p xcore.v1n xcore.v2p xcore.v2n
foreach gate $int1
  save @m.xcore.xint1.{$gate}.xmp.{$lvtp}[ibd] @m.xcore.xint1.{$gate}.xmp.{$lvtp}[ibs]
end
foreach gate $int2
  save @m.xcore.xint2.{$gate}.xmp.{$lvtp}[ibd] @m.xcore.xint2.{$gate}.xmp.{$lvtp}[ibs]
end
foreach element $elements
  foreach gate xc0p xc0n
    save @m.xcore.xint2.{$element}.{$gate}.xmp.{$lvtp}[ibd] @m.xcore.xint2.{$element}.{$gate}.xmp.{$lvtp}[ibs]
  end
end
foreach stage xint1 xint2
  foreach gate $ota
    save @m.xcore.{$stage}.xota.{$gate}.{$model}[ibd] @m.xcore.{$stage}.xota.{$gate}.{$model}[ibs]
  end
end
tran 1n $&finish 0 5n

* drawn: out of the external source into the core
let drawn = -1e6 * i(vcm)
let well_int1 = 0 * drawn
let well_int2 = 0 * drawn
let well_ota1 = 0 * drawn
let well_ota2 = 0 * drawn
foreach gate $int1
  let well_int1 = well_int1 + 1e6 * (@m.xcore.xint1.{$gate}.xmp.{$lvtp}[ibd] + @m.xcore.xint1.{$gate}.xmp.{$lvtp}[ibs])
end
foreach gate $int2
  let well_int2 = well_int2 + 1e6 * (@m.xcore.xint2.{$gate}.xmp.{$lvtp}[ibd] + @m.xcore.xint2.{$gate}.xmp.{$lvtp}[ibs])
end
foreach element $elements
  foreach gate xc0p xc0n
    let well_int2 = well_int2 + 1e6 * (@m.xcore.xint2.{$element}.{$gate}.xmp.{$lvtp}[ibd] + @m.xcore.xint2.{$element}.{$gate}.xmp.{$lvtp}[ibs])
  end
end
foreach gate $ota
  let well_ota1 = well_ota1 + 1e6 * (@m.xcore.xint1.xota.{$gate}.{$model}[ibd] + @m.xcore.xint1.xota.{$gate}.{$model}[ibs])
  let well_ota2 = well_ota2 + 1e6 * (@m.xcore.xint2.xota.{$gate}.{$model}[ibd] + @m.xcore.xint2.xota.{$gate}.{$model}[ibs])
end
let well = well_int1 + well_int2 + well_ota1 + well_ota2

* waveforms for reading
set wr_singlescale
set wr_vecnames
wrdata vcmwell.txt v(vdd) v(vcm) drawn well well_int1 well_int2 well_ota1 well_ota2 v(xcore.v1p) v(xcore.v1n) v(xcore.v2p) v(xcore.v2n)

* power-up from zero to the overload step, overload to the end
let start = vector(2)
let stop = vector(2)
let stop[0] = overload
let start[1] = overload
let stop[1] = finish
let k = 0
foreach run powerup overload
  let from = start[k]
  let to = stop[k]
  meas tran mean avg drawn from=$&from to=$&to
  meas tran drawn_peak max drawn from=$&from to=$&to
  meas tran returned_low min drawn from=$&from to=$&to
  meas tran well_mean avg well from=$&from to=$&to
  meas tran well_peak max well from=$&from to=$&to
  meas tran int1_peak max well_int1 from=$&from to=$&to
  meas tran int2_peak max well_int2 from=$&from to=$&to
  meas tran ota1_peak max well_ota1 from=$&from to=$&to
  meas tran ota2_peak max well_ota2 from=$&from to=$&to
  meas tran v1p_peak max v(xcore.v1p) from=$&from to=$&to
  meas tran v1n_peak max v(xcore.v1n) from=$&from to=$&to
  meas tran v2p_peak max v(xcore.v2p) from=$&from to=$&to
  meas tran v2n_peak max v(xcore.v2n) from=$&from to=$&to

  * The largest one-clock mean leaves out the charge that the switches
  * take from vcm and return within the clock.
  let clock_high = -1e9
  let clock_low = 1e9
  let t = from
  while t + period le to + 1p
    let t_next = t + period
    meas tran clock_mean avg drawn from=$&t to=$&t_next
    if clock_mean > clock_high
      let clock_high = clock_mean
    end
    if clock_mean < clock_low
      let clock_low = clock_mean
    end
    let t = t_next
  end

  let returned_peak = -returned_low
  let returned_clock_peak = -clock_low
  let v1_peak = v1p_peak
  if v1n_peak > v1p_peak
    let v1_peak = v1n_peak
  end
  let v2_peak = v2p_peak
  if v2n_peak > v2p_peak
    let v2_peak = v2n_peak
  end
  echo "{$run}_vcm_drawn_mean_ua = $&mean"
  echo "{$run}_vcm_drawn_peak_ua = $&drawn_peak"
  echo "{$run}_vcm_drawn_clock_peak_ua = $&clock_high"
  echo "{$run}_vcm_returned_peak_ua = $&returned_peak"
  echo "{$run}_vcm_returned_clock_peak_ua = $&returned_clock_peak"
  echo "{$run}_well_mean_ua = $&well_mean"
  echo "{$run}_well_peak_ua = $&well_peak"
  echo "{$run}_well_int1_peak_ua = $&int1_peak"
  echo "{$run}_well_int2_peak_ua = $&int2_peak"
  echo "{$run}_well_ota1_peak_ua = $&ota1_peak"
  echo "{$run}_well_ota2_peak_ua = $&ota2_peak"
  echo "{$run}_v1_peak_v = $&v1_peak"
  echo "{$run}_v2_peak_v = $&v2_peak"
  let k = k + 1
end

* the gates behind the current
foreach gate $int1
  let gate_current = 1e6 * (@m.xcore.xint1.{$gate}.xmp.{$lvtp}[ibd] + @m.xcore.xint1.{$gate}.xmp.{$lvtp}[ibs])
  let gate_peak = vecmax(gate_current)
  if gate_peak > 0.1
    echo "well_xint1_{$gate}_peak_ua = $&gate_peak"
  end
end
foreach gate $int2
  let gate_current = 1e6 * (@m.xcore.xint2.{$gate}.xmp.{$lvtp}[ibd] + @m.xcore.xint2.{$gate}.xmp.{$lvtp}[ibs])
  let gate_peak = vecmax(gate_current)
  if gate_peak > 0.1
    echo "well_xint2_{$gate}_peak_ua = $&gate_peak"
  end
end
foreach element $elements
  foreach gate xc0p xc0n
    let gate_current = 1e6 * (@m.xcore.xint2.{$element}.{$gate}.xmp.{$lvtp}[ibd] + @m.xcore.xint2.{$element}.{$gate}.xmp.{$lvtp}[ibs])
    let gate_peak = vecmax(gate_current)
    if gate_peak > 0.1
      echo "well_xint2_{$element}_{$gate}_peak_ua = $&gate_peak"
    end
  end
end
foreach stage xint1 xint2
  foreach gate $ota
    let gate_current = 1e6 * (@m.xcore.{$stage}.xota.{$gate}.{$model}[ibd] + @m.xcore.{$stage}.xota.{$gate}.{$model}[ibs])
    let gate_peak = vecmax(gate_current)
    if gate_peak > 0.1
      echo "well_{$stage}_xota_{$gate}_peak_ua = $&gate_peak"
    end
  end
end
.endc
.end
