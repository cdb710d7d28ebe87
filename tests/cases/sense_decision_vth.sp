Input device threshold: one sense amplifier input device with its gate at the bitline level
vgate gate 0 {bitline_level}
vdrain drain 0 50m
xinput drain gate 0 0 sg13_lv_nmos w=2u l=0.4u ng=4

.control
op
let vth_mv = @n.xinput.nsg13_lv_nmos[vth] * 1000
echo "vth_mv = $&vth_mv"
.endc
.end
