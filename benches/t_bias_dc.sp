* t_bias_dc   ratio, temperature drift, source resistance and current of the T divider

vdd vdd 0 {vdd}
iinject 0 t dc 0
xdut t vdd 0 t_bias

.control
op
let vdd_volts = v(vdd)
let t_volts = v(t)
let supply_ua = -1e6 * i(vdd)
echo "vdd_volts = $&vdd_volts"
echo "t_volts = $&t_volts"
echo "supply_ua = $&supply_ua"

* current into T in three steps for the source resistance
dc iinject -1u 1u 1u
wrdata t_bias_inject.txt v(t)

* temperature last, so that the corner's own temperature holds above
dc temp -40 125 1
wrdata t_bias_temp.txt v(t) i(vdd)
.endc
.end
