* tap_bias_ac   decoupling capacitance and leakage of T

.param t_ratio = 0.75

vdd vdd 0 {vdd}
vt t 0 dc {t_ratio*vdd} ac 1
xcell t vdd 0 tap_bias

.control
op
let t_current_na = -i(vt) * 1e9
echo "t_current_na = $&t_current_na"

let frequency = 1e6
ac lin 1 $&frequency $&frequency
let decap_ff = -imag(i(vt)) * 1e15 / (2 * pi * frequency)
echo "decap_ff = $&decap_ff"
.endc
.end
