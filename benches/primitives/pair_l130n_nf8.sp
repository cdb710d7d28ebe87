ABBA pair offset, 1.2 um / 0.13 um a side in eight fingers: input difference at equal drain currents, 20 uA tail
.param vcm=0.8 itail=20u

vdd vdd 0 {vdd}
vda vdd da 0
vdb vdd db 0
vgb gb 0 {vcm}
vin ga gb 0
itail s 0 {itail}
xdut da db ga gb s 0 ringed_abba_pair_nmos_w1200n_l130n_nf8

.control
dc vin -100m 100m 0.5m
let idiff = i(vda) - i(vdb)
meas dc vos when idiff=0
let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
