liamash vcmwell: current between the core and the external vcm, the references and the supply at power-up and in overload
.include "$ROOT/spice/liamash_core.spice"

* Power-up from a 1 us supply ramp and 40 clocks of normal input, then
* 40 clocks of an input twice full scale, so both integrators rail. With
* supply_first = 1 the references, vcm and the pins ramp up in 1 us from
* 1.5 us instead, and the run ends before the overload step.
.param period=125n
.param overload={1u + 40.5 * period}
.param supply_first=0
.param reference_start=1.5u
.param reference_level={1 - supply_first}

vdd vdd 0 pwl(0 0 1u {vdd})

* references from an external buffer with its decoupling
vrefp vrefp_src 0 pwl(0 {vrefp * reference_level} {reference_start} {vrefp * reference_level} {reference_start + 1u} {vrefp})
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefn vrefn_src 0 pwl(0 {vrefn * reference_level} {reference_start} {vrefn * reference_level} {reference_start + 1u} {vrefn})
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcm vcm_src 0 pwl(0 {vcm * reference_level} {reference_start} {vcm * reference_level} {reference_start + 1u} {vcm})
rvcm vcm_src vcm 20
cvcm vcm 0 100p

* +-0.05 V a side, then +-0.6 V on the falling clock edge, following vcm as it ramps
vdiff diff 0 pwl(0 0.1 {overload} 0.1 {overload + 1n} 1.2)
binp inp_src 0 v = v(vcm_src) * (1 + v(diff) / {2 * vcm})
binn inn_src 0 v = v(vcm_src) * (1 - v(diff) / {2 * vcm})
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
let finish_supply_first = 2.5u + 24 * period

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

* the gates with a terminal on vrefp or vrefn, standard devices
set dac1 = ( xrefpp xrefnp xrefpn xrefnn )
set dac2 = ( xcbhp xcblp xcbhn xcbln )
set dac_element = ( xchp xclp xchn xcln )

save vdd vcm vcm#branch vrefp#branch vrefn#branch vdd#branch xcore.v1p xcore.v1n xcore.v2p xcore.v2n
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
foreach gate $dac1
  save @m.xcore.xint1.{$gate}.xmp.{$model}[ibd] @m.xcore.xint1.{$gate}.xmp.{$model}[ibs]
end
foreach gate $dac2
  save @m.xcore.xint2.{$gate}.xmp.{$model}[ibd] @m.xcore.xint2.{$gate}.xmp.{$model}[ibs]
end
foreach element $elements
  foreach gate $dac_element
    save @m.xcore.xint2.{$element}.{$gate}.xmp.{$model}[ibd] @m.xcore.xint2.{$element}.{$gate}.xmp.{$model}[ibs]
  end
end

