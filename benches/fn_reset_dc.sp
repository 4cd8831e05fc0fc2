* fn_reset_dc   on-resistance, settling, release step and droop of the reset switch

.param t_ratio = 0.75
.param t_dip   = 0.05
.param swing   = 0.2
.param cnode   = 420f
.param edge    = 50p

vdd vdd 0 {vdd}
vt tbase 0 dc {t_ratio*vdd - t_dip}

* ---------------------------------------------------------------------------
* on-resistance: T side held at its lowest level, node swept over it +- swing
* ---------------------------------------------------------------------------
vnode n tbase dc 0
vton ton tbase dc 0
xon n ton vdd 0 vdd 0 fn_reset

* ---------------------------------------------------------------------------
* settling: a node precharged to T +- swing, switch closing at 1 ns
* ---------------------------------------------------------------------------
vclose rclose 0 pwl(0 0 1n 0 {1n+edge} {vdd})
vclose_b rclose_b 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
vpre pre 0 pwl(0 {vdd} 0.9n {vdd} {0.9n+edge} 0)
vhigh high tbase dc {swing}
vlow low tbase dc {-swing}
shigh high sh pre 0 ideal
slow low sl pre 0 ideal
.model ideal sw vt = 0.6 vh = 0.01 ron = 1 roff = 1e15
csh sh 0 {cnode}
csl sl 0 {cnode}
vtsh tsh tbase dc 0
vtsl tsl tbase dc 0
xsh sh tsh rclose rclose_b vdd 0 fn_reset
xsl sl tsl rclose rclose_b vdd 0 fn_reset

* ---------------------------------------------------------------------------
* release: a node settled at T, switch opening at 3 ns, with and without dummies
* ---------------------------------------------------------------------------
vopen ropen 0 pwl(0 {vdd} 3n {vdd} {3n+edge} 0)
vopen_b ropen_b 0 pwl(0 0 3n 0 {3n+edge} {vdd})
cnr nr 0 {cnode}
cnb nb 0 {cnode}
vtr tr tbase dc 0
vtb tb tbase dc 0
xrelease nr tr ropen ropen_b vdd 0 fn_reset
xbare nb tb ropen_b vdd fn_reset_bare

* The switch alone, as drawn in fn_reset but without its dummies, for the
* step that the dummies cancel.
.subckt fn_reset_bare n t r_b vdd
xmp0 n r_b t vdd sg13_lv_pmos w=36u l=0.13u ng=24 m=1
.ends

* ---------------------------------------------------------------------------
* off current: a node held at T +- swing, switch open
* ---------------------------------------------------------------------------
voffhigh offhigh tbase dc {swing}
vofflow offlow tbase dc {-swing}
xoffhigh offhigh tbase 0 vdd vdd 0 fn_reset
xofflow offlow tbase 0 vdd vdd 0 fn_reset

* ---------------------------------------------------------------------------
* capacitance that the open switch adds to a node at T
* ---------------------------------------------------------------------------
vcap capn tbase dc 0 ac 1
xcap capn tbase 0 vdd vdd 0 fn_reset

* ---------------------------------------------------------------------------
* droop: a node precharged to T +- swing, switch open
* ---------------------------------------------------------------------------
vload load 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vdhigh dhigh tbase dc {swing}
vdlow dlow tbase dc {-swing}
sdhigh dhigh nh load 0 ideal
sdlow dlow nl load 0 ideal
chigh nh 0 {cnode}
clow nl 0 {cnode}
xhigh nh tbase 0 vdd vdd 0 fn_reset
xlow nl tbase 0 vdd vdd 0 fn_reset

.control
op
let off_high_pa = 1e12 * i(voffhigh)
let off_low_pa = 1e12 * i(vofflow)
echo "off_high_pa = $&off_high_pa"
echo "off_low_pa = $&off_low_pa"

let frequency = 1e6
ac lin 1 $&frequency $&frequency
let node_ff = -1e15 * imag(i(vcap)) / (2 * pi * frequency)
echo "node_ff = $&node_ff"

dc vnode -0.2 0.2 0.005
let across = v(n) - v(ton)
let slope = 1 / abs(deriv(i(vnode)))
wrdata ron_sweep.txt across i(vnode) slope

tran 2p 13n
let error_high = abs(v(sh) - v(tbase))
let error_low = abs(v(sl) - v(tbase))
meas tran close_at when v(rclose_b) = {vdd/2} fall = 1
meas tran settled_high when error_high = 0.1m fall = last
meas tran settled_low when error_low = 0.1m fall = last
let settle_high_ns = 1e9 * (settled_high - close_at)
let settle_low_ns = 1e9 * (settled_low - close_at)
echo "settle_high_ns = $&settle_high_ns"
echo "settle_low_ns = $&settle_low_ns"

meas tran release_before find v(nr) at = 2.9n
meas tran release_after find v(nr) at = 5n
meas tran bare_before find v(nb) at = 2.9n
meas tran bare_after find v(nb) at = 5n
meas tran release_q integ i(vtr) from = 2.9n to = 5n
meas tran bare_q integ i(vtb) from = 2.9n to = 5n
let release_step_mv = 1000 * (release_after - release_before)
let bare_step_mv = 1000 * (bare_after - bare_before)
let release_t_fc = 1e15 * release_q
let bare_t_fc = 1e15 * bare_q
echo "release_step_mv = $&release_step_mv"
echo "bare_step_mv = $&bare_step_mv"
echo "release_t_fc = $&release_t_fc"
echo "bare_t_fc = $&bare_t_fc"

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
