Sense amplifier offset read on settled outputs: the offset bench's bisection, each decision read once Q and QB are apart
* vd = V(BL) - V(BLB). The line that reads low is lowered and the other stays at the level.
.param vd=0
vdd vdd 0 {vdd}
vbl bl 0 {bitline_level + min(vd, 0)}
vblb blb 0 {bitline_level - max(vd, 0)}
vsae sae 0 pwl 0 0 20p 0 40p {vdd}
xdut bl blb sae q qb vdd 0 sense_amp

* Q - QB as a fraction of the supply, which the breakpoints watch
bapart apart 0 v=(v(q) - v(qb)) / v(vdd)

.control
* offset.sp reads Q and QB 0.6 ns after SAE. Within a few millivolts of the threshold a slow
* latch has not resolved by then, both outputs are still low and their difference is coupling,
* which can point either way. Here each decision runs until Q and QB are half the supply apart
* either way, and one not that far apart at 3.02 ns is counted as unresolved. A decision read
* after 0.62 ns is counted as extended.
* Counters are kept as strings, since every tran starts a new plot without the old vectors.
set lo = -0.3
set hi = 0.3
set unresolved = 0
set extended = 0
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
  stop when v(apart) > 0.5
  stop when v(apart) < -0.5
  tran 2p 3.02n
  delete all
  * a stand-in that decides at once stops on the first point, where the vectors are scalars
  let read_at = vecmax(time)
  if length(time) > 1
    let apart_at = v(apart)[length(time) - 1]
  else
    let apart_at = v(apart)
  end
  if read_at > 0.62n
    let count = $extended + 1
    set extended = "$&count"
  end
  if abs(apart_at) < 0.5
    let count = $unresolved + 1
    set unresolved = "$&count"
  end
  if apart_at > 0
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
