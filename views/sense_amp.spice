* sense_amp: written by keisense from its device records
.subckt abba_pair_nmos_w7200n_l130n_nf8_ts540n_ends DA DB GA GB S B
XM1 DA GA S B sg13_lv_nmos w=7.2u l=0.13u ng=8 m=1
XM2 DB GB S B sg13_lv_nmos w=7.2u l=0.13u ng=8 m=1
XM3 S S S B sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM4 S S S B sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
.ends

.subckt dense_row_nmos_l130n_nf2_edb922 T SAE VSS B
XM1 T SAE VSS B sg13_lv_nmos w=0.3u l=0.13u ng=2 m=1
.ends

.subckt abba_pair_nmos_w3600n_l130n_nf4 DA DB GA GB S B
XM1 DA GA S B sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1
XM2 DB GB S B sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1
XM3 S S S B sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM4 S S S B sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
.ends

.subckt cross_pair_nmos_w600n_l130n_nf1 DA DB S B
XM1 DA DB S B sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM2 DB DA S B sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM3 DA S S B sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM4 DB S S B sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

.subckt dense_row_nmos_l600n_nf1_1_1_08efdc VSS G GC SAEB SAE B
XM1 VSS G VSS B sg13_lv_nmos w=2u l=0.6u ng=1 m=1
XM2 GC SAEB VSS B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 SAEB SAE VSS B sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
.ends

.subckt dense_row_nmos_l600n_nf1_1_1_86fff8 VSS GB GCB SAEB SAE B
XM1 VSS GB VSS B sg13_lv_nmos w=2u l=0.6u ng=1 m=1
XM2 GCB SAEB VSS B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 SAEB SAE VSS B sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
.ends

.subckt dense_row_nmos_l130n_nf1_1_fd22e6 LN OA VSS Q B
XM1 LN OA VSS B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 Q LN VSS B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt dense_row_nmos_l130n_nf1_1_5c4362 LP OB VSS QB B
XM1 LP OB VSS B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 QB LP VSS B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt cross_pair_pmos_w1800n_l150n_nf4 DA DB S B
XM1 DA DB S B sg13_lv_pmos w=1.8u l=0.15u ng=4 m=1
XM2 DB DA S B sg13_lv_pmos w=1.8u l=0.15u ng=4 m=1
XM3 S S S B sg13_lv_pmos w=0.45u l=0.15u ng=1 m=1
XM4 S S S B sg13_lv_pmos w=0.45u l=0.15u ng=1 m=1
.ends

.subckt mos_across_pmos_w150n_l130n D G S B
XM1 D G S B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt dense_row_pmos_l130n_nf1_1_1_1_f4768e TL SAEB VDD FN SAE LN OA Q B
XM1 TL SAEB VDD B sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM2 FN SAE VDD B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 LN OA VDD B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM4 Q LN VDD B sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ends

.subckt dense_row_pmos_l130n_nf1_1_1_1_10894d TL SAEB VDD FP SAE LP OB QB B
XM1 TL SAEB VDD B sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM2 FP SAE VDD B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 LP OB VDD B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM4 QB LP VDD B sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ends

.subckt dense_row_pmos_l130n_nf1_1_1_1_1_04a483 BL SAEB MG SAE G GC VDD B
XM1 BL SAEB BL B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 MG SAE BL B sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM3 G GC MG B sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM4 GC SAEB VDD B sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM5 SAEB SAE VDD B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt dense_row_pmos_l130n_nf1_1_1_1_1_1d5eba BLB SAEB MGB SAE GB GCB VDD B
XM1 BLB SAEB BLB B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 MGB SAE BLB B sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM3 GB GCB MGB B sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM4 GCB SAEB VDD B sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM5 SAEB SAE VDD B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt sense_amp BL BLB SAE Q QB VDD VSS
X1 FN FP G GB T VSS abba_pair_nmos_w7200n_l130n_nf8_ts540n_ends
X2 T SAE VSS VSS dense_row_nmos_l130n_nf2_edb922
X3 OA OB FN FP VSS VSS abba_pair_nmos_w3600n_l130n_nf4
X4 OA OB VSS VSS cross_pair_nmos_w600n_l130n_nf1
X5 VSS G GC SAEB SAE VSS dense_row_nmos_l600n_nf1_1_1_08efdc
X6 VSS GB GCB SAEB SAE VSS dense_row_nmos_l600n_nf1_1_1_86fff8
X7 LN OA VSS Q VSS dense_row_nmos_l130n_nf1_1_fd22e6
X8 LP OB VSS QB VSS dense_row_nmos_l130n_nf1_1_5c4362
X9 OA OB TL VDD cross_pair_pmos_w1800n_l150n_nf4
X10 FN SAE FP VDD mos_across_pmos_w150n_l130n
X11 TL SAEB VDD FN SAE LN OA Q VDD dense_row_pmos_l130n_nf1_1_1_1_f4768e
X12 TL SAEB VDD FP SAE LP OB QB VDD dense_row_pmos_l130n_nf1_1_1_1_10894d
X13 BL SAEB MG SAE G GC VDD VDD dense_row_pmos_l130n_nf1_1_1_1_1_04a483
X14 BLB SAEB MGB SAE GB GCB VDD VDD dense_row_pmos_l130n_nf1_1_1_1_1_1d5eba
.ends
