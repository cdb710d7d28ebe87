* Input pair and one latch node of the sense amplifier, by hand
.subckt pair DA DB GA GB S B
XM1 DA GA S B sg13_lv_nmos w=2u l=0.4u ng=4 m=1
XM2 DB GB S B sg13_lv_nmos w=2u l=0.4u ng=4 m=1
.ends

.subckt sense_amp BL BLB SAE Q QB VDD VSS
X1 T SAE VSS VSS sg13_lv_nmos w=2u l=130n ng=2 m=1
X2 DP DN BL BLB T VSS abba_pair
X3 Q LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
.ends
