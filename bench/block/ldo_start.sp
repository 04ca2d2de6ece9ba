* LDO block start on a falling node

.param iload=200u
.param ipb=10n
* Stop when the node is near 1.2 V, counting about 6 uA of quiescent current.
.csparam tstop={1u + 0.44n / (iload + 6u)}
.csparam tend={0.999u + 0.44n / (iload + 6u)}

* node charged to 1.6 V, released 100 ns before enable
Vhold hsrc 0 1.6
Shold hsrc vstore hctl 0 swhold
Vhctl hctl 0 pwl(0 1 0.9u 1 0.902u 0)
.model swhold sw vt=0.5 vh=0 ron=100 roff=1e13
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

* reference stand-in behind its source impedance
Vref2 rsrc 0 0.8
Rref2 rsrc vref2 15meg
Cref2 vref2 0 2p

* PBIAS from one unit carrying ipb, decoupled to the node
XPB pbias pbias vstore vstore sg13_hv_pmos w=1u l=5u
Ipb pbias 0 {ipb}
Xpb vstore pbias cap_cmim w=36.5u l=36.5u

* enable at 1 us, EN at the node level
Venable ectl 0 pwl(0 0 1u 0 1.002u 1)
Ben en_src 0 V = v(vstore) * v(ectl)
Benb enb_src 0 V = v(vstore) * (1 - v(ectl))
Ren en_src en 1k
Renb enb_src enb 1k

* RDY held at the node, reference ready
X1 vstore vref2 pbias vstore en enb vout vout 0 ldo

* wire loads as at the top level
Xw_vref2 vref2 0 cparasitic c=15f
Xw_pbias pbias 0 cparasitic c=30f
Xw_en en 0 cparasitic c=40f
Xw_enb enb 0 cparasitic c=40f
Xw_vout vout 0 cparasitic c=20f

* load that follows EN
Bload vout 0 I = {iload} * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)

.save v(vstore) v(vout) v(vref2)

.control
tran 1n $&tstop 0 2n

* settling into 2% of the value just before the end
meas tran vout_end find v(vout) at=$&tend
meas tran vstore_end find v(vstore) at=$&tend
let band = abs(v(vout) - vout_end) - 0.02 * vout_end
meas tran settled when band=0 fall=last
let settle_ns = (settled - 1u) * 1e9

* largest error from 1 us after enable
let error = abs(v(vout) - 0.8)
meas tran error_max max error from=2u to=$&tend
let vout_error_mv = error_max * 1e3

* VREF2 shift 1 us after the edge
meas tran vref2_before find v(vref2) at=0.99u
meas tran vref2_after find v(vref2) at=2u
let vref2_kick_mv = abs(vref2_after - vref2_before) * 1e3

echo "settle_ns = $&settle_ns"
echo "vout_error_mv = $&vout_error_mv"
echo "vref2_kick_mv = $&vref2_kick_mv"
echo "vout_end = $&vout_end"
echo "vstore_end = $&vstore_end"
.endc
.end
