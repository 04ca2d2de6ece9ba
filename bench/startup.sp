* Yelgate reference start-up and early enable
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param ramp=1m
.param iload=20u
.csparam read_at={ramp + 50u}
.csparam hold_end={ramp + 250u}
.csparam max_step={ramp / 1000 + 50n}

* node ramped from zero to vdd
Vramp rsrc 0 pwl(0 0 {ramp} {vdd})
Rramp rsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

X1 vstore vout en 0 yelgate
Cen en 0 5p
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

* running copy, node brought to vdd in 1 us whatever the ramp
* It gives the running VREF however the start-up circuit behaves: the bench pulls its
* core mirror gate down for 5 us (as the start-up device does), and it is read 250 us
* after the start, once its legs have settled. Both copies start from zero (uic),
* because a DC operating point does not converge on the extracted core and a copy
* started at the node level with its other nodes at zero forward-biases the wells.
Vhold hsrc 0 pwl(0 0 1u {vdd})
Rhold hsrc vhold 100
Xstore2 vhold 0 cap_cmim w=856.3u l=856.3u
X2 vhold vout2 en2 0 yelgate
Cen2 en2 0 5p
Bload2 vout2 0 I = {iload} * 0.5 * (1 + tanh((v(en2) - 0.5 * v(vhold)) / 0.03)) * tanh(max(v(vout2), 0) / 0.05)
Ikick2 x2.xref.pg 0 pwl(0 0 2u 0 2.1u 2u 7u 2u 7.1u 0)

.save v(vstore) v(en) v(x1.vref) v(x2.vref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* ramp from zero and read both references 50 us after it
tran 10n $&hold_end 0 $&max_step uic
meas tran vref_late find v(x1.vref) at=$&read_at
meas tran vref_op find v(x2.vref) at=$&hold_end
let vref_ratio = vref_late / vref_op
echo "vref_ratio = $&vref_ratio"
wrdata startup.dat v(vstore) v(en)
.endc
.end
