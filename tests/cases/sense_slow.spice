* Stand-in for a slow sense amplifier in the offset benches: an ideal comparator whose
* threshold on V(BL) - V(BLB) is standin_vos, in V, and whose outputs stay low until
* standin_settle after time zero, in s.
.subckt sense_amp BL BLB SAE Q QB VDD VSS
BQ Q VSS v = (time > standin_settle) ? ((v(BL) - v(BLB) > standin_vos) ? v(VDD) : 0) : 0
BQB QB VSS v = (time > standin_settle) ? ((v(BL) - v(BLB) > standin_vos) ? 0 : v(VDD)) : 0
RQ Q VSS 1meg
RQB QB VSS 1meg
.ends
