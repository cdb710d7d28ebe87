Sense amplifier history: the offset one precharge after a 200 mV decision of each sign
* vos_after_bl_mv is the threshold of a decision that follows a BL-high decision and
* vos_after_blb_mv that of one following a BLB-high decision. A decision at its threshold
* has no sign of its own: just below vos_after_bl_mv it goes to BLB, the opposite of the
* one before it, and just above vos_after_blb_mv to BL. history_mv is how far the sign of the
* preceding decision moves the threshold; a negative one leans the amplifier to repeat its
* last decision, a positive one to reverse it.
.param vd=0
.param first=1
vdd vdd 0 {vdd}

* bitlines: 200 mV of the first sign, then vd from the middle of the precharge
vbl bl 0 pwl(0 {bitline_level + min(first * 0.2, 0)} 1.52n {bitline_level + min(first * 0.2, 0)}
+ 1.54n {bitline_level + min(vd, 0)})
vblb blb 0 pwl(0 {bitline_level - max(first * 0.2, 0)} 1.52n {bitline_level - max(first * 0.2, 0)}
+ 1.54n {bitline_level - max(vd, 0)})

* SAE: high 1 ns, low 1 ns, high again for the decision under test
vsae sae 0 pwl(0 0 20p 0 40p {vdd} 1.02n {vdd} 1.04n 0 2.02n 0 2.04n {vdd})
xdut bl blb sae q qb vdd 0 sense_amp

.control
* The outputs are read 4 ns after the second SAE rise, not offset.sp's 0.6 ns. Within a few
* millivolts of the threshold Q and QB are both still low at 0.6 ns and differ by a fraction
* of a millivolt of coupling, which points the wrong way, and at ss_cold the latch takes
* about 2.7 ns to resolve at the bisection's last step. A decision whose outputs are less
* than half the supply apart when read is counted as unresolved.
set firsts = ( 1 -1 )
foreach k 1 2
  alterparam first = $firsts[$k]
  set lo = -0.3
  set hi = 0.3
  set unresolved = 0
  repeat 13
    let mid = ($lo + $hi) / 2
    alterparam vd = $&mid
    reset
    tran 2p 6.04n
    meas tran qend find v(q) at=6.02n
    meas tran qbend find v(qb) at=6.02n
    if abs(qend - qbend) < v(vdd)[0] / 2
      let count = $unresolved + 1
      set unresolved = "$&count"
    end
    if qend > qbend
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  let vos = ($lo + $hi) / 2 * 1000
  if $k = 1
    set after_bl = "$&vos"
    set unresolved_bl = $unresolved
  else
    set after_blb = "$&vos"
    set unresolved_blb = $unresolved
  end
end

let vos_after_bl_mv = $after_bl
let vos_after_blb_mv = $after_blb
let history_mv = vos_after_bl_mv - vos_after_blb_mv
let unresolved_after_bl = $unresolved_bl
let unresolved_after_blb = $unresolved_blb
let bracket_edge_after_bl = 0
let bracket_edge_after_blb = 0
if abs(vos_after_bl_mv) > 299.9
  let bracket_edge_after_bl = 1
end
if abs(vos_after_blb_mv) > 299.9
  let bracket_edge_after_blb = 1
end
echo "vos_after_bl_mv = $&vos_after_bl_mv"
echo "vos_after_blb_mv = $&vos_after_blb_mv"
echo "history_mv = $&history_mv"
echo "bracket_edge_after_bl = $&bracket_edge_after_bl"
echo "bracket_edge_after_blb = $&bracket_edge_after_blb"
echo "unresolved_after_bl = $&unresolved_after_bl"
echo "unresolved_after_blb = $&unresolved_after_blb"
.endc
.end
