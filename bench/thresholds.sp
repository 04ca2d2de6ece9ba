* Yelgate thresholds on a slow ramp
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param iload=20u

* node: power-up, slow rise through Vhigh, slow fall through Vlow
* The node moves at 0.1 mV/us over each threshold's limit window and a margin past it
* (1.50 to 1.72 V up, 1.28 to 1.12 V down), and 10 to 100 times faster in between. The
* quick parts reach 1.80 V and start from there down, so a threshold outside its window
* still gives an edge, and a figure that fails its row.
Vramp rsrc 0 pwl(0 0 20u 1.45 100u 1.45 150u 1.50 2350u 1.72 2430u 1.80 2482u 1.28 4082u 1.12)
Rramp rsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* cap the step: mismatch samples 18 (1 us) and 23 (0.5 us) stopped at the falling edge
tran 20n 4082u 0 0.35u
wrdata ramp.dat v(vstore) v(en)
.endc
.end
