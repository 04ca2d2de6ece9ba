* Comparator testbench
.include circuit/comparator.sp

.param vhi=1.6 vlo=1.2

* reference bias current at each corner
* The reference's PTAT current over rhigh gives about 7, 10 and 14 nA at ss_cold, tt
* and ff_hot. The bench picks it from the corner's node level.
.param ibias = {vdd < 1.25 ? 7n : vdd > 1.6 ? 14n : 10n}

* ramp INP up at 25 uV/us in sleep
Vs1 vs1 0 {vhi}
Xd1 pb1 pb1 vs1 vs1 sg13_hv_pmos w=1u l=5u
Ib1 pb1 0 {ibias}
Cp1 vs1 pb1 1p
Vr1 rsrc1 0 0.4
Rr1 rsrc1 inn1 10meg
Cr1 inn1 0 2p
Vp1 inp1 0 pwl(0 0.395 50u 0.395 450u 0.405)
Ve1 en1 0 0
X1 vs1 inp1 inn1 pb1 en1 out1 0 comparator
Xw1 out1 0 cparasitic c=10f

* ramp INP down at 60 mV/us in a burst at Vlow
Vs2 vs2 0 {vlo}
Xd2 pb2 pb2 vs2 vs2 sg13_hv_pmos w=1u l=5u
Ib2 pb2 0 {ibias}
Cp2 vs2 pb2 1p
Vr2 rsrc2 0 0.4
Rr2 rsrc2 inn2 10meg
Cr2 inn2 0 2p
Vp2 inp2 0 pwl(0 0.43 20u 0.43 21u 0.37)
Ve2 esrc2 0 pwl(0 0 1u 0 1.005u {vlo})
Re2 esrc2 en2 1k
X2 vs2 inp2 inn2 pb2 en2 out2 0 comparator
Xw2 out2 0 cparasitic c=10f
Vh2 half2 0 {vlo / 2}

* toggle EN at Vhigh for the INN kick
Vs3 vs3 0 {vhi}
Vm3 vs3 vc3 0
Xd3 pb3 pb3 vs3 vs3 sg13_hv_pmos w=1u l=5u
Ib3 pb3 0 {ibias}
Cp3 vs3 pb3 1p
Vr3 rsrc3 0 0.4
Rr3 rsrc3 inn3 10meg
Cr3 inn3 0 2p
Vp3 inp3 0 0.5
Ve3 esrc3 0 pwl(0 0 100u 0 100.005u {vhi} 200u {vhi} 200.005u 0)
Re3 esrc3 en3 1k
X3 vc3 inp3 inn3 pb3 en3 out3 0 comparator
Xw3 out3 0 cparasitic c=10f

* hold a sleeping comparator at vdd
Vs4 vs4 0 {vdd}
Vm4 vs4 vc4 0
Xd4 pb4 pb4 vs4 vs4 sg13_hv_pmos w=1u l=5u
Ib4 pb4 0 {ibias}
Cp4 vs4 pb4 1p
Vr4 rsrc4 0 0.4
Rr4 rsrc4 inn4 10meg
Cr4 inn4 0 2p
Vp4 inp4 0 0.35
Ve4 en4 0 0
X4 vc4 inp4 inn4 pb4 en4 out4 0 comparator
Xw4 out4 0 cparasitic c=10f

* ramp INP down at 1 mV/us in a burst at Vlow
Vs5 vs5 0 {vlo}
Xd5 pb5 pb5 vs5 vs5 sg13_hv_pmos w=1u l=5u
Ib5 pb5 0 {ibias}
Cp5 vs5 pb5 1p
Vr5 rsrc5 0 0.4
Rr5 rsrc5 inn5 10meg
Cr5 inn5 0 2p
Vp5 inp5 0 pwl(0 0.41 60u 0.41 80u 0.39)
Ve5 en5 0 {vlo}
X5 vs5 inp5 inn5 pb5 en5 out5 0 comparator
Xw5 out5 0 cparasitic c=10f

.save v(inp1) v(inn1) v(out1) v(inp2) v(inn2) v(out2) v(half2) v(inn3) i(Vm3) i(Vm4) v(inp5) v(inn5) v(out5) v(inn1)

.control
tran 5n 450u 0 20n

* measure trip offset on the slow ramp
meas tran ttrip when v(out1)=0.8 rise=1 from=50u
meas tran inp_trip find v(inp1) at=ttrip
meas tran inn_trip find v(inn1) at=ttrip
let offset_mv = (inp_trip - inn_trip) * 1000

* measure trip offset in a burst
meas tran ttrip5 when v(out5)=v(half2) fall=1 from=60u
meas tran inp_trip5 find v(inp5) at=ttrip5
meas tran inn_trip5 find v(inn5) at=ttrip5
let burst_offset_mv = (inp_trip5 - inn_trip5) * 1000

* measure delay from the input crossing to OUT at half the node
meas tran tcross when v(inp2)=v(inn2) fall=1 from=10u
meas tran tout when v(out2)=v(half2) fall=1 from=10u
let delay_ns = (tout - tcross) * 1e9

* read the INN shift 1 us after each enable edge
meas tran inn_on find v(inn3) at=99.9u
meas tran inn_on1 find v(inn3) at=101u
meas tran inn_off find v(inn3) at=199.9u
meas tran inn_off1 find v(inn3) at=201u
meas tran inn_max max v(inn3) from=100u to=199.9u
meas tran inn_min min v(inn3) from=200u to=300u
let kick_rise_mv = (inn_on1 - inn_on) * 1000
let kick_fall_mv = (inn_off1 - inn_off) * 1000
let inn_kick_mv = max(abs(kick_rise_mv), abs(kick_fall_mv))
let inn_peak_rise_mv = (inn_max - inn_on) * 1000
let inn_peak_fall_mv = (inn_min - inn_off) * 1000

* average supply currents, sleep late in the run, burst at Vhigh
meas tran isleep avg i(Vm4) from=350u to=450u
meas tran iburst avg i(Vm3) from=150u to=199u
let idd_na = isleep * 1e9
let idd_burst_ua = iburst * 1e6

echo "offset_mv = $&offset_mv"
echo "burst_offset_mv = $&burst_offset_mv"
echo "delay_ns = $&delay_ns"
echo "idd_na = $&idd_na"
echo "idd_burst_ua = $&idd_burst_ua"
echo "inn_kick_mv = $&inn_kick_mv"
echo "kick_rise_mv = $&kick_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"
echo "inn_peak_rise_mv = $&inn_peak_rise_mv"
echo "inn_peak_fall_mv = $&inn_peak_fall_mv"
.endc
.end