* references first (power-up and overload), then supply first
foreach supply_first 0 1
  if $supply_first = 0
    tran 1n $&finish 0 5n
    set runs = ( powerup overload )
    let start = vector(2)
    let stop = vector(2)
    let stop[0] = overload
    let start[1] = overload
    let stop[1] = finish
  else
    alterparam supply_first = 1
    reset
    tran 1n $&finish_supply_first 0 5n
    set runs = ( supplyfirst )
    let start = vector(2)
    let stop = vector(2)
    let stop[0] = finish_supply_first
  end

  * drawn: out of the external source into the core
  let drawn = -1e6 * i(vcm)
  let vrefp_drawn = -1e6 * i(vrefp)
  let vrefn_drawn = -1e6 * i(vrefn)

  * returned into the supply source, which back-powers it
  let vdd_returned = 1e6 * i(vdd)

  let well_int1 = 0 * drawn
  let well_int2 = 0 * drawn
  let well_ota1 = 0 * drawn
  let well_ota2 = 0 * drawn
  let well_dac = 0 * drawn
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
  foreach gate $dac1
    let well_dac = well_dac + 1e6 * (@m.xcore.xint1.{$gate}.xmp.{$model}[ibd] + @m.xcore.xint1.{$gate}.xmp.{$model}[ibs])
  end
  foreach gate $dac2
    let well_dac = well_dac + 1e6 * (@m.xcore.xint2.{$gate}.xmp.{$model}[ibd] + @m.xcore.xint2.{$gate}.xmp.{$model}[ibs])
  end
  foreach element $elements
    foreach gate $dac_element
      let well_dac = well_dac + 1e6 * (@m.xcore.xint2.{$element}.{$gate}.xmp.{$model}[ibd] + @m.xcore.xint2.{$element}.{$gate}.xmp.{$model}[ibs])
    end
  end
  let well = well_int1 + well_int2 + well_ota1 + well_ota2

  * waveforms for reading
  set wr_singlescale
  set wr_vecnames
  if $supply_first = 0
    set waves = vcmwell.txt
  else
    set waves = vcmwell_supply_first.txt
  end
  wrdata $waves v(vdd) v(vcm) drawn vrefp_drawn vrefn_drawn vdd_returned well well_int1 well_int2 well_ota1 well_ota2 well_dac v(xcore.v1p) v(xcore.v1n) v(xcore.v2p) v(xcore.v2n)

  let k = 0
  foreach run $runs
    let from = start[k]
    let to = stop[k]
    meas tran mean avg drawn from=$&from to=$&to
    meas tran drawn_peak max drawn from=$&from to=$&to
    meas tran returned_low min drawn from=$&from to=$&to
    meas tran vrefp_drawn_peak max vrefp_drawn from=$&from to=$&to
    meas tran vrefp_returned_low min vrefp_drawn from=$&from to=$&to
    meas tran vrefn_drawn_peak max vrefn_drawn from=$&from to=$&to
    meas tran vrefn_returned_low min vrefn_drawn from=$&from to=$&to
    meas tran vdd_returned_peak max vdd_returned from=$&from to=$&to
    meas tran well_mean avg well from=$&from to=$&to
    meas tran well_peak max well from=$&from to=$&to
    meas tran int1_peak max well_int1 from=$&from to=$&to
    meas tran int2_peak max well_int2 from=$&from to=$&to
    meas tran ota1_peak max well_ota1 from=$&from to=$&to
    meas tran ota2_peak max well_ota2 from=$&from to=$&to
    meas tran dac_peak max well_dac from=$&from to=$&to
    meas tran v1p_peak max v(xcore.v1p) from=$&from to=$&to
    meas tran v1n_peak max v(xcore.v1n) from=$&from to=$&to
    meas tran v2p_peak max v(xcore.v2p) from=$&from to=$&to
    meas tran v2n_peak max v(xcore.v2n) from=$&from to=$&to

    * The largest one-clock mean leaves out the charge that the switches
    * take from vcm and return within the clock. The supply and vrefp are
    * read the same way, since their edge spikes hide a steady current.
    let clock_high = -1e9
    let clock_low = 1e9
    let vrefp_clock_high = -1e9
    let vdd_clock_high = -1e9
    let t = from
    while t + period le to + 1p
      let t_next = t + period
      meas tran clock_mean avg drawn from=$&t to=$&t_next
      meas tran vrefp_clock_mean avg vrefp_drawn from=$&t to=$&t_next
      meas tran vdd_clock_mean avg vdd_returned from=$&t to=$&t_next
      if clock_mean > clock_high
        let clock_high = clock_mean
      end
      if clock_mean < clock_low
        let clock_low = clock_mean
      end
      if vrefp_clock_mean > vrefp_clock_high
        let vrefp_clock_high = vrefp_clock_mean
      end
      if vdd_clock_mean > vdd_clock_high
        let vdd_clock_high = vdd_clock_mean
      end
      let t = t_next
    end

    let returned_peak = -returned_low
    let returned_clock_peak = -clock_low
    let vrefp_returned_peak = -vrefp_returned_low
    let vrefn_returned_peak = -vrefn_returned_low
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
    echo "{$run}_vrefp_drawn_peak_ua = $&vrefp_drawn_peak"
    echo "{$run}_vrefp_drawn_clock_peak_ua = $&vrefp_clock_high"
    echo "{$run}_vrefp_returned_peak_ua = $&vrefp_returned_peak"
    echo "{$run}_vrefn_drawn_peak_ua = $&vrefn_drawn_peak"
    echo "{$run}_vrefn_returned_peak_ua = $&vrefn_returned_peak"
    echo "{$run}_vdd_returned_peak_ua = $&vdd_returned_peak"
    echo "{$run}_vdd_returned_clock_peak_ua = $&vdd_clock_high"
    echo "{$run}_well_mean_ua = $&well_mean"
    echo "{$run}_well_peak_ua = $&well_peak"
    echo "{$run}_well_int1_peak_ua = $&int1_peak"
    echo "{$run}_well_int2_peak_ua = $&int2_peak"
    echo "{$run}_well_ota1_peak_ua = $&ota1_peak"
    echo "{$run}_well_ota2_peak_ua = $&ota2_peak"
    echo "{$run}_well_dac_peak_ua = $&dac_peak"
    echo "{$run}_v1_peak_v = $&v1_peak"
    echo "{$run}_v2_peak_v = $&v2_peak"
    let k = k + 1
  end

  * the gates behind the current, once for each order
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
  foreach gate $dac1
    let gate_current = 1e6 * (@m.xcore.xint1.{$gate}.xmp.{$model}[ibd] + @m.xcore.xint1.{$gate}.xmp.{$model}[ibs])
    let gate_peak = vecmax(gate_current)
    if gate_peak > 0.1
      echo "well_xint1_{$gate}_peak_ua = $&gate_peak"
    end
  end
  foreach gate $dac2
    let gate_current = 1e6 * (@m.xcore.xint2.{$gate}.xmp.{$model}[ibd] + @m.xcore.xint2.{$gate}.xmp.{$model}[ibs])
    let gate_peak = vecmax(gate_current)
    if gate_peak > 0.1
      echo "well_xint2_{$gate}_peak_ua = $&gate_peak"
    end
  end
  foreach element $elements
    foreach gate $dac_element
      let gate_current = 1e6 * (@m.xcore.xint2.{$element}.{$gate}.xmp.{$model}[ibd] + @m.xcore.xint2.{$element}.{$gate}.xmp.{$model}[ibs])
      let gate_peak = vecmax(gate_current)
      if gate_peak > 0.1
        echo "well_xint2_{$element}_{$gate}_peak_ua = $&gate_peak"
      end
    end
  end
end
.endc
.end
