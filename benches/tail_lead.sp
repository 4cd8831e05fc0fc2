* tail_lead   charge that the sense gate's tail draws after RESET opens, against the TAIL lead

.param t_ratio = 0.75
.param half_in = 0.011

* ---------------------------------------------------------------------------
* nodes of the decision budget
* ---------------------------------------------------------------------------
* Each node holds the closure's eleven unit tiles at tt and its wiring
* allowance as one capacitor (11 x 18.64 fF + 20 fF). PHI carries the
* gate's live input and, as capacitors, its four other live inputs at their
* tt load with the tails on (37.7 fF each); they sit on other gates and draw
* nothing here, which is the worst case of the differential. TH carries the
* gate's live input and the four dummies that a threshold node read by one
* gate needs (n2, n6, ny0), all on this gate's S. Both nodes hang on T
* through a fn_reset of the closure's size.
.param ctiles  = 225f
.param cinput  = 37.7f

* ---------------------------------------------------------------------------
* timeline
* ---------------------------------------------------------------------------
* TAIL rises at 1 ns and RESET opens a lead later. A first-layer gate is
* released once the plates have settled (E1, 0.15 ns, the ss figure of the
* architecture's timing table) and a second-layer gate 2 ns after release
* (E2, longer than the first decision and completion at ss). The nodes'
* gate keeps E high; a second gate with its inputs 22 mV apart from sources
* and the same dummies on its S is released at E1 for the decision time.
.param tail    = 1n
.param edge    = 50p
.param lead    = 2n
.param release = {tail + lead}
.param first   = {release + 0.15n}

vdd  vdd 0 {vdd}
vt   t   0 {t_ratio*vdd}
vhi  e   0 {vdd}
veb  e_b 0 pwl(0 0 {tail} 0 {tail + edge} {vdd})
vr   r   0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
vrb  r_b 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* ---------------------------------------------------------------------------
* gate on the two floating nodes
* ---------------------------------------------------------------------------
xdut phi th e e_b q q_b s t vdd 0 sttl_sense_x1
cq   q   0 6f
cqb  q_b 0 6f

xresetphi phi t r r_b vdd 0 fn_reset
xresetth  th  t r r_b vdd 0 fn_reset
cphi phi 0 {ctiles + 4 * cinput}
cth  th  0 {ctiles}

* dummy inputs of the live input's size, schematic devices until sttl_load
* is drawn
xdummy1 s th s 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1
xdummy2 s th s 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1
xdummy3 s th s 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1
xdummy4 s th s 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1

* ---------------------------------------------------------------------------
* gate released at E1
* ---------------------------------------------------------------------------
vphid phid 0 {t_ratio*vdd + half_in}
vthd  thd  0 {t_ratio*vdd - half_in}
vfall ed   0 pwl(0 {vdd} {first} {vdd} {first + edge} 0)
xdecide phid thd ed e_b qd qd_b sd t vdd 0 sttl_sense_x1
cqd  qd   0 6f
cqdb qd_b 0 6f
xdummyd1 sd thd sd 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1
xdummyd2 sd thd sd 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1
xdummyd3 sd thd sd 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1
xdummyd4 sd thd sd 0 sg13_lv_nmos w=16u l=0.25u ng=16 m=1

* ---------------------------------------------------------------------------
* one transient per lead, written to tail_points.txt
* ---------------------------------------------------------------------------
* Residuals are the change of PHI - TH from 20 ps before RESET opens, in mV;
* the last one is taken 4 ns after release, when S has nearly settled.
.control
set leads  = ( 250 500 750 1000 1500 2000 2500 3000 4000 )
set points = tail_points.txt
echo "leads_ps = $leads" > $points

foreach lead $leads
  let lead_s = $lead * 1e-12
  alterparam lead = $&lead_s
  reset
  let stop_at = 1e-9 + lead_s + 4.3e-9
  save v(vdd) v(phi) v(th) v(s) v(r_b) v(ed) v(qd) v(qd_b)
  tran 2p $&stop_at

  let half = v(vdd)[0] / 2
  let diff = v(phi) - v(th)
  meas tran open_at when v(r_b) = $&half rise = 1 >> measures.log
  let before_at = open_at - 20p
  let first_at = open_at + 0.15n
  let second_at = open_at + 2n
  let last_at = open_at + 4n
  meas tran diff_before find diff at = $&before_at >> measures.log
  meas tran diff_first find diff at = $&first_at >> measures.log
  meas tran diff_second find diff at = $&second_at >> measures.log
  meas tran diff_last find diff at = $&last_at >> measures.log
  meas tran s_tail find v(s) at = 0.99n >> measures.log
  meas tran s_open find v(s) at = $&before_at >> measures.log
  meas tran s_last find v(s) at = $&last_at >> measures.log
  meas tran e_fall when v(ed) = $&half fall = 1 >> measures.log
  meas tran q_b_fall when v(qd_b) = $&half fall = last >> measures.log
  meas tran q_end find v(qd) at = $&last_at >> measures.log

  let supply_mv = 1000 * v(vdd)[0]
  let first_mv = 1000 * (diff_first - diff_before)
  let second_mv = 1000 * (diff_second - diff_before)
  let last_mv = 1000 * (diff_last - diff_before)
  let s_tail_mv = 1000 * s_tail
  let s_open_mv = 1000 * s_open
  let s_last_mv = 1000 * s_last
  let delay_ps = 1e12 * (q_b_fall - e_fall)
  let q_end_mv = 1000 * q_end
  echo "lead{$lead}_supply_mv = $&supply_mv" >> $points
  echo "lead{$lead}_first_mv = $&first_mv" >> $points
  echo "lead{$lead}_second_mv = $&second_mv" >> $points
  echo "lead{$lead}_last_mv = $&last_mv" >> $points
  echo "lead{$lead}_s_tail_mv = $&s_tail_mv" >> $points
  echo "lead{$lead}_s_open_mv = $&s_open_mv" >> $points
  echo "lead{$lead}_s_last_mv = $&s_last_mv" >> $points
  echo "lead{$lead}_delay_ps = $&delay_ps" >> $points
  echo "lead{$lead}_q_end_mv = $&q_end_mv" >> $points
  destroy all
end
.endc
.end
