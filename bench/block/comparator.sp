* Comparator testbench
.include circuit/comparator.sp

.param vhi=1.6 vlo=1.2

* waveform of each test, set by alterparam before its run
* The node is at vdd (level 0), Vhigh (1) or Vlow (2), and EN is low (0) or at the
* node (1) before, between and after its two edges.
.param level=0 inp_start=0.35 inp_end=0.35 ramp_from=1u ramp_time=1u
.param en_before=0 en_between=0 en_on=1u en_off=2u
.param supply = {level == 0 ? vdd : level == 1 ? vhi : vlo}

* one comparator, run through every test in turn
* The tests share one instance, so that the sleep and burst offsets of a sample belong
* to the same comparator, and every step solves one extracted pair instead of five.
Vs vs 0 {supply}
Vm vs vc 0

* bias from one PBIAS unit at the reference's unit current
* The model bench sets the three currents from the reference testbench of the same
* corner and sample, at vdd, Vhigh and Vlow. The values here serve hand runs.
.param ibias_vdd=10.5n ibias_vhigh=10.5n ibias_vlow=10.5n
.param ibias = {level == 0 ? ibias_vdd : level == 1 ? ibias_vhigh : ibias_vlow}
Xd pb pb vs vs sg13_hv_pmos w=1u l=5u
Ib pb 0 {ibias}
Cp vs pb 1p

* drive INN from 0.4 V behind 10 MOhm, as VREF
* INN is set for the solver too. With the VREF leg fault the operating point of the
* sleep ramp failed from a guess of INN at zero and fell back to a transient one.
.nodeset v(inn)=0.4
Vr rsrc 0 0.4
Rr rsrc inn 10meg
Cr inn 0 2p
Vp inp 0 pwl(0 {inp_start} {ramp_from} {inp_start} {ramp_from + ramp_time} {inp_end})
Ve esrc 0 pwl(0 {en_before * supply} {en_on} {en_before * supply} {en_on + 5n} {en_between * supply}
+ {en_off} {en_between * supply} {en_off + 5n} {en_before * supply})
Re esrc en 1k
X1 vc inp inn pb en out 0 comparator
Xw out 0 cparasitic c=10f
Vh half 0 {supply / 2}

.save v(inp) v(inn) v(out) v(half) i(Vm)

.control
* read the sleep current at vdd, OUT low
echo "comparator: sleep current at vdd"
reset
op
let idd_na = i(Vm) * 1e9
echo "idd_na = $&idd_na"
destroy all

* find the static sleep trip point with a DC sweep
* The sweep spans 30 mV each side of VREF, about ten offset sigmas. The extracted pair
* converges slowly in a transient while OUT is low in sleep, so the slow ramp below
* is kept to a window around this point.
echo "comparator: static sleep trip point"
alterparam level = 1
reset
dc Vp 0.37 0.43 0.1m
meas dc inp_static when v(out)=v(half) rise=1
meas dc inn_static find v(inn) at=inp_static
let static_offset_mv = (inp_static - inn_static) * 1000
echo "static_offset_mv = $&static_offset_mv"
let window_start = inp_static - 2m
let window_end = inp_static + 2.5m
alterparam inp_start = $&window_start
alterparam inp_end = $&window_end
destroy all

* ramp INP up at 25 uV/us in sleep through that point
* The ramp starts 2 mV under the static point from a settled operating point with
* OUT low, so the ramp lag (about 0.7 mV) has built up before the trip.
echo "comparator: sleep ramp at 25 uV/us"
alterparam ramp_from = 10u
alterparam ramp_time = 180u
reset
tran 5n 190u 0 200n
meas tran ttrip when v(out)=v(half) rise=1 from=10u
meas tran inp_trip find v(inp) at=ttrip
meas tran inn_trip find v(inn) at=ttrip
let offset_mv = (inp_trip - inn_trip) * 1000
echo "offset_mv = $&offset_mv"
destroy all

* ramp INP down at 1 mV/us in a burst at Vlow
echo "comparator: burst ramp at 1 mV/us"
alterparam level = 2
alterparam inp_start = 0.42
alterparam inp_end = 0.38
alterparam ramp_from = 20u
alterparam ramp_time = 40u
alterparam en_before = 1
alterparam en_between = 1
reset
tran 5n 60u 0 20n
meas tran ttrip_burst when v(out)=v(half) fall=1 from=20u
meas tran inp_burst find v(inp) at=ttrip_burst
meas tran inn_burst find v(inn) at=ttrip_burst
let burst_offset_mv = (inp_burst - inn_burst) * 1000
echo "burst_offset_mv = $&burst_offset_mv"
destroy all

* enable at 1 us, then ramp INP down at 60 mV/us at Vlow
echo "comparator: delay at 60 mV/us"
alterparam inp_start = 0.43
alterparam inp_end = 0.37
alterparam ramp_from = 20u
alterparam ramp_time = 1u
alterparam en_before = 0
alterparam en_on = 1u
alterparam en_off = 30u
reset
tran 5n 25u 0 20n
meas tran tcross when v(inp)=v(inn) fall=1 from=10u
meas tran tout when v(out)=v(half) fall=1 from=10u
let delay_ns = (tout - tcross) * 1e9
echo "delay_ns = $&delay_ns"
destroy all

* toggle EN at Vhigh for the INN kick and the burst current
echo "comparator: enable edges at Vhigh"
alterparam level = 1
alterparam inp_start = 0.5
alterparam inp_end = 0.5
alterparam en_on = 20u
alterparam en_off = 120u
reset
tran 5n 220u 0 20n
meas tran inn_on find v(inn) at=19.9u
meas tran inn_on1 find v(inn) at=21u
meas tran inn_off find v(inn) at=119.9u
meas tran inn_off1 find v(inn) at=121u
meas tran inn_max max v(inn) from=20u to=119.9u
meas tran inn_min min v(inn) from=120u to=220u
meas tran iburst avg i(Vm) from=70u to=119u
let kick_rise_mv = (inn_on1 - inn_on) * 1000
let kick_fall_mv = (inn_off1 - inn_off) * 1000
let inn_kick_mv = max(abs(kick_rise_mv), abs(kick_fall_mv))
let inn_peak_rise_mv = (inn_max - inn_on) * 1000
let inn_peak_fall_mv = (inn_min - inn_off) * 1000
let idd_burst_ua = iburst * 1e6
echo "idd_burst_ua = $&idd_burst_ua"
echo "inn_kick_mv = $&inn_kick_mv"
echo "kick_rise_mv = $&kick_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"
echo "inn_peak_rise_mv = $&inn_peak_rise_mv"
echo "inn_peak_fall_mv = $&inn_peak_fall_mv"
.endc
.end
