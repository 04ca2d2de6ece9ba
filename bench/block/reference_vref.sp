* Reference output testbench

* hold the node at vdd, ramped from zero in 1 us
Vnode nsrc 0 dc {vdd} pwl(0 0 1u {vdd})
Rnode nsrc vnode 100
X1 vnode vref vref2 pbias rdy 0 reference

* load PBIAS and RDY as at the top level
Xw_pbias pbias 0 cparasitic c=30f
Xw_rdy rdy 0 cparasitic c=10f

.save v(vref) v(vref2)

.control
tran 10n 150u 0 100n

* average the outputs late in the run
meas tran vref_late avg v(vref) from=140u to=150u
meas tran vref2_late avg v(vref2) from=140u to=150u
echo "vref = $&vref_late"
echo "vref2 = $&vref2_late"
.endc
.end
