* Threshold path testbench
.include circuit/comparator.sp

* reference bias current at each corner
* The reference's PTAT current over rhigh gives about 7, 10 and 14 nA at ss_cold, tt
* and ff_hot. The bench picks it from the corner's node level.
.param ibias = {vdd < 1.25 ? 7n : vdd > 1.6 ? 14n : 10n}
.param ton = 5u

* raise EN through the real buffer at ton, 5 ns input edge
Vgo gosrc 0 pwl(0 0 {ton} 0 {ton + 5n} 1)

* fall from 1.6 V at 200 mV/us from the enable edge, through Vlow at ton + 2 us
Vn1 n1src 0 pwl(0 1.6 {ton} 1.6 {ton + 2.5u} 1.1 {ton + 4u} 1.1)
Rn1 n1src node1 10
Xd1 pb1 pb1 node1 node1 sg13_hv_pmos w=1u l=5u
Ib1 pb1 0 {ibias}
Cp1 node1 pb1 1p
Vr1 r1src 0 0.4
Rr1 r1src inn1 10meg
Cr1 inn1 0 0.5p
Bgo1 go1 0 V = v(node1) * v(gosrc)
Xbuf1 node1 go1 node1 en1 enb1 0 enable_buffer
Xdiv1 node1 en1 sense1 0 divider
Xcmp1 node1 sense1 inn1 pb1 en1 out1 0 comparator
Xload1 node1 out1 node1 lden1 ldenb1 0 enable_buffer
Xw_sense1 sense1 0 cparasitic c=5f
Xw_out1 out1 0 cparasitic c=10f
Xw_en1 en1 0 cparasitic c=20f
Xw_enb1 enb1 0 cparasitic c=20f
Bh1 half1 0 V = v(node1) / 2

* same at the lowest Vlow, VREF 6% low and the node falling through 1.13 V
Vn2 n2src 0 pwl(0 1.6 {ton} 1.6 {ton + 2.75u} 1.05 {ton + 4u} 1.05)
Rn2 n2src node2 10
Xd2 pb2 pb2 node2 node2 sg13_hv_pmos w=1u l=5u
Ib2 pb2 0 {ibias}
Cp2 node2 pb2 1p
Vr2 r2src 0 {1.13 / 3}
Rr2 r2src inn2 10meg
Cr2 inn2 0 0.5p
Bgo2 go2 0 V = v(node2) * v(gosrc)
Xbuf2 node2 go2 node2 en2 enb2 0 enable_buffer
Xdiv2 node2 en2 sense2 0 divider
Xcmp2 node2 sense2 inn2 pb2 en2 out2 0 comparator
Xload2 node2 out2 node2 lden2 ldenb2 0 enable_buffer
Xw_sense2 sense2 0 cparasitic c=5f
Xw_out2 out2 0 cparasitic c=10f
Xw_en2 en2 0 cparasitic c=20f
Xw_enb2 enb2 0 cparasitic c=20f
Bh2 half2 0 V = v(node2) / 2

* shunt every node with 1 TOhm
* The switched-off tail legs and burst string leave nodes that only leakage defines,
* and two copies of the path then fail the operating point at ss_cold. The shunts
* move VREF by 4 uV.
.option rshunt=1e12

.save v(node1) v(sense1) v(inn1) v(out1) v(half1) v(xcmp1.tail) v(xdiv1.tapl)
.save v(node2) v(sense2) v(inn2) v(out2) v(half2) v(xcmp2.tail)

.control
tran 1n 9u 0 5n

* measure the disable lag from the node crossing 3 VREF
* The tail headroom is read as the node crosses, with VSTORE exactly 1.2 V.
echo "measuring disable lag at 1.2 V"
meas tran tcross1 when v(node1)=1.2 fall=1
meas tran tout1 when v(out1)=v(half1) fall=1 from=6u
meas tran sense_x1 find v(sense1) at=tcross1
meas tran inn_x1 find v(inn1) at=tcross1
meas tran node_out1 find v(node1) at=tout1
meas tran tapl_x1 find v(xdiv1.tapl) at=tcross1
meas tran tail_x1 find v(xcmp1.tail) at=tcross1
let delay_ns = (tout1 - tcross1) * 1e9
let lag_mv = (1.2 - node_out1) * 1000
let tap_lag_mv = 3 * (sense_x1 - 0.4) * 1000
let vref_shift_mv = (inn_x1 - 0.4) * 1000
let comparator_lag_mv = lag_mv - 3 * (sense_x1 - inn_x1) * 1000
let mux_lag_mv = 3 * (sense_x1 - tapl_x1) * 1000
let tail_vsd_mv = (1.2 - tail_x1) * 1000

* repeat at the lowest Vlow
echo "measuring disable lag at 1.13 V"
meas tran tcross2 when v(node2)=1.13 fall=1
meas tran tout2 when v(out2)=v(half2) fall=1 from=6u
meas tran node_out2 find v(node2) at=tout2
meas tran tail_x2 find v(xcmp2.tail) at=tcross2
let delay_low_ns = (tout2 - tcross2) * 1e9
let lag_low_mv = (1.13 - node_out2) * 1000
let tail_vsd_low_mv = (1.13 - tail_x2) * 1000

echo "delay_ns = $&delay_ns"
echo "lag_mv = $&lag_mv"
echo "tap_lag_mv = $&tap_lag_mv"
echo "mux_lag_mv = $&mux_lag_mv"
echo "vref_shift_mv = $&vref_shift_mv"
echo "comparator_lag_mv = $&comparator_lag_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "delay_low_ns = $&delay_low_ns"
echo "lag_low_mv = $&lag_low_mv"
echo "tail_vsd_low_mv = $&tail_vsd_low_mv"
.endc
.end
