* Yelgate Vhigh on a slow ramp, for the threshold model
.include circuit/comparator.sp
.include circuit/yelgate.sp

* node: power-up, a quick rise to 1.55 V, 0.1 mV/us to 1.68 V and 1 mV/us to 1.80 V
* The slow part starts 50 mV under Vhigh, where the comparator's ramp lag has settled, and
* ends above the Vhigh of every corner. The quick part after it still gives an edge for a
* Vhigh outside the limit window, so that the model's own row can see such a part.
Vramp rsrc 0 pwl(0 0 20u 1.45 100u 1.45 200u 1.55 1500u 1.68 1620u 1.80)
Rramp rsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = 20u * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en) v(x1.sense) v(x1.vref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 1620u 0 0.35u
let sense = v(x1.sense)
let vref = v(x1.vref)
wrdata model_ramp.dat v(vstore) v(en) sense vref
.endc
.end
