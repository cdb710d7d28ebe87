Sense amplifier offset: bisection of the bitline difference at the bitline precharge level
* vd = V(BL) - V(BLB). The line that reads low is lowered and the other stays at the level.
.param vd=0
vdd vdd 0 {vdd}
vbl bl 0 {bitline_level + min(vd, 0)}
vblb blb 0 {bitline_level - max(vd, 0)}
vsae sae 0 pwl 0 0 20p 0 40p {vdd}
xdut bl blb sae q qb vdd 0 sense_amp

.control
* Each decision starts from the operating point with SAE low, which is the precharged
* state, so no initial conditions are needed on the extracted nets.
set lo = -0.3
set hi = 0.3
* the bitline level, from BL's source while vd is 0
let level = @vbl[dc]
repeat 13
  let mid = ($lo + $hi) / 2
  * the line that reads low is lowered; alter needs no reset, which reparses the deck
  let low_side = level - abs(mid)
  if mid < 0
    alter @vbl[dc] = $&low_side
    alter @vblb[dc] = $&level
  else
    alter @vbl[dc] = $&level
    alter @vblb[dc] = $&low_side
  end
  tran 2p 0.64n
  meas tran qend find v(q) at=0.62n
  meas tran qbend find v(qb) at=0.62n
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
