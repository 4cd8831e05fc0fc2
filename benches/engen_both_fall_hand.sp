* engen_both_fall_hand   sttl_engen EO when Q and Q_B both fall some time apart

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

* Q falls at 1 ns and Q_B a skew later, both with 100 ps ramps, as a gate
* near its offset that ends with both outputs low. Each output carries 8 fF.
.param vdd  = 1.2
.param skew = 20p

vvdd vdd 0 {vdd}
vvss vss 0 0
vt   t   0 {0.75 * vdd}
vq   q   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vq_b q_b 0 pwl(0 {vdd} {1n + skew} {vdd} {1.1n + skew} 0)
ceo   eo   0 8f
ceo_b eo_b 0 8f
xdut q q_b eo eo_b t vdd vss sttl_engen

.control
set num_threads=1
foreach skew 20 50 100 200
  let skew_s = $skew * 1e-12
  alterparam skew = $&skew_s
  reset
  tran 1p 3n
  meas tran peak max v(eo) from=0.9n to=3n
  let peak_mv = 1000 * peak
  echo "eo_peak_mv_{$skew}ps = $&peak_mv"
  destroy all
end
.endc
.end
