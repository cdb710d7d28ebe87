* sense_amp: written by keisense from its device records
.subckt mos_array_nmos_w300n_l130n_nf1_m1 D G S B
XM1 D G S B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt abba_pair_nmos_w3600n_l130n_nf12 DA DB GA GB S B
XM1 DA GA S B sg13_lv_nmos w=3.6u l=0.13u ng=12 m=1
XM2 DB GB S B sg13_lv_nmos w=3.6u l=0.13u ng=12 m=1
XM3 S S S B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 S S S B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt mos_array_pmos_w150n_l130n_nf1_m1 D G S B
XM1 D G S B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt mos_array_nmos_w150n_l130n_nf1_m1 D G S B
XM1 D G S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt mos_array_pmos_w1500n_l130n_nf1_m1 D G S B
XM1 D G S B sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends

.subckt cross_pair_pmos_w600n_l150n_nf4 DA DB S B
XM1 DA DB S B sg13_lv_pmos w=0.6u l=0.15u ng=4 m=1
XM2 DB DA S B sg13_lv_pmos w=0.6u l=0.15u ng=4 m=1
XM3 S S S B sg13_lv_pmos w=0.15u l=0.15u ng=1 m=1
XM4 S S S B sg13_lv_pmos w=0.15u l=0.15u ng=1 m=1
.ends

.subckt cross_pair_nmos_w150n_l130n_nf1 DA DB S B
XM1 DA DB S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 DB DA S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 DA S S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 DB S S B sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt abba_pair_nmos_w1200n_l130n_nf4 DA DB GA GB S B
XM1 DA GA S B sg13_lv_nmos w=1.2u l=0.13u ng=4 m=1
XM2 DB GB S B sg13_lv_nmos w=1.2u l=0.13u ng=4 m=1
XM3 S S S B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 S S S B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt mos_array_pmos_w300n_l130n_nf1_m1 D G S B
XM1 D G S B sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt mos_array_nmos_w775n_l600n_nf1_m1 D G S B
XM1 D G S B sg13_lv_nmos w=0.775u l=0.6u ng=1 m=1
.ends

.subckt mos_array_pmos_w400n_l130n_nf1_m1 D G S B
XM1 D G S B sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ends

.subckt sense_amp BL BLB SAE Q QB VDD VSS
X1 T SAE VSS VSS mos_array_nmos_w300n_l130n_nf1_m1
X2 FN FP BL BLB T VSS abba_pair_nmos_w3600n_l130n_nf12
X3 FN SAE VDD VDD mos_array_pmos_w150n_l130n_nf1_m1
X4 FP SAE VDD VDD mos_array_pmos_w150n_l130n_nf1_m1
X5 SAEB SAE VDD VDD mos_array_pmos_w150n_l130n_nf1_m1
X6 SAEB SAE VSS VSS mos_array_nmos_w150n_l130n_nf1_m1
X7 TL SAEB VDD VDD mos_array_pmos_w1500n_l130n_nf1_m1
X8 OA OB TL VDD cross_pair_pmos_w600n_l150n_nf4
X9 OA OB VSS VSS cross_pair_nmos_w150n_l130n_nf1
X10 OA OB FN FP VSS VSS abba_pair_nmos_w1200n_l130n_nf4
X11 X SAEB VDD VDD mos_array_pmos_w300n_l130n_nf1_m1
X12 X SAEB VSS VSS mos_array_nmos_w150n_l130n_nf1_m1
X13 X BL X VSS mos_array_nmos_w775n_l600n_nf1_m1
X14 X BLB X VSS mos_array_nmos_w775n_l600n_nf1_m1
X15 LN OA VDD VDD mos_array_pmos_w150n_l130n_nf1_m1
X16 LN OA VSS VSS mos_array_nmos_w150n_l130n_nf1_m1
X17 LP OB VDD VDD mos_array_pmos_w150n_l130n_nf1_m1
X18 LP OB VSS VSS mos_array_nmos_w150n_l130n_nf1_m1
X19 Q LN VDD VDD mos_array_pmos_w400n_l130n_nf1_m1
X20 Q LN VSS VSS mos_array_nmos_w150n_l130n_nf1_m1
X21 QB LP VDD VDD mos_array_pmos_w400n_l130n_nf1_m1
X22 QB LP VSS VSS mos_array_nmos_w150n_l130n_nf1_m1
.ends
