Sense amplifier history check: one decision at vd, one precharge after 200 mV of the sign first
* The transient is the history bench's, so a vd placed on either side of a threshold it
* measured must decide that way.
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
tran 2p 6.04n
let half = v(vdd)[0] / 2

* first decision just before SAE falls
meas tran first_q_end find v(q) at=1.0n
meas tran first_qb_end find v(qb) at=1.0n
let first_decided_bl = 0
if first_q_end > first_qb_end
  let first_decided_bl = 1
end

* decision under test, read as the history bench reads it
meas tran q_end find v(q) at=6.02n
meas tran qb_end find v(qb) at=6.02n
let decided_bl = 0
if q_end > qb_end
  let decided_bl = 1
end
let resolved = 0
if abs(q_end - qb_end) >= half
  let resolved = 1
end

echo "first_decided_bl = $&first_decided_bl"
echo "decided_bl = $&decided_bl"
echo "resolved = $&resolved"
echo "q_v = $&q_end"
echo "qb_v = $&qb_end"
.endc
.end
