* Stand-in for the sense amplifier in the offset bench: an ideal comparator whose
* threshold on V(BL) - V(BLB) is the parameter standin_vos, in V.
.subckt sense_amp BL BLB SAE Q QB VDD VSS
BQ Q VSS v = (v(BL) - v(BLB) > standin_vos) ? v(VDD) : 0
BQB QB VSS v = (v(BL) - v(BLB) > standin_vos) ? 0 : v(VDD)
RQ Q VSS 1meg
RQB QB VSS 1meg
.ends
