Sense amplifier edge order: the isolation switches close and the bitlines settle after SAE falls
.param difference=50m

* supplies
vdd vdd 0 {vdd}
vwell well 0 {max(vdd, bitline_level)}

* bitline sources and precharge switches, as in the decision bench
vsource_bl source_bl 0 pwl(0 {bitline_level} 2.35n {bitline_level} 2.37n {bitline_level - difference})
vsource_blb source_blb 0 pwl(0 {bitline_level - difference} 2.35n {bitline_level - difference} 2.37n {bitline_level})
vswitch switch 0 pwl(0 0 0.8n 0 0.85n {vdd} 2.3n {vdd} 2.35n 0 2.8n 0 2.85n {vdd} 4.3n {vdd} 4.35n 0)
vswitch_b switch_b 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0 2.3n 0 2.35n {vdd} 2.8n {vdd} 2.85n 0 4.3n 0 4.35n {vdd})
xswitch_bl bl switch source_bl well sg13_lv_pmos w=4u l=0.13u ng=2
xswitch_blb blb switch source_blb well sg13_lv_pmos w=4u l=0.13u ng=2
xdummy_bl bl switch_b bl well sg13_lv_pmos w=2u l=0.13u ng=1
xdummy_blb blb switch_b blb well sg13_lv_pmos w=2u l=0.13u ng=1
cbl bl 0 100f
cblb blb 0 100f

* SAE driver on the supply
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

* The bitlines' final values are read 1.29 ns after each SAE rise, just before the bench's
* own precharge switches start to close again.
set edges = ( 1n 3n )
foreach k 1 2
  let edge = $edges[$k]
  let fall_after = edge + 0.5n
  let final_at = edge + 1.29n
  meas tran sae_fall when v(sae)=$&half fall=1 td=$&fall_after
  meas tran closed when v(xdut.iso)=$&half fall=1 td=$&sae_fall
  let reclose_ps = (closed - sae_fall) * 1e12
  echo "reclose_ps = $&reclose_ps"

  * largest distance of either bitline from its final value from 200 ps after SAE falls
  let settle_from = sae_fall + 200p
  let distance = 0
  foreach line bl blb
    meas tran final find v($line) at=$&final_at
    meas tran top max v($line) from=$&settle_from to=$&final_at
    meas tran bottom min v($line) from=$&settle_from to=$&final_at
    let distance = max(distance, max(top - final, final - bottom))
  end
  let settle_mv = distance * 1000
  echo "settle_mv = $&settle_mv"

  * how far a floating gate has come back above its bitline's level before SAE rose
  meas tran level_bl find v(bl) at=$&edge
  meas tran level_blb find v(blb) at=$&edge
  meas tran gate_top max v(xdut.g) from=$&sae_fall to=$&closed
  meas tran gate_b_top max v(xdut.gb) from=$&sae_fall to=$&closed
  let gate_above_mv = max(gate_top - level_bl, gate_b_top - level_blb) * 1000
  echo "gate_above_mv = $&gate_above_mv"
end
.endc
.end
