liamash powerup: current into the unpowered side with the supply at 0 and the references up, and the reverse
.include "$ROOT/spice/liamash_core.spice"

.csparam supply = {vdd}
.csparam reference_high = {vrefp}
.csparam reference_low = {vrefn}
.csparam common_mode = {vcm}

* pins through the source impedances of the idd bench, every level set by alter below
vdd vdd 0 0

vrefp vrefp_src 0 0
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefn vrefn_src 0 0
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcm vcm_src 0 0
rvcm vcm_src vcm 20
cvcm vcm 0 100p

vinp inp_src 0 0
vinn inn_src 0 0
rinp inp_src inp 500
rinn inn_src inn 500

vclk clk_src 0 0
rclk clk_src clk 50

* The selects follow the logic, which shares the core supply: sel_in is at vdd in
* normal operation and at 0 while the supply is at 0, and the other two are low.
vselin sel_in_src 0 0
rselin sel_in_src sel_in 1k
vselzero sel_zero_src 0 0
rselzero sel_zero_src sel_zero 1k
vselfs4 sel_fs4_src 0 0
rselfs4 sel_fs4_src sel_fs4 1k

xcore vdd 0 inp inn vrefp vrefn vcm clk sel_in sel_zero sel_fs4 y1 t1 t2 t3 liamash_core

* logic inputs
cy1 y1 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f

.control
set num_threads=1

* A failed operating point would otherwise fall back to a transient one and
* leave the latches wherever it ended, so the fallback is switched off and a
* failed point leaves its currents missing.
optran 1 1 1 0 10u 0

* runs: references up with the supply at 0, then the supply up with the
* references, vcm and the pins at 0, each with the clock low and high
set runs = ( refs_up_clk_low refs_up_clk_high supply_up_clk_low supply_up_clk_high )
set pins = ( vdd vselin vselzero vselfs4 vrefp vrefn vcm vinp vinn vclk )
compose references_on values 1 1 0 0
compose clock_on values 0 1 0 1
compose supply_side values 1 1 1 1 0 0 0 0 0 0
compose reference_side values 0 0 0 0 1 1 1 1 1 0
let currents = vector(40)

let k = 0
foreach run $runs
  let on = references_on[k]
  let supply_level = supply * (1 - on)
  let vrefp_level = reference_high * on
  let vrefn_level = reference_low * on
  let vcm_level = common_mode * on
  let vinp_level = (common_mode + 0.05) * on
  let vinn_level = (common_mode - 0.05) * on
  let clock_level = supply * clock_on[k]
  alter vdd dc = $&supply_level
  alter vselin dc = $&supply_level
  alter vrefp dc = $&vrefp_level
  alter vrefn dc = $&vrefn_level
  alter vcm dc = $&vcm_level
  alter vinp dc = $&vinp_level
  alter vinn dc = $&vinn_level
  alter vclk dc = $&clock_level
  op

  * positive out of each source into the core, kept in the constants plot
  * since every op starts a plot of its own
  set values = ( )
  foreach pin $pins
    let found = 0
    let found = length({$pin}#branch)
    if found = 0
      set missing = "$run $pin"
      set values = ( $values 0 )
    else
      let current = -1e6 * {$pin}#branch
      set values = ( $values $&current )
    end
  end
  setplot const
  let index = 10 * k
  foreach value $values
    let currents[index] = $value
    let index = index + 1
  end
  let k = k + 1
end

* The unpowered side is the supply and the selects with the references up,
* and the references, vcm and the pins with the supply up. The clock source
* is powered in every run.
if $?missing
  echo "error: an operating point failed or a pin current is missing ($missing)"
else
  let worst = 0
  let k = 0
  foreach run $runs
    let on = references_on[k]
    let returned = 0
    let j = 0
    foreach pin $pins
      let index = 10 * k + j
      let current = currents[index]
      echo "{$run}_{$pin}_ua = $&current"
      let unpowered = on * supply_side[j] + (1 - on) * reference_side[j]
      if unpowered > 0.5
        if abs(current) > worst
          let worst = abs(current)
        end
      else
        if current < 0
          let returned = returned - current
        end
      end
      let j = j + 1
    end

    * current that leaves one powered pin and returns through another
    echo "{$run}_between_ua = $&returned"
    let k = k + 1
  end
  echo "leak_ua = $&worst"
end
.endc
.end
