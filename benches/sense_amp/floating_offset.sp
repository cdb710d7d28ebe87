Sense amplifier offset on floating bitlines: bisection of the precharged difference on 100 fF
* vd = V(BL) - V(BLB) before the switches open. The line that reads low is precharged lower
* and the other to the level, through ideal bench switches that open 200 ps before SAE rises,
* so the decision sees the bitlines float and take the kickback, as a read does.
.param vd=0
vdd vdd 0 {vdd}
vsource_bl source_bl 0 {bitline_level + min(vd, 0)}
vsource_blb source_blb 0 {bitline_level - max(vd, 0)}

* the bench's switches, closed at the operating point and open from 0.31 ns
vswitch switch 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
sbl source_bl bl switch 0 bench_switch
sblb source_blb blb switch 0 bench_switch
.model bench_switch sw vt={vdd / 2} vh=0.05 ron=10 roff=1e12
cbl bl 0 100f
cblb blb 0 100f

* SAE from the decision bench's driver, rising from 0.51 ns
vsae_b sae_b 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
xdriver_p sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver_n sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u

xdut bl blb sae q qb vdd 0 sense_amp
cq q 0 5f
cqb qb 0 5f

.control
* Each decision starts from the operating point with SAE low and the switches closed, the
* precharged state. Near the offset the latch resolves slowly, so the outputs are read
* 1.5 ns after SAE rises.
set lo = -0.3
set hi = 0.3
repeat 13
  let mid = ($lo + $hi) / 2
  alterparam vd = $&mid
  reset
  tran 2p 2.05n
  meas tran qend find v(q) at=2.0n
  meas tran qbend find v(qb) at=2.0n
  if qend > qbend
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end
let vos_mv = ($lo + $hi) / 2 * 1000
let bracket_edge = 0
if abs(vos_mv) > 299.9
  let bracket_edge = 1
end
echo "vos_mv = $&vos_mv"
echo "bracket_edge = $&bracket_edge"
.endc
.end
