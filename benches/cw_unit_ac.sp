* cw_unit_ac   capacitance of one unit tile and ratio error of rows of four

.param t_ratio  = 0.75

vdd vdd 0 {vdd}
vt t 0 dc {t_ratio*vdd}

* ---------------------------------------------------------------------------
* one tile: plate driven, node held at T through a current probe
* ---------------------------------------------------------------------------
vplate plate 0 dc 0 ac 1
vnode node t dc 0
xtile plate node t vdd 0 cw_unit

* ---------------------------------------------------------------------------
* one tile: node driven, plate held at 0, for all that the node strip carries
* ---------------------------------------------------------------------------
vstrip strip t dc 0 ac 1
xstrip 0 strip t vdd 0 cw_unit

* ---------------------------------------------------------------------------
* row of four: one copy for each driven plate, the other plates held at 0
* ---------------------------------------------------------------------------
vdrive drive 0 dc 0 ac 1
vn0 n0 t dc 0
vn1 n1 t dc 0
vn2 n2 t dc 0
vn3 n3 t dc 0
xrow0 drive 0 0 0 n0 t vdd 0 cw_unit_row4
xrow1 0 drive 0 0 n1 t vdd 0 cw_unit_row4
xrow2 0 0 drive 0 n2 t vdd 0 cw_unit_row4
xrow3 0 0 0 drive n3 t vdd 0 cw_unit_row4

* ---------------------------------------------------------------------------
* row of four with its first tile drawn larger, the same way
* ---------------------------------------------------------------------------
vw0 w0 t dc 0
vw1 w1 t dc 0
vw2 w2 t dc 0
vw3 w3 t dc 0
xnarrow0 drive 0 0 0 w0 t vdd 0 cw_unit_row4_narrow
xnarrow1 0 drive 0 0 w1 t vdd 0 cw_unit_row4_narrow
xnarrow2 0 0 drive 0 w2 t vdd 0 cw_unit_row4_narrow
xnarrow3 0 0 0 drive w3 t vdd 0 cw_unit_row4_narrow

.control
let frequency = 1e6
ac lin 1 $&frequency $&frequency
let scale = 1e15 / (2 * pi * frequency)
let unit_ff = imag(i(vnode)) * scale
let node_total_ff = -imag(i(vstrip)) * scale
echo "node_total_ff = $&node_total_ff"
let tile0_ff = imag(i(vn0)) * scale
let tile1_ff = imag(i(vn1)) * scale
let tile2_ff = imag(i(vn2)) * scale
let tile3_ff = imag(i(vn3)) * scale
echo "unit_ff = $&unit_ff"
echo "tile0_ff = $&tile0_ff"
echo "tile1_ff = $&tile1_ff"
echo "tile2_ff = $&tile2_ff"
echo "tile3_ff = $&tile3_ff"
let narrow0_ff = imag(i(vw0)) * scale
let narrow1_ff = imag(i(vw1)) * scale
let narrow2_ff = imag(i(vw2)) * scale
let narrow3_ff = imag(i(vw3)) * scale
echo "narrow0_ff = $&narrow0_ff"
echo "narrow1_ff = $&narrow1_ff"
echo "narrow2_ff = $&narrow2_ff"
echo "narrow3_ff = $&narrow3_ff"
.endc
.end
