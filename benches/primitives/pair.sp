ABBA pair offset: input difference at equal drain currents, 20 uA tail
.param vcm=0.8 itail=20u

vdd vdd 0 {vdd}
vda vdd da 0
vdb vdd db 0
vgb gb 0 {vcm}
vin ga gb 0
itail s 0 {itail}
xdut da db ga gb s 0 ringed_abba_pair_nmos_w2u_l500n_nf4

.control
dc vin -60m 60m 0.5m
let idiff = i(vda) - i(vdb)
meas dc vos when idiff=0
let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
