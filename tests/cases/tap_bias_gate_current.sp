* tap_bias_gate_current   gate current of one device of each kind at T = 0.9 V

vdd vdd 0 1.2
vn gn 0 dc 0.9
xmn 0 gn 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
vp sp 0 dc 0.9
xmp sp 0 sp vdd sg13_lv_pmos w=10u l=2u ng=1 m=1

.control
op
let nmos_na = -i(vn) * 1e9
let pmos_na = -i(vp) * 1e9
echo "nmos_na = $&nmos_na"
echo "pmos_na = $&pmos_na"
.endc
.end
