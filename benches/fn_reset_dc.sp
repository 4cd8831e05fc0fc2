* fn_reset_dc   on-resistance and droop of the reset switch

.param t_ratio = 0.75
.param sense   = 0.01
.param cnode   = 300f

vdd vdd 0 {vdd}
vt tbase 0 dc {t_ratio*vdd}

* ---------------------------------------------------------------------------
* on-resistance with both sides near v(t), swept by voffset
* ---------------------------------------------------------------------------
voffset t tbase dc 0
vsense n t dc {sense}
xon n t vdd 0 vdd 0 fn_reset
bron ron 0 v = {sense} / abs(i(vsense))

* ---------------------------------------------------------------------------
* droop of a node precharged to T + 0.2 V and T - 0.2 V, switch open
* ---------------------------------------------------------------------------
vload load 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vhigh high tbase dc 0.2
vlow low tbase dc -0.2
shigh high nh load 0 ideal
slow low nl load 0 ideal
.model ideal sw vt = 0.6 vh = 0.01 ron = 1 roff = 1e15
chigh nh 0 {cnode}
clow nl 0 {cnode}
xhigh nh tbase 0 vdd vdd 0 fn_reset
xlow nl tbase 0 vdd vdd 0 fn_reset

.control
dc voffset -0.2 0.2 0.005
wrdata ron_sweep.txt v(ron)

tran 10p 12n
meas tran high_start find v(nh) at = 1.5n
meas tran high_end   find v(nh) at = 11.5n
meas tran low_start  find v(nl) at = 1.5n
meas tran low_end    find v(nl) at = 11.5n
let droop_high_mv = 1000 * (high_end - high_start)
let droop_low_mv = 1000 * (low_end - low_start)
echo "droop_high_mv = $&droop_high_mv"
echo "droop_low_mv = $&droop_low_mv"
.endc
.end
