Ratioed mirror: Iout over 4 Iref, output held at the reference gate voltage, 10 uA reference
.param iref=10u

vdd vdd 0 {vdd}
vref vdd feed 0
iref feed iref {iref}
ehold hold 0 iref 0 1
vout hold iout 0
xdut iref iout 0 0 ringed_ratioed_mirror_nmos_w1u_l1u_r4

.control
op
let ratio_error_pct = (i(vout) / (4 * i(vref)) - 1) * 100
let iout_ua = i(vout) * 1e6
let vgs_mv = v(iref) * 1000
echo "ratio_error_pct = $&ratio_error_pct"
echo "iout_ua = $&iout_ua"
echo "vgs_mv = $&vgs_mv"
.endc
.end
