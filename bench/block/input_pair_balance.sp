* Input pair balance testbench

* mirror 1 uA from the node into the common source
* The mirror output sits only about 0.1 V below the node at ss_cold, so the mirror
* is wide and long to stay in weak inversion and keep the tail within 3% of 1 uA.
Vsup vdd 0 {vdd}
Iref pb 0 1u
Xmr pb pb vdd vdd sg13_hv_pmos w=40u l=2u
Xmt tail pb vdd vdd sg13_hv_pmos w=40u l=2u
Vtail tail s 0

* hold both gates at VREF and both drains at 0.3 V
Vg1 g1 0 0.4
Vg2 g2 0 0.4
Vd1 d1 0 0.3
Vd2 d2 0 0.3
X1 s g1 g2 d1 d2 input_pair

.control
op

* compare the drain currents
let id1 = i(Vd1)
let id2 = i(Vd2)
let imbalance_pct = 100 * (id1 - id2) / (id1 + id2)
let vsg_mv = (v(s) - 0.4) * 1000
let itail_na = i(Vtail) * 1e9

echo "imbalance_pct = $&imbalance_pct"
echo "vsg_mv = $&vsg_mv"
echo "itail_na = $&itail_na"
.endc
.end
