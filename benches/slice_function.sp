* slice_function   half-unit decision of the routed slice on its two nodes

* ---------------------------------------------------------------------------
* timeline
* ---------------------------------------------------------------------------
* TAIL rises at 1 ns, and RESET opens 3.5 ns later, the TAIL lead with
* which the sense gate is characterised. One plate moves 50 ps after RESET
* opens, and E falls 0.35 ns after RESET opens.
.param tail    = 1n
.param edge    = 50p
.param lead    = 3.5n
.param open    = {tail + lead}
.param plate   = {open + 50p}
.param release = {open + 0.35n}

* plate steps as shares of VDD, set for each case in the loop below
.param phi_share = 0
.param th_share  = 0

vdd   vdd   0 {vdd}
ve    e     0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
vtail tail  0 pwl(0 0 {tail} 0 {tail + edge} {vdd})
vr    r     0 pwl(0 {vdd} {open} {vdd} {open + edge} 0)
vrb   r_b   0 pwl(0 0 {open} 0 {open + edge} {vdd})
vphip phi_p 0 pwl(0 0 {plate} 0 {plate + edge} {phi_share * vdd})
vthp  th_p  0 pwl(0 0 {plate} 0 {plate + edge} {th_share * vdd})
vd2   d2    0 {vdd}
vd3   d3    0 {vdd}

* ---------------------------------------------------------------------------
* slice
* ---------------------------------------------------------------------------
xslice e tail r r_b phi_p th_p d2 d3 q q_b eo_b j j_b vdd 0 sttl_slice
cq   q    0 6f
cqb  q_b  0 6f
ceob eo_b 0 6f
cj   j    0 6f
cjb  j_b  0 6f

* ---------------------------------------------------------------------------
* one transient per case, written to slice_points.txt
* ---------------------------------------------------------------------------
* In case phi the PHI plate steps by VDD/2, which puts PHI half a unit above
* TH, so Q_B must fall. In case th the TH plate steps instead and Q must
* fall. In case none no plate moves, which gives the release differential
* and the reference of the unit.
* In sttl_sense_x1, PHI drives MI1, whose diode load is mirrored into A, so
* A rises over B when PHI is above TH and Q_B (the inverse of A) falls.
* The release differential is taken from 20 ps before R_B crosses VDD/2.
* Voltages are in mV and instants in ns. A fall time is left at 0 when the
* output never falls through VDD/2 after release, and the run ends 5.6 ns
* after release, past the 5 ns in which a decision must fall.
.control
set cases  = ( phi th none )
set points = slice_points.txt
echo "cases = $cases" > $points

foreach case $cases
  strcmp phi_case $case phi
  strcmp th_case $case th
  if $phi_case = 0
    alterparam phi_share = 0.5
  else
    alterparam phi_share = 0
  end
  if $th_case = 0
    alterparam th_share = 0.5
  else
    alterparam th_share = 0
  end
  reset
  save v(vdd) v(e) v(r_b) v(q) v(q_b) v(xslice.phi) v(xslice.th) v(xslice.xsense.a) v(xslice.xsense.b)
  tran 2p 10.5n

  let half = v(vdd)[0] / 2
  let diff = v(xslice.phi) - v(xslice.th)
  meas tran open_at when v(r_b) = $&half rise = 1 >> measures.log
  meas tran release_at when v(e) = $&half fall = 1 >> measures.log
  let before_at = open_at - 20p
  let gate_at = release_at + 100p
  let window_at = release_at + 5n
  meas tran diff_before find diff at = $&before_at >> measures.log
  meas tran phi_release find v(xslice.phi) at = $&release_at >> measures.log
  meas tran th_release find v(xslice.th) at = $&release_at >> measures.log
  meas tran a_gate find v(xslice.xsense.a) at = $&gate_at >> measures.log
  meas tran b_gate find v(xslice.xsense.b) at = $&gate_at >> measures.log
  meas tran q_window min v(q) from = $&release_at to = $&window_at >> measures.log
  meas tran q_b_window min v(q_b) from = $&release_at to = $&window_at >> measures.log
  meas tran q_after min v(q) from = $&release_at >> measures.log
  meas tran q_b_after min v(q_b) from = $&release_at >> measures.log

  * output falls, 0 where a measure finds none
  let q_fall = 0
  let q_b_fall = 0
  meas tran q_fall when v(q) = $&half fall = 1 td = $&release_at >> measures.log
  meas tran q_b_fall when v(q_b) = $&half fall = 1 td = $&release_at >> measures.log

  let supply_mv = 1000 * v(vdd)[0]
  let open_ns = 1e9 * open_at
  let release_ns = 1e9 * release_at
  let diff_before_mv = 1000 * diff_before
  let phi_mv = 1000 * phi_release
  let th_mv = 1000 * th_release
  let a_mv = 1000 * a_gate
  let b_mv = 1000 * b_gate
  let q_window_mv = 1000 * q_window
  let q_b_window_mv = 1000 * q_b_window
  let q_after_mv = 1000 * q_after
  let q_b_after_mv = 1000 * q_b_after
  let q_fall_ns = 1e9 * q_fall
  let q_b_fall_ns = 1e9 * q_b_fall
  echo "{$case}_supply_mv = $&supply_mv" >> $points
  echo "{$case}_open_ns = $&open_ns" >> $points
  echo "{$case}_release_ns = $&release_ns" >> $points
  echo "{$case}_diff_before_mv = $&diff_before_mv" >> $points
  echo "{$case}_phi_mv = $&phi_mv" >> $points
  echo "{$case}_th_mv = $&th_mv" >> $points
  echo "{$case}_a_mv = $&a_mv" >> $points
  echo "{$case}_b_mv = $&b_mv" >> $points
  echo "{$case}_q_window_mv = $&q_window_mv" >> $points
  echo "{$case}_q_b_window_mv = $&q_b_window_mv" >> $points
  echo "{$case}_q_after_mv = $&q_after_mv" >> $points
  echo "{$case}_q_b_after_mv = $&q_b_after_mv" >> $points
  echo "{$case}_q_fall_ns = $&q_fall_ns" >> $points
  echo "{$case}_q_b_fall_ns = $&q_b_fall_ns" >> $points
  destroy all
end
.endc
.end
