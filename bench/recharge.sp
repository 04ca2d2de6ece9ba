* Yelgate second burst after a slow recharge
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param iload=200u

* node: first burst, fall through Vlow, 0.1 mV/us recharge, second burst
Vramp rsrc 0 pwl(0 0 20u 1.45 100u 1.45 130u 1.75 140u 1.75 150u 1.15 200u 1.15 5200u 1.65 5250u 1.75 5300u 1.75)
Rramp rsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(vout)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 5300u 0 1u
wrdata recharge.dat v(vstore) v(en) v(vout)
.endc
.end
