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

* running copy, node held at vdd from the start
* Its core starts near the running point, so it gives the running VREF however the
* start-up circuit behaves, and it is read 250 us after the start so that its legs
* have settled. A DC operating point does not converge on the extracted core, so the
* transient starts from these initial conditions (uic), with every other node at zero.
Vhold hsrc 0 {vdd}
Rhold hsrc vhold 100
Xstore2 vhold 0 cap_cmim w=856.3u l=856.3u
X2 vhold vout2 en2 0 yelgate
Cen2 en2 0 5p
Bload2 vout2 0 I = {iload} * 0.5 * (1 + tanh((v(en2) - 0.5 * v(vhold)) / 0.03)) * tanh(max(v(vout2), 0) / 0.05)
.ic v(vhold)={vdd} v(x2.xref.pg)={vdd - 0.65} v(x2.xref.ng)=0.47 v(x2.xref.rs)=0.08 v(x2.xref.vbe)=0.57 v(x2.vref)=0.4 v(x2.vref2)=0.8 v(x2.pbias)={vdd - 0.65} v(x2.xref.alive)={vdd} v(x2.xref.timer)={vdd} v(x2.rdy)={vdd}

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
