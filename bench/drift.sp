* Yelgate thresholds over 0 to 70 C
.include circuit/comparator.sp
.include circuit/yelgate.sp

* node: power-up, slow rise through Vhigh, slow fall through Vlow
* The ramp is the thresholds bench's: 0.1 mV/us over each limit window and a margin past
* it (1.50 to 1.72 V up, 1.28 to 1.12 V down), and 10 to 100 times faster in between,
* up to 1.80 V, so a threshold outside its window still gives an edge.
Vramp rsrc 0 pwl(0 0 20u 1.45 100u 1.45 150u 1.50 2350u 1.72 2430u 1.80 2482u 1.28 4082u 1.12)
Rramp rsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = 20u * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(en)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* run the ramp at 0, 27 and 70 C
* reset restores the deck's .temp, so each temperature is set after it
foreach temperature 0 27 70
  echo "drift: ramp at $temperature C"
  reset
  option temp=$temperature
  tran 20n 4082u 0 1u
  wrdata drift_{$temperature}c.dat v(vstore) v(en)
  destroy all
end
.endc
.end
