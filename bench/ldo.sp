* Yelgate LDO regulation and loop gain
.include circuit/yelgate.sp

.param iload=200u

* node held at vdd
Vnode nsrc 0 {vdd}
Rnode nsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

* reference, buffer forced on past RDY, regulator
Xref vstore vref vref2 pbias rdy 0 reference
Xbuf vstore vstore vstore en enb 0 enable_buffer
Xldo vstore vref2 pbias rdy en enb fb vout 0 ldo

* loop broken at the feedback gate
Vprobe fb vout dc 0 ac 1

* wire loads as at the top level
Xw_vref vref 0 cparasitic c=15f
Xw_vref2 vref2 0 cparasitic c=15f
Xw_pbias pbias 0 cparasitic c=30f
Xw_rdy rdy 0 cparasitic c=10f
Xw_en en 0 cparasitic c=40f
Xw_enb enb 0 cparasitic c=40f
Xw_vout vout 0 cparasitic c=20f

Bload vout 0 I = {iload} * tanh(max(v(vout), 0) / 0.05)

* rated EN load
Cen en 0 5p

* running point of the reference core
.nodeset v(xref.pg)={vdd - 0.65} v(xref.ng)=0.47 v(xref.rs)=0.08 v(xref.vbe)=0.57 v(vref)=0.4 v(vref2)=0.8 v(pbias)={vdd - 0.65} v(xref.alive)={vdd} v(xref.start)=0 v(xref.timer)={vdd} v(xref.rdyb)=0 v(rdy)={vdd} v(xref.room)={vdd} v(xref.nand1)=0

.control
* find the operating point by a long transient where Newton fails
* The extracted reference has no converging operating point at some corners, and the
* default 10 us transient fallback leaves its core away from the running point.
optran 1 1 1 100n 300u 20u
op
let vout_op = v(vout)
let vref2_op = v(vref2)
echo "vout = $&vout_op"
echo "vref2 = $&vref2_op"

* pass gate against the floor of the error amplifier
let pass_vsg_mv = (v(vstore) - v(xldo.gate)) * 1000
let gate_mv = v(xldo.gate) * 1000
let cascode_vds_mv = (v(xldo.gate) - v(xldo.d2)) * 1000
let pair_vds_mv = (v(xldo.d2) - v(xldo.tail)) * 1000
let tail_vds_mv = v(xldo.tail) * 1000
echo "pass_vsg_mv = $&pass_vsg_mv"
echo "gate_mv = $&gate_mv"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "tail_vds_mv = $&tail_vds_mv"

* loop gain T = -vout/fb
ac dec 40 10 10g
let loop = -v(vout) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* write the loop for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ldo_loop.dat loop_db loop_deg

meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain_db"

* take the gain margin where the phase crosses -180 deg
* A failed measure keeps an older vector of its name, so none is left to keep.
unlet f180 loop_180_db
meas ac f180 when loop_deg=-180 fall=1
meas ac loop_180_db find loop_db at=f180
let gm_db = -loop_180_db
let f180_mhz = f180 / 1e6
echo "gm_db = $&gm_db"
echo "f180_mhz = $&f180_mhz"
.endc
.end
