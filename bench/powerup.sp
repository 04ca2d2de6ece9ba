* Yelgate supply current at power-up
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param rsource=100k
* The node reaches 1.45 V after 1.29 time constants of the source and the store.
.csparam stop_time={2 * rsource * 1.1n}
.csparam max_step={rsource * 1.1n / 400}

* harvester into the store, IP current read through an ammeter
Vharvest hsrc 0 pwl(0 0 1u 2.0)
Rharvest hsrc vnode {rsource}
Xstore vnode 0 cap_cmim w=856.3u l=856.3u
Vsense vnode vstore 0

X1 vstore vout en 0 yelgate
Bload vout 0 I = 20u * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vnode) v(en) v(vout) i(Vsense)

.control
* charge the node from zero past 1.45 V
tran 10n $&stop_time 0 $&max_step

* take the highest current below 1.45 V
meas tran node_at_limit when v(vnode)=1.45 rise=1
meas tran idd_peak max i(Vsense) from=0 to=node_at_limit
meas tran peak_time max_at i(Vsense) from=0 to=node_at_limit
meas tran node_at_peak find v(vnode) at=peak_time
meas tran en_max max v(en) from=0 to=node_at_limit
meas tran vout_max max v(vout) from=0 to=node_at_limit
let powerup_ua = idd_peak * 1e6
let limit_us = node_at_limit * 1e6
let peak_us = peak_time * 1e6
echo "powerup_ua = $&powerup_ua"
echo "peak_node_v = $&node_at_peak"
echo "peak_us = $&peak_us"
echo "node_1v45_us = $&limit_us"
echo "en_max_v = $&en_max"
echo "vout_max_v = $&vout_max"
.endc
.end
