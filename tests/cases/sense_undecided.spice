* Stand-in for the sense amplifier that never decides: both outputs stay low.
.subckt sense_amp BL BLB SAE Q QB VDD VSS
RQ Q VSS 1k
RQB QB VSS 1k
.ends
