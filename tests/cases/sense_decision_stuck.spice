* Sense amplifier whose outputs never leave VSS, so neither sign is decided.
.subckt sense_amp BL BLB SAE Q QB VDD VSS
rq Q VSS 1k
rqb QB VSS 1k
.ends
