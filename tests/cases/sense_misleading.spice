* Stand-in for a slow sense amplifier whose outputs lean the wrong way before they settle:
* until standin_settle both sit near ground with 1 mV more on the output that will stay low,
* as coupling leaves them on a latch that has not resolved.
.subckt sense_amp BL BLB SAE Q QB VDD VSS
BQ Q VSS v = (time > standin_settle) ? ((v(BL) - v(BLB) > standin_vos) ? v(VDD) : 0) : ((v(BL) - v(BLB) > standin_vos) ? 0 : 1m)
BQB QB VSS v = (time > standin_settle) ? ((v(BL) - v(BLB) > standin_vos) ? 0 : v(VDD)) : ((v(BL) - v(BLB) > standin_vos) ? 1m : 0)
RQ Q VSS 1meg
RQB QB VSS 1meg
.ends
