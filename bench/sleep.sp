* Yelgate sleep current
.include circuit/comparator.sp
.include circuit/yelgate.sp

* node ramped to vdd and held, current read through an ammeter
Vramp rsrc 0 pwl(0 0 100u {vdd})
Rramp rsrc vnode 100
Xstore vnode 0 cap_cmim w=856.3u l=856.3u
Vsense vnode vstore 0

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = 20u * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(vout) i(Vsense)

.control
tran 50n 4m 0 1u
meas tran idd avg i(Vsense) from=3.5m to=4m
meas tran vout_late find v(vout) at=4m
meas tran en_late max v(en) from=200u to=4m
let idd_na = idd * 1e9
let vout_sleep_mv = vout_late * 1e3
echo "idd_na = $&idd_na"
echo "vout_sleep_mv = $&vout_sleep_mv"
echo "en_sleep_v = $&en_late"
.endc
.end
