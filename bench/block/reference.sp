* Reference testbench

* node at vdd for the operating point, ramped from zero in 1 us for the transient
Vnode nsrc 0 dc {vdd} pwl(0 0 1u {vdd})
Rnode nsrc vnode 100
Vsense vnode vstore 0
X1 vstore vref vref2 pbias rdy 0 reference

* load PBIAS and RDY as at the top level
Xw_pbias pbias 0 cparasitic c=30f
Xw_rdy rdy 0 cparasitic c=10f

.nodeset v(x1.pg)={vdd - 0.65} v(x1.ng)=0.47 v(x1.rs)=0.08 v(x1.vbe)=0.57 v(vref)=0.4 v(vref2)=0.8 v(pbias)={vdd - 0.65} v(x1.alive)={vdd} v(x1.start)=0 v(x1.timer)={vdd} v(x1.rdyb)=0 v(rdy)={vdd}

.save v(vref) v(vref2) v(rdy) v(vstore) i(Vsense)

.control
* running point at vdd
op
let vref_op = v(vref)
let vref2_op = v(vref2)
let idd_na = i(Vsense) * 1e9
echo "vref = $&vref_op"
echo "vref2 = $&vref2_op"
echo "idd_na = $&idd_na"
set vref_op = "$&vref_op"

* line sweep
dc Vnode 1.0 1.8 0.2
let vref_line_mv = (v(vref)[4] - v(vref)[0]) * 1e3
echo "vref_line_mv = $&vref_line_mv"

* start from a 1 us ramp
tran 10n 150u 0 100n
meas tran t_ready when v(rdy)=v(vstore)/2 rise=1
meas tran vref_ready find v(vref) at=t_ready
meas tran vref_51u find v(vref) at=51u
let ready_us = t_ready * 1e6
let vref_start_ratio = vref_51u / $vref_op
let ready_ratio = vref_ready / $vref_op
echo "ready_us = $&ready_us"
echo "ready_ratio = $&ready_ratio"
echo "vref_start_ratio = $&vref_start_ratio"
.endc
.end
