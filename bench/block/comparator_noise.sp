* Comparator input noise in sleep bias
.include circuit/comparator.sp

* node at Vhigh, sleep bias from the reference as in the comparator testbench
.param vhi=1.6
.param inp_dc=0.4

Vs vs 0 {vhi}
Vsr vsr 0 {vhi}
Xref vsr vref_out vref2_out pb rdy 0 reference
Xw_pbias pb 0 cparasitic c=30f
Xw_rdy rdy 0 cparasitic c=10f
Cp vsr pb 1p
.nodeset v(xref.pg)={vhi - 0.65} v(xref.ng)=0.47 v(xref.rs)=0.08 v(xref.vbe)=0.57 v(vref_out)=0.4 v(vref2_out)=0.8 v(pb)={vhi - 0.65} v(xref.alive)={vhi} v(xref.start)=0 v(xref.timer)={vhi} v(xref.rdyb)=0 v(rdy)={vhi}

* The reference and the comparator together need more than the default 100 iterations
* for an operating point. Without them the solver fell back to a transient one with RDY
* low and VREF at 0.54 V, so every analysis below also checks that the reference runs.
.option itl1=1000

* drive INN from a quiet source, so only the comparator's own noise is read
Vr inn 0 0.4
Vp inp 0 dc {inp_dc} ac 1
Ve en 0 0
X1 vs inp inn pb en out 0 comparator
Xw out 0 cparasitic c=10f
Vh half 0 {vhi / 2}

* the noise analysis needs the default solver, which KLU replaces
* The extracted reference ties its rhigh bodies to ground through 1e15 Ohm, under the
* default pivot tolerance, so the tolerance is lowered as in the reference sign-off.
.option sparse pivtol=1e-17

.control
* find the trip point
dc Vp 0.37 0.43 0.1m
if vecmin(v(rdy) - v(half)) lt 0 or vecmax(abs(v(vref_out) - 0.4)) gt 0.05
  echo "Error: the reference left its running point"
end
meas dc inp_static when v(out)=v(half) rise=1
alterparam inp_dc = $&inp_static
reset

* read the first-stage gain at the trip point
op
if vecmin(v(rdy) - v(half)) lt 0 or vecmax(abs(v(vref_out) - 0.4)) gt 0.05
  echo "Error: the reference left its running point"
end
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
