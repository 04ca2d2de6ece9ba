* Yelgate after a gap in the harvest
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param iload=200u

* charger to 1.3 V, opened at 0.5 ms as a rectifier's output is when the field stops
Vcharge csrc 0 pwl(0 0 100u 1.3)
Scharge csrc vstore copen 0 chargeswitch
Vcopen copen 0 pwl(0 1 500u 1 501u 0)

* harvester, 2.0 V behind 100 kOhm, back 5 ms later
Vharvest hsrc 0 2.0
Rharvest hsrc hout 100k
Sharvest hout vstore hback 0 chargeswitch
Vhback hback 0 pwl(0 0 5500u 0 5501u 1)
.model chargeswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)

* storage capacitor, 1.1 nF
Cstore vstore 0 1.1n

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(vout) v(x1.vref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 5900u 0 1u
let vref = v(x1.vref)
wrdata gap.dat v(vstore) v(en) v(vout) vref
.endc
.end
