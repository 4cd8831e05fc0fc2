* sense_sizing   decision, margin, dip, current and input charge of sttl_sense_x1

.param t_ratio = 0.75
.param cload   = 6f

* ---------------------------------------------------------------------------
* timeline
* ---------------------------------------------------------------------------
* The tail is on for the TAIL lead of the characterisation before E falls,
* as the TAIL, RESET and PLATE steps of the macro give it.
.param tail    = 1n
.param lead    = 3.5n
.param ramp    = 50p
.param release = {tail + lead}
.param settled = {release + 2.5n}
.param stop    = {settled + 1n}

.csparam tail    = {tail}
.csparam ramp    = {ramp}
.csparam release = {release}
.csparam settled = {settled}
.csparam stop    = {stop}

* ---------------------------------------------------------------------------
* gate, fed and loaded
* ---------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vt   t   0 {t_ratio*vdd}
veb  e_b 0 pwl(0 0 {tail} 0 {tail + ramp} {vdd})
ve   e   0 pwl(0 {vdd} {release} {vdd} {release + ramp} 0)
vphi phi 0 dc 0.8
vth  th  0 dc 0.8

xdut phi th e e_b q q_b s t vdd 0 sttl_sense_x1
cq   q   0 {cload}
cqb  q_b 0 {cload}

* ---------------------------------------------------------------------------
* one transient per point, written to sense_points.txt
* ---------------------------------------------------------------------------
.control
set senses      = ( phi phi phi phi th )
set differences = ( 5 10 22 50 22 )
set signs       = ( 1 1 1 1 -1 )
set inputs      = ( 1 2 3 4 5 )
set modes       = ( 600 700 800 900 1050 )
set points      = sense_points.txt

let settled_ps = 1e12 * settled
echo "resolved_from_ps = $&settled_ps" > $points
let lead_from = tail + ramp

foreach mode $modes
  foreach index $inputs
    set point = $senses[$index]$differences[$index]_cm$mode
    let phi_volts = ($mode + $signs[$index] * $differences[$index] / 2) / 1000
    let th_volts = ($mode - $signs[$index] * $differences[$index] / 2) / 1000
    alter vphi dc = $&phi_volts
    alter vth dc = $&th_volts

    save v(vdd) v(e) v(q) v(q_b) v(xdut.a) v(xdut.b) i(vdd) i(vphi) i(vth)
    tran 1p $&stop

    * The first of A and B to cross VDD/2 is found on the greater of the
    * two, because a measure on the node that loses would fail. The output
    * that ends low is timed at its last fall, so that a dip of the other
    * output below VDD/2 is not taken for the decision.
    let half = v(vdd)[0] / 2
    let leading = (v(xdut.a) + v(xdut.b) + abs(v(xdut.a) - v(xdut.b))) / 2
    let last = length(v(q)) - 1
    let q_low = v(q)[last] lt v(q_b)[last]
    let q_b_low = v(q_b)[last] lt v(q)[last]
    let falling = q_low * v(q) + q_b_low * v(q_b)
    meas tran e_fall when v(e) = $&half fall = 1 >> measures.log
    meas tran output_fall when falling = $&half fall = last >> measures.log
    meas tran crossing when leading = $&half rise = 1 from = $&release >> measures.log
    meas tran a_at_crossing find v(xdut.a) at = $&crossing >> measures.log
    meas tran b_at_crossing find v(xdut.b) at = $&crossing >> measures.log
    meas tran q_least min v(q) from = $&release to = $&stop >> measures.log
    meas tran q_b_least min v(q_b) from = $&release to = $&stop >> measures.log
    meas tran lead_current avg i(vdd) from = $&lead_from to = $&release >> measures.log
    meas tran resolved_current avg i(vdd) from = $&settled to = $&stop >> measures.log
    meas tran phi_charge integ i(vphi) from = $&tail to = $&release >> measures.log
    meas tran th_charge integ i(vth) from = $&tail to = $&release >> measures.log

    * units of the points file, current and charge drawn from the sources
    let supply_mv = 1000 * v(vdd)[0]
    let e_fall_ps = 1e12 * e_fall
    let output_fall_ps = 1e12 * output_fall
    let a_mv = 1000 * a_at_crossing
    let b_mv = 1000 * b_at_crossing
    let q_least_mv = 1000 * q_least
    let q_b_least_mv = 1000 * q_b_least
    let lead_ua = -1e6 * lead_current
    let resolved_ua = -1e6 * resolved_current
    let phi_fc = -1e15 * phi_charge
    let th_fc = -1e15 * th_charge

    echo "{$point}_supply_mv = $&supply_mv" >> $points
    echo "{$point}_e_fall_ps = $&e_fall_ps" >> $points
    echo "{$point}_output_fall_ps = $&output_fall_ps" >> $points
    echo "{$point}_a_mv = $&a_mv" >> $points
    echo "{$point}_b_mv = $&b_mv" >> $points
    echo "{$point}_q_least_mv = $&q_least_mv" >> $points
    echo "{$point}_q_b_least_mv = $&q_b_least_mv" >> $points
    echo "{$point}_lead_ua = $&lead_ua" >> $points
    echo "{$point}_resolved_ua = $&resolved_ua" >> $points
    echo "{$point}_phi_fc = $&phi_fc" >> $points
    echo "{$point}_th_fc = $&th_fc" >> $points
    destroy all
  end
end
.endc
.end
