* Yelgate on a node that sags to 0.5 V and comes back
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param iload=200u

* node: sleep at 1.3 V, fall at 0.2 mV/us, 1 ms at 0.5 V, rise at 0.5 mV/us
Vnode nsrc 0 pwl(0 0 100u 1.3 500u 1.3 4500u 0.5 5500u 0.5 8000u 1.75 8100u 1.75)
Rnode nsrc vstore 10
Cstore vstore 0 1.1n

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(vout) v(x1.vref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 8100u 0 1u
let vref = v(x1.vref)
wrdata gap.dat v(vstore) v(en) v(vout) vref
.endc
.end
