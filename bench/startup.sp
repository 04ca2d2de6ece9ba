* Yelgate reference start-up and early enable
.include circuit/comparator.sp
.include circuit/yelgate.sp

.param ramp=1m
.param iload=20u

* ramp time as a node voltage, for the control block
Vramptime ramptime 0 {ramp}

* node ramped from zero to vdd; the DC value serves the operating point
Vramp rsrc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rramp rsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

X1 vstore vout en 0 yelgate
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

* running point of the reference core
.nodeset v(x1.xref.pg)={vdd - 0.65} v(x1.xref.ng)=0.47 v(x1.xref.rs)=0.08 v(x1.xref.vbe)=0.57 v(x1.vref)=0.4 v(x1.vref2)=0.8 v(x1.pbias)={vdd - 0.65} v(x1.xref.alive)={vdd} v(x1.xref.start)=0 v(x1.xref.timer)={vdd} v(x1.xref.rdyb)=0 v(x1.rdy)={vdd}

.save v(vstore) v(en) v(x1.vref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* running operating point at vdd
op
let vref_running = v(x1.vref)
let read_at = v(ramptime) + 50u
let max_step = v(ramptime) / 200 + 50n
set vref_op = "$&vref_running"
set read_at = "$&read_at"
set max_step = "$&max_step"
echo "vref_op = $vref_op"
destroy all

* ramp from zero and read the reference 50 us after it
tran 10n $read_at 0 $max_step
meas tran vref_late find v(x1.vref) at=$read_at
let vref_ratio = vref_late / $vref_op
echo "vref_ratio = $&vref_ratio"
wrdata startup.dat v(vstore) v(en)
.endc
.end
