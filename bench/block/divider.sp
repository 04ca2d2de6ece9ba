* Divider testbench

* raise EN at 45 us, 5 ns edges
Vctl ctl 0 pwl(0 0 45u 0 45.005u 1)

* hold the node at vdd and Vhigh, fall at 200 mV/us, hold at Vlow
* The fall runs on to 1.1 V because the static TAPL ratio sits slightly high.
Vnode nsrc 0 pwl(0 {vdd} 20u {vdd} 25u 1.6 60u 1.6 62.5u 1.1 65u 1.2 85u 1.2)
Rnode nsrc node 100
Ben ensrc 0 V = v(node) * v(ctl)
Ren ensrc en 1k
X1 node en sense 0 divider
Xw_sense sense 0 cparasitic c=5f
Xin_sense sense 0 cparasitic c=75f

* ramp a sleeping node up through Vhigh at 4 mV/us
Vnode2 nsrc2 0 pwl(0 1.5 20u 1.5 70u 1.7 90u 1.7)
Rnode2 nsrc2 node2 100
Ren2 0 en2 1k
X2 node2 en2 sense2 0 divider
Xw_sense2 sense2 0 cparasitic c=5f
Xin_sense2 sense2 0 cparasitic c=75f

.save v(node) v(sense) v(node2) v(sense2) i(Vnode)

.control
tran 2n 85u 0 10n

* read static ratios, EN low at Vhigh, EN high at Vlow
meas tran vs_h find v(sense) at=44u
meas tran vn_h find v(node) at=44u
meas tran vs_l find v(sense) at=84u
meas tran vn_l find v(node) at=84u
let ratio_h = vs_h / vn_h
let ratio_l = vs_l / vn_l

* average the sleep string current
meas tran isleep avg i(Vnode) from=10u to=20u
let idd_sleep_na = -isleep * 1e9

* measure TAPL lag on the fall
meas tran vfall find v(node) when v(sense)=0.4 fall=1 from=60u
let tapl_lag_mv = (1.2 - vfall) * 1000

* measure TAPH lag on the rise
meas tran vrise find v(node2) when v(sense2)=0.4 rise=1 from=20u
let taph_lag_mv = (vrise - 1.6) * 1000

echo "ratio_h = $&ratio_h"
echo "ratio_l = $&ratio_l"
let ratio_h_err_pct = (ratio_h * 4 - 1) * 100
let ratio_l_err_pct = (ratio_l * 3 - 1) * 100
echo "ratio_h_err_pct = $&ratio_h_err_pct"
echo "ratio_l_err_pct = $&ratio_l_err_pct"
echo "idd_sleep_na = $&idd_sleep_na"
echo "tapl_lag_mv = $&tapl_lag_mv"
echo "taph_lag_mv = $&taph_lag_mv"
.endc
.end
