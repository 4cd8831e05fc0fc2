* t_bias_powerup   T at power-up, loaded with its decoupling and six reset nodes

.param ramp  = 100n
.param cnode = 420f

* VDD ramps while E is held high, so every reset switch is closed; VDD is
* valid once it reaches 99 %
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbias t vdd 0 t_bias

* one tap_bias beside every fn_reset
xtap1 t vdd 0 tap_bias
xtap2 t vdd 0 tap_bias
xtap3 t vdd 0 tap_bias
xtap4 t vdd 0 tap_bias
xtap5 t vdd 0 tap_bias
xtap6 t vdd 0 tap_bias

* six floating nodes of the closure's largest capacitance on T, the switch's own
* excluded
xreset1 n1 t vdd 0 vdd 0 fn_reset
xreset2 n2 t vdd 0 vdd 0 fn_reset
xreset3 n3 t vdd 0 vdd 0 fn_reset
xreset4 n4 t vdd 0 vdd 0 fn_reset
xreset5 n5 t vdd 0 vdd 0 fn_reset
xreset6 n6 t vdd 0 vdd 0 fn_reset
cn1 n1 0 {cnode}
cn2 n2 0 {cnode}
cn3 n3 0 {cnode}
cn4 n4 0 {cnode}
cn5 n5 0 {cnode}
cn6 n6 0 {cnode}

.control
* the power-up hold of the architecture, section 1
let hold = 3u

tran 1n 6u 0 2n
let valid = 0.99 * v(vdd)[length(v(vdd)) - 1]
meas tran ramp_end when v(vdd) = $&valid rise = 1
meas tran t_final find v(t) at = 6u
meas tran n_final find v(n6) at = 6u
let t_error = abs(v(t) - t_final)
let n_error = abs(v(n6) - t_final)
meas tran t_settled when t_error = 1m fall = last
meas tran n_settled when n_error = 1m fall = last
let t_powerup_us = 1e6 * (t_settled - ramp_end)
let n_powerup_us = 1e6 * (n_settled - ramp_end)
let hold_end = ramp_end + hold
meas tran t_at_hold find v(t) at = $&hold_end
let t_hold_error_mv = 1000 * abs(t_at_hold - t_final)
let t_final_ratio = t_final / v(vdd)[length(v(vdd)) - 1]
echo "t_powerup_us = $&t_powerup_us"
echo "n_powerup_us = $&n_powerup_us"
echo "t_hold_error_mv = $&t_hold_error_mv"
echo "t_final_ratio = $&t_final_ratio"
.endc
.end
