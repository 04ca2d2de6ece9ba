* Yelgate charge-and-burst cycle
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param iload=200u
.param rharvest=100k rfall=1e12

* harvester, 2.0 V behind 100 kOhm
Vharvest hsrc 0 pwl(0 0 1u 2.0)
Rharvest hsrc vstore {rharvest}

* slow-fall source, open during the cycle
Vfall fsrc 0 pwl(0 0 20u 1.45 100u 1.45 130u 1.75 150u 1.75 190u 1.32 310u 1.08)
Rfall fsrc vstore {rfall}

* storage capacitor, 1.1 nF
* The store is held at the specification's value at every corner. A cap_cmim store would take
* the corner's capacitance, 10% high at ss_cold, and slow the node's fall through the burst.
Cstore vstore 0 1.1n

* supply current of the IP, read outside it
Vidd vstore vip 0
X1 vip vout en 0 yelgate

* rated EN load, a load-switch gate
Cen en 0 5p

* load switched by EN, kept off a dead output
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(vout) v(x1.vref) i(Vidd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* charge and burst
tran 5n 450u 0 20n
let vref = v(x1.vref)
let idd = i(Vidd)
wrdata cycle.dat v(vstore) v(en) v(vout) vref idd
destroy all

* static Vlow on a slow fall
alterparam rharvest=1e12
alterparam rfall=100
reset
tran 20n 310u 0 0.2u
wrdata slowfall.dat v(vstore) v(en)
.endc
.end
