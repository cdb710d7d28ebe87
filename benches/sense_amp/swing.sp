Sense amplifier resolve time against the bitline difference, BL high, 100 fF floating bitlines
.param difference=50m

* supplies
vdd vdd 0 {vdd}
vwell well 0 {max(vdd, bitline_level)}

* bitline sources
vsource_bl source_bl 0 {bitline_level}
vsource_blb source_blb 0 {bitline_level - difference}

* bitline precharge switches, open from 150 ps before SAE rises
* The half-width dummies take back the switches' charge injection, as in the decision bench.
vswitch switch 0 pwl(0 0 0.8n 0 0.85n {vdd})
vswitch_b switch_b 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
xswitch_bl bl switch source_bl well sg13_lv_pmos w=4u l=0.13u ng=2
xswitch_blb blb switch source_blb well sg13_lv_pmos w=4u l=0.13u ng=2
xdummy_bl bl switch_b bl well sg13_lv_pmos w=2u l=0.13u ng=1
xdummy_blb blb switch_b blb well sg13_lv_pmos w=2u l=0.13u ng=1
cbl bl 0 100f
cblb blb 0 100f

* SAE driver on the supply
vsae_b sae_b 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
xdriver_p sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver_n sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u

xdut bl blb sae q qb vdd 0 sense_amp
cq q 0 5f
cqb qb 0 5f

.control
* A difference that does not resolve leaves output_rise unmeasured, and its use below then
* fails the run, after the line that names the difference. The window runs 2.5 ns past SAE,
* since at the slow corners the smallest differences resolve later than 1 ns.
foreach millivolts 5 10 20 50 100
  let volts = $millivolts / 1000
  alterparam difference = $&volts
  reset
  tran 1p 3.5n

  let supply = v(vdd)[0]
  let half = supply / 2
  let high = 0.9 * supply
  meas tran q_end find v(q) at=3.49n
  if q_end < high
    echo "no decision at $millivolts mV: q at $&q_end V at the end of evaluate"
  end

  meas tran sae_rise when v(sae)=$&half rise=1 td=1n
  meas tran output_rise when v(q)=$&high rise=1 td=1n
  let resolve_ps = (output_rise - sae_rise) * 1e12
  echo "resolve_{$millivolts}mv_ps = $&resolve_ps"
end
.endc
.end
