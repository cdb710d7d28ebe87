* a small extracted netlist for the history study's tests, written by hand
.subckt sense_amp BL BLB SAE Q QB VDD VSS
X0 fn BL t VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X1 fp BLB t VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X2 VDD SAE fn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 VDD SAE fp VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 fp saeb fn VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X5 fn SAE fp VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X6 fn SAE fp VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 xdut/fp xdut/SAE xdut/fn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 fn fp 1.2e-16
Cw1 SAE fn 3.4e-17
.ends sense_amp
