Sense amplifier tracking: BL discharged by a current sink while SAE is low, G - GB over BL - BLB at SAE
* The sink draws current for the time that takes 70 mV off 100 fF, ending as SAE rises.
.param current=40u
.param ramp={70m * 100f / current}

vdd vdd 0 {vdd}
vsource source 0 {bitline_level}
vswitch switch 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
sswitch_bl bl source switch 0 bitline_switch
sswitch_blb blb source switch 0 bitline_switch
.model bitline_switch sw vt={vdd / 2} vh=0 ron=50 roff=1e15
cbl bl 0 100f
cblb blb 0 100f
isink bl 0 pwl(0 0 {2n - ramp} 0 {2n - ramp + 1p} {current} 2n {current} {2n + 1p} 0)

* SAE driver on the supply
vsae_b sae_b 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
xdriver_p sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver_n sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u

xdut bl blb sae q qb vdd 0 sense_amp
cq q 0 5f
cqb qb 0 5f

.control
tran 1p 2.5n
let half = v(vdd)[0] / 2
meas tran sae_rise when v(sae)=$&half rise=1
meas tran bl_at find v(bl) at=$&sae_rise
meas tran blb_at find v(blb) at=$&sae_rise
meas tran g_at find v(xdut.g) at=$&sae_rise
meas tran gb_at find v(xdut.gb) at=$&sae_rise
let tracking = (g_at - gb_at) / (bl_at - blb_at)
echo "tracking = $&tracking"
.endc
.end
