* a small extracted netlist for the parasitics study's tests, written by hand
.subckt sense_amp BL BLB SAE Q QB VDD VSS
X0 t t t VSS sg13_lv_nmos ad=57f pd=0.68u as=9.0879p ps=76.12u w=0.3u l=0.13u pre_layout=0
X1 fn BL t VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 x BL x VSS sg13_lv_nmos ad=0.204p pd=1.88u as=1.7344p ps=16.6u w=0.6u l=0.6u pre_layout=0
C0 oa VSS 2.0f
C1 VSS ob 3.6f
C2 fn fp 1.6f
C3 BL t 3.1f
.ends sense_amp
