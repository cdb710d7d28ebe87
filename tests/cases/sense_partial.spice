* Stand-in for a sense amplifier whose winning output rises only to standin_high, in V, at
* standin_settle after time zero, in s, while the other stays at ground.
.subckt sense_amp BL BLB SAE Q QB VDD VSS
BQ Q VSS v = (time > standin_settle) ? ((v(BL) - v(BLB) > standin_vos) ? standin_high : 0) : 0
BQB QB VSS v = (time > standin_settle) ? ((v(BL) - v(BLB) > standin_vos) ? 0 : standin_high) : 0
RQ Q VSS 1meg
RQB QB VSS 1meg
.ends
