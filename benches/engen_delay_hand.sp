* engen_delay_hand   sttl_engen Q rising with Q_B high to EO falling, written by hand

* Typical corner. The model files are found on the kit's own sourcepath, so
* ngspice must start with the .spiceinit of libs.tech/ngspice.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option seed=1
.temp 27

.include ../build/extracted/sttl_engen.spice

* slew is 20 to 80 % of the swing, and the load is the largest of the grid,
* where cell_rise and cell_fall lie 22 % apart. EO_B carries the same load as
* EO, and T sits at the T bias of the macro, as in the Liberty runs. Q rises
* with Q_B high, as a gate that precharges from Q low, and EO falls through
* the series pair of the AOI21, the slower side state at this load.
.param vdd  = 1.2
.param slew = 150p
.param load = 30f

vvdd vdd 0 {vdd}
vvss vss 0 0
vt   t   0 {0.75 * vdd}
vq_b q_b 0 {vdd}
vq   q   0 pwl(0 0 1n 0 {1n + slew / 0.6} {vdd})
ceo_b eo_b 0 {load}
ceo   eo   0 {load}
xdut q q_b eo eo_b t vdd vss sttl_engen

.control
set num_threads=1
tran 0.5p 3n
meas tran delay_fall trig v(q) val=0.6 rise=1 targ v(eo) val=0.6 fall=1
let delay_fall_ps = 1e12 * delay_fall
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end
