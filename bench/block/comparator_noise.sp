* Comparator input noise in sleep bias
.include circuit/comparator.sp

* node at Vhigh, sleep bias as in the comparator testbench
.param vhi=1.6
.param inp_dc=0.4

Vs vs 0 {vhi}

* bias from one PBIAS unit, set by the model bench as in the comparator testbench
.param ibias_vhigh=10.5n
Xd pb pb vs vs sg13_hv_pmos w=1u l=5u
Ib pb 0 {ibias_vhigh}
Cp vs pb 1p

* drive INN from a quiet source, so only the comparator's own noise is read
Vr inn 0 0.4
Vp inp 0 dc {inp_dc} ac 1
Ve en 0 0
X1 vs inp inn pb en out 0 comparator
Xw out 0 cparasitic c=10f
Vh half 0 {vhi / 2}

* select the default solver, because KLU breaks the noise analysis
.option sparse

.control
* find the trip point
dc Vp 0.37 0.43 0.1m
meas dc inp_static when v(out)=v(half) rise=1
alterparam inp_dc = $&inp_static
reset

* read the first-stage gain at the trip point
op
let d1_mv = v(x1.d1) * 1000
let d2_mv = v(x1.d2) * 1000
echo "d1_mv = $&d1_mv"
echo "d2_mv = $&d2_mv"
ac dec 20 1 100meg
let gain = mag(v(x1.d1))
meas ac gain_low find gain at=10
meas ac f3db when gain=gain_low/sqrt(2) fall=1
let f3db_hz = f3db
echo "f3db_hz = $&f3db_hz"
echo "gain_low = $&gain_low"
set gain_low = "$&gain_low"

* integrate the first-stage output noise and refer it to the input
noise v(x1.d1) Vp dec 20 1 100meg
setplot noise2
let noise_uv = onoise_total / $gain_low * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
