* LDO block loop gain and off current

.param iload=200u
.param ipb=10n
.csparam iload_a={iload}

* node held at vdd, read through an ammeter
Vnode nsrc 0 {vdd}
Rnode nsrc vnode 100
Xstore vnode 0 cap_cmim w=856.3u l=856.3u
Vsense vnode vstore 0

* reference stand-in behind its source impedance
Vref2 rsrc 0 0.8
Rref2 rsrc vref2 15meg
Cref2 vref2 0 2p

* PBIAS from one unit carrying ipb, decoupled to the node
XPB pbias pbias vnode vnode sg13_hv_pmos w=1u l=5u
Ipb pbias 0 {ipb}
Xpb vnode pbias cap_cmim w=36.5u l=36.5u

* enable on at the operating point, off from 10 us in the transient
Venable ectl 0 pwl(0 1 10u 1 10.002u 0)
Ben en_src 0 V = v(vnode) * v(ectl)
Benb enb_src 0 V = v(vnode) * (1 - v(ectl))
Ren en_src en 1k
Renb enb_src enb 1k

* RDY held at the node, reference ready
X1 vstore vref2 pbias vstore en enb fb vout 0 ldo

* loop broken at the feedback gate
Vprobe fb vout dc 0 ac 1

* wire loads as at the top level
Xw_vref2 vref2 0 cparasitic c=15f
Xw_pbias pbias 0 cparasitic c=30f
Xw_en en 0 cparasitic c=40f
Xw_enb enb 0 cparasitic c=40f
Xw_vout vout 0 cparasitic c=20f

* load that follows EN
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vnode)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.control
* regulate with EN on
op
let vout_op = v(vout)
let vref2_op = v(vref2)
let iq_ua = (i(Vsense) - iload_a) * 1e6
echo "vout = $&vout_op"
echo "vref2 = $&vref2_op"
let vgate_op = v(x1.gate)
let vsg_pass = v(vstore) - vgate_op
echo "iq_ua = $&iq_ua"
echo "vgate_pass = $&vgate_op"
echo "vsg_pass = $&vsg_pass"
let offset_op = vref2_op - vout_op
set offset_op = "$&offset_op"
set vgate_op = "$&vgate_op"

* take the loop gain T = -vout/fb
ac dec 40 10 1g
let loop = -v(vout) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain_db"

* find the amplifier output floor
* Step FB below VOUT, so the loop raises VOUT and pulls the gate down while the amplifier keeps its
* inputs at VREF2. The floor is the gate level where the input error has grown by 10 mV.
save v(x1.gate) v(fb) v(vref2)
dc Vprobe 0 -1.2 -2m
let input_error = v(vref2) - v(fb) - ($offset_op)
meas dc gate_floor find v(x1.gate) when input_error=0.01 rise=1
let floor_margin_mv = ($vgate_op - gate_floor) * 1e3
echo "gate_floor = $&gate_floor"
echo "floor_margin_mv = $&floor_margin_mv"

* switch EN off, then average the node current late in 4 ms of sleep
save i(Vsense) v(vout)
tran 20n 4m 0 1u
meas tran idd_off avg i(Vsense) from=3.5m to=4m
meas tran vout_off find v(vout) at=4m
let idd_off_na = idd_off * 1e9
let vout_off_mv = vout_off * 1e3
echo "idd_off_na = $&idd_off_na"
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
