Sense amplifier reconnection: the isolated gates meet their bitlines again, which float until 850 ps after SAE falls
.param difference=50m

* supplies
vdd vdd 0 {vdd}

* bitline sources, BL high then BLB high, one 3 ns cycle each
vsource_bl source_bl 0 pwl(0 {bitline_level} 2.9n {bitline_level} 2.92n {bitline_level - difference})
vsource_blb source_blb 0 pwl(0 {bitline_level - difference} 2.9n {bitline_level - difference} 2.92n {bitline_level})

* Ideal bitline switches, as in the decision bench, but held open until 850 ps after SAE
* falls, so that a step when the gate switches close shows on the floating lines.
vswitch switch 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0 2.85n 0 2.9n {vdd} 3.8n {vdd} 3.85n 0 5.85n 0 5.9n {vdd})
sswitch_bl bl source_bl switch 0 bitline_switch
sswitch_blb blb source_blb switch 0 bitline_switch
.model bitline_switch sw vt={vdd / 2} vh=0 ron=50 roff=1e15
cbl bl 0 100f
cblb blb 0 100f

* SAE driver on the supply, high from 1 to 2 ns and from 4 to 5 ns
vsae_b sae_b 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0 5n 0 5.02n {vdd})
xdriver_p sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver_n sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u

xdut bl blb sae q qb vdd 0 sense_amp
cq q 0 5f
cqb qb 0 5f

.control
tran 1p 6.5n
let half = v(vdd)[0] / 2

set edges = ( 1n 4n )
foreach k 1 2
  let edge = $edges[$k]
  let fall_after = edge + 0.5n
  meas tran sae_fall when v(sae)=$&half fall=1 td=$&fall_after
  meas tran closed when v(xdut.gc)=$&half fall=1 td=$&sae_fall
  meas tran closed_b when v(xdut.gcb)=$&half fall=1 td=$&sae_fall
  let reclose_ps = (max(closed, closed_b) - sae_fall) * 1e12
  echo "reclose_ps = $&reclose_ps"

  * largest departure of either bitline from its level before SAE rose, from the end of the
  * kickback window until just before the bench switches close
  let window_end = sae_fall + 200p
  let open_until = sae_fall + 800p
  let departure = 0
  foreach line bl blb
    meas tran before find v($line) at=$&edge
    meas tran top max v($line) from=$&window_end to=$&open_until
    meas tran bottom min v($line) from=$&window_end to=$&open_until
    let departure = max(departure, max(top - before, before - bottom))
  end
  let reconnect_mv = departure * 1000
  echo "reconnect_mv = $&reconnect_mv"
end
.endc
.end
