* LDO block stop at the disable edge

.param iload=200u
.param ipb=10n

* node held at vdd
Vnode nsrc 0 {vdd}
Rnode nsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

* reference stand-in behind its source impedance
Vref2 rsrc 0 0.8
Rref2 rsrc vref2 15meg
Cref2 vref2 0 2p

* PBIAS from one unit carrying ipb, decoupled to the node
XPB pbias pbias vstore vstore sg13_hv_pmos w=1u l=5u
Ipb pbias 0 {ipb}
Xpb vstore pbias cap_cmim w=36.5u l=36.5u

* comparator output stand-in, falling at 1 us with a 20 ns edge
Vin insrc 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
Rin insrc in 1k

* enable buffer for the EN and ENB edges, RDY held at the node
Xbuf vstore in vstore en enb 0 enable_buffer
Vsense vstore vldo 0
X1 vldo vref2 pbias vstore en enb vout vout 0 ldo

* rated EN load and wire loads as at the top level
Cen en 0 5p
Xw_vref2 vref2 0 cparasitic c=15f
Xw_pbias pbias 0 cparasitic c=30f
Xw_in in 0 cparasitic c=5f
Xw_en en 0 cparasitic c=40f
Xw_enb enb 0 cparasitic c=40f
Xw_vout vout 0 cparasitic c=20f

* load switched by EN
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(enb) v(vout) v(x1.gate) v(x1.nbias) i(Vsense)

.control
tran 0.1n 13u 0 1n

* take the regulated output before the edge
meas tran vout_before find v(vout) at=0.99u
meas tran vnode find v(vstore) at=0.99u

* find the EN and ENB midpoints
let half = 0.5 * v(vstore)
meas tran ten_f when v(en)=half fall=1
meas tran tenb_r when v(enb)=half rise=1
let enb_lag_ns = (tenb_r - ten_f) * 1e9

* peak over 1 us from the EN edge
let tend = ten_f + 1u
let t20 = ten_f + 20n
meas tran vout_peak max v(vout) from=$&ten_f to=$&tend
let near_peak = vout_peak - 0.1m
meas tran tpeak when v(vout)=near_peak rise=1 from=$&ten_f
let peak_ns = (tpeak - ten_f) * 1e9
let rise_mv = (vout_peak - vout_before) * 1e3

* lowest output up to the EN edge
meas tran vout_low min v(vout) from=0.9u to=$&ten_f
let dip_mv = (vout_before - vout_low) * 1e3

* pass gate 20 ns after the EN edge
meas tran gate_20ns find v(x1.gate) at=$&t20

* LDO supply current after the EN edge
let t1u = ten_f + 1u
let t2u = ten_f + 2u
let t10u = ten_f + 10u
meas tran i_1us find i(Vsense) at=$&t1u
meas tran i_2us find i(Vsense) at=$&t2u
meas tran i_10us find i(Vsense) at=$&t10u
meas tran nbias_20ns find v(x1.nbias) at=$&t20
let ioff_1us_ua = i_1us * 1e6
let ioff_2us_ua = i_2us * 1e6
let ioff_10us_ua = i_10us * 1e6

echo "vnode = $&vnode"
echo "vout_before = $&vout_before"
echo "vout_peak = $&vout_peak"
echo "rise_mv = $&rise_mv"
echo "peak_ns = $&peak_ns"
echo "dip_mv = $&dip_mv"
echo "enb_lag_ns = $&enb_lag_ns"
echo "gate_20ns = $&gate_20ns"
echo "nbias_20ns = $&nbias_20ns"
echo "ioff_1us_ua = $&ioff_1us_ua"
echo "ioff_2us_ua = $&ioff_2us_ua"
echo "ioff_10us_ua = $&ioff_10us_ua"
.endc
.end
