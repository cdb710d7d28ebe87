Sense amplifier decision: 50 mV of each sign on 100 fF floating bitlines, one 2 ns cycle each
.param difference=50m

* supplies
vdd vdd 0 {vdd}
vwell well 0 {max(vdd, bitline_level)}

* bitline sources, BL high then BLB high
vsource_bl source_bl 0 pwl(0 {bitline_level} 2.35n {bitline_level} 2.37n {bitline_level - difference})
vsource_blb source_blb 0 pwl(0 {bitline_level - difference} 2.35n {bitline_level - difference} 2.37n {bitline_level})

* bitline precharge switches
* Ideal switches, so that each floating bitline carries exactly its 100 fF: a transistor
* switch and its charge-injection dummy would add some 6 to 7 fF of their own to the line.
* They open 150 ps before each SAE rise and close 300 ps after its fall, past the end of the
* kickback window.
vswitch switch 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0 2.3n 0 2.35n {vdd} 2.8n {vdd} 2.85n 0 4.3n 0 4.35n {vdd})
sswitch_bl bl source_bl switch 0 bitline_switch
sswitch_blb blb source_blb switch 0 bitline_switch
.model bitline_switch sw vt={vdd / 2} vh=0 ron=50 roff=1e15
cbl bl 0 100f
cblb blb 0 100f

* SAE driver on the measured supply
vsae_b sae_b 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd} 3n {vdd} 3.02n 0 4n 0 4.02n {vdd})
xdriver_p sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver_n sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u

xdut bl blb sae q qb vdd 0 sense_amp
cq q 0 5f
cqb qb 0 5f

.control
tran 1p 5n

let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let errors = 0

* one cycle per sign
set edges = ( 1n 3n )
set rights = ( q qb )
set others = ( qb q )
set latches = ( ln lp )
foreach k 1 2
  set right = $rights[$k]
  set other = $others[$k]
  set latch = $latches[$k]
  let edge = $edges[$k]

  * decision just before SAE falls
  let decided_at = edge + 0.99n
  meas tran right_end find v($right) at=$&decided_at
  meas tran other_end find v($other) at=$&decided_at
  let decided = 0
  if right_end > high
    if other_end < low
      let decided = 1
    end
  end

  * The time measures run only on a right decision, so none of them can fail.
  if decided
    meas tran sae_rise when v(sae)=$&half rise=1 td=$&edge
    meas tran output_rise when v($right)=$&high rise=1 td=$&edge
    meas tran latch_fall when v(xdut.$latch)=$&half fall=1 td=$&edge
    let resolve_ps = (output_rise - sae_rise) * 1e12
    let latch_ps = (latch_fall - sae_rise) * 1e12
    echo "resolve_ps = $&resolve_ps"
    echo "latch_ps = $&latch_ps"
  else
    let errors = errors + 1
    echo "no decision for $right high: $right at $&right_end V and $other at $&other_end V"
  end

  * bitline departure until SAE has been low for 200 ps
  let fall_after = edge + 0.5n
  meas tran sae_fall when v(sae)=$&half fall=1 td=$&fall_after
  let kick_until = sae_fall + 200p
  let departure = 0
  foreach line bl blb
    meas tran before find v($line) at=$&edge
    meas tran top max v($line) from=$&edge to=$&kick_until
    meas tran bottom min v($line) from=$&edge to=$&kick_until
    let departure = max(departure, max(top - before, before - bottom))
  end
  let kickback_mv = departure * 1000
  echo "kickback_mv = $&kickback_mv"

  * supply charge over the cycle
  let cycle_from = edge - 50p
  let cycle_to = cycle_from + 2n
  meas tran charge integ i(vdd) from=$&cycle_from to=$&cycle_to
  let energy_fj = -charge * supply * 1e15
  echo "energy_fj = $&energy_fj"
end

echo "errors = $&errors"
.endc
.end
