* Reference output testbench

* node level of each run, set by alterparam
* VREF is read with the node at vdd for the reference's own row, then at the levels
* where the thresholds trip (1.6 V for Vhigh, 1.2 V for Vlow) for the threshold model.
.param node={vdd}

* hold the node from the operating point
* The run starts at the running point and checks that VREF holds there. Start-up from a
* node ramped from zero is held on the whole circuit by the startup bench.
Vnode nsrc 0 {node}
Rnode nsrc vnode 100
X1 vnode vref vref2 pbias rdy 0 reference

* load PBIAS and RDY as at the top level
Xw_pbias pbias 0 cparasitic c=30f
Xw_rdy rdy 0 cparasitic c=10f

* one PBIAS unit, read for the comparator testbenches
* Its drain follows PBIAS, so it carries what a diode-connected unit of the comparator
* testbench carries at that PBIAS.
Vunit vnode unit_s 0
Xunit unit_d pbias unit_s vnode sg13_hv_pmos w=1u l=5u
Eunit unit_d 0 pbias 0 1

.nodeset v(x1.pg)={node - 0.65} v(x1.ng)=0.47 v(x1.rs)=0.08 v(x1.vbe)=0.57 v(vref)=0.4 v(vref2)=0.8 v(pbias)={node - 0.65} v(x1.alive)={node} v(x1.start)=0 v(x1.timer)={node} v(x1.rdyb)=0 v(rdy)={node}

.save v(vref) v(vref2) i(Vunit)

.control
* run with the node at vdd
tran 10n 20u 0 100n

* average the outputs late in the run, and the drift since 5 us
meas tran vref_late avg v(vref) from=15u to=20u
meas tran vref2_late avg v(vref2) from=15u to=20u
meas tran vref_early find v(vref) at=5u
let vref_drift_mv = (vref_late - vref_early) * 1000
echo "vref = $&vref_late"
echo "vref2 = $&vref2_late"
echo "vref_drift_mv = $&vref_drift_mv"
meas tran unit_vdd avg i(Vunit) from=15u to=20u
echo "ibias_vdd = $&unit_vdd"
destroy all

* run with the node at the Vhigh level
alterparam node = 1.6
reset
tran 10n 20u 0 100n
meas tran vref_at_vhigh avg v(vref) from=15u to=20u
echo "vref_high = $&vref_at_vhigh"
meas tran unit_vhigh avg i(Vunit) from=15u to=20u
echo "ibias_vhigh = $&unit_vhigh"
destroy all

* run with the node at the Vlow level
alterparam node = 1.2
reset
tran 10n 20u 0 100n
meas tran vref_at_vlow avg v(vref) from=15u to=20u
echo "vref_low = $&vref_at_vlow"
meas tran unit_vlow avg i(Vunit) from=15u to=20u
echo "ibias_vlow = $&unit_vlow"
.endc
.end
