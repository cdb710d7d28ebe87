Sense amplifier offset read on settled outputs: the offset bench's bisection, each decision read once Q and QB are apart
* vd = V(BL) - V(BLB). The line that reads low is lowered and the other stays at the level.
.param vd=0
vdd vdd 0 {vdd}
vbl bl 0 {bitline_level + min(vd, 0)}
vblb blb 0 {bitline_level - max(vd, 0)}
vsae sae 0 pwl 0 0 20p 0 40p {vdd}
xdut bl blb sae q qb vdd 0 sense_amp

.control
* offset.sp reads Q and QB 0.6 ns after SAE. Within a few millivolts of the threshold a slow
* latch has not resolved by then, both outputs are still low and their difference is coupling,
* which can point either way. Here a decision whose outputs are less than half the supply apart
* at 0.62 ns runs on to 3.02 ns, and one still unresolved then is counted.
* Counters are kept as strings, since every tran starts a new plot without the old vectors.
set lo = -0.3
set hi = 0.3
set unresolved = 0
set extended = 0
repeat 13
  let mid = ($lo + $hi) / 2
  alterparam vd = $&mid
  reset
  tran 2p 0.64n
  let half = v(vdd)[0] / 2
  meas tran qend find v(q) at=0.62n
  meas tran qbend find v(qb) at=0.62n
  let apart = abs(qend - qbend)
  let bl_high = qend gt qbend
  if apart < half
    let count = $extended + 1
    set extended = "$&count"
    reset
    tran 2p 3.04n
    let half = v(vdd)[0] / 2
    meas tran qend find v(q) at=3.02n
    meas tran qbend find v(qb) at=3.02n
    let apart = abs(qend - qbend)
    let bl_high = qend gt qbend
    if apart < half
      let count = $unresolved + 1
      set unresolved = "$&count"
    end
  end
  if bl_high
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
echo "extended = $extended"
echo "unresolved = $unresolved"
.endc
.end
