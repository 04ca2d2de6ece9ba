* Divider tracking and ratios
.param tfall=2u

* node held, then a 200 mV/us fall from 1.6 V
Vnode nsrc 0 pwl(0 1.6 20u 1.6 {20u + tfall} 1.2 40u 1.2)
Rnode nsrc vstore 100
Ven en 0 pwl(0 0 5u 0 5.005u 1.6)
Venb enb 0 pwl(0 1.6 5u 1.6 5.005u 0)
X1 vstore en enb sense 0 divider
Xw sense 0 cparasitic c=15f

.save v(vstore) v(sense) i(Vnode)

.control
option numdgt=7
tran 2n 40u 0 10n
meas tran tap_h find v(sense) at=4.9u
meas tran ratio_l_v find v(sense) at=19.9u
meas tran cross when v(sense)=0.4 fall=1
meas tran node_at find v(vstore) at=cross
let ratio_h = tap_h / 1.6
let ratio_l = ratio_l_v / 1.6
let tapl_lag_mv = 1e3 * (3 * 0.4 - node_at)
echo "ratio_h = $&ratio_h"
echo "ratio_l = $&ratio_l"
echo "tapl_lag_mv = $&tapl_lag_mv"
.endc
.end
