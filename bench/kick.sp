* Yelgate reference kick from the enable edges
.include circuit/comparator.sp

* node held at 1.6 V
Vnode nsrc 0 1.6
Rnode nsrc vstore 100
Xstore vstore 0 cap_cmim w=856.3u l=856.3u

* blocks that EN switches, with the real buffer
Xref vstore vref vref2 pbias rdy 0 reference
Xdiv vstore en sense 0 divider
Xcmp vstore sense vref pbias en out 0 comparator
Xbuf vstore in rdy en enb 0 enable_buffer
Xldo vstore vref2 pbias rdy en enb vout vout 0 ldo
Bload vout 0 I = 20u * 0.5 * (1 + tanh((v(en) - 0.5 * v(vstore)) / 0.03)) * tanh(max(v(vout), 0) / 0.05)
Cen en 0 5p

* buffer input toggled from outside, comparator output on a dummy load
Vin insrc 0 pwl(0 0 100u 0 100.01u 1.6 120u 1.6 120.01u 0)
Rin insrc in 1k
Xw_out out 0 cparasitic c=5f

* wire loads as at the top level
Xw_vref vref 0 cparasitic c=15f
Xw_vref2 vref2 0 cparasitic c=15f
Xw_pbias pbias 0 cparasitic c=30f
Xw_sense sense 0 cparasitic c=5f
Xw_rdy rdy 0 cparasitic c=10f
Xw_en en 0 cparasitic c=40f
Xw_enb enb 0 cparasitic c=40f
Xw_vout vout 0 cparasitic c=20f

* running point of the reference core
.nodeset v(xref.pg)={vdd - 0.65} v(xref.ng)=0.47 v(xref.rs)=0.08 v(xref.vbe)=0.57 v(vref)=0.4 v(vref2)=0.8 v(pbias)={vdd - 0.65} v(xref.alive)={vdd} v(xref.start)=0 v(xref.timer)={vdd} v(xref.rdyb)=0 v(rdy)={vdd} v(xref.room)={vdd} v(xref.nand1)=0

.save v(vref) v(vref2) v(en)

.control
* fall back to a transient operating point, which the extracted core needs
optran 1 1 1 100n 300u 20u
tran 5n 140u 0 20n

* shifts from the value just before each edge
meas tran vref_on find v(vref) at=99.9u
meas tran vref2_on find v(vref2) at=99.9u
meas tran vref_off find v(vref) at=119.9u
meas tran vref2_off find v(vref2) at=119.9u
let vref_rise = v(vref) - vref_on
let vref2_rise = v(vref2) - vref2_on
let vref_fall = v(vref) - vref_off
let vref2_fall = v(vref2) - vref2_off
meas tran vref_rise_max max vref_rise from=100u to=119.9u
meas tran vref_rise_min min vref_rise from=100u to=119.9u
meas tran vref_fall_max max vref_fall from=120u to=140u
meas tran vref_fall_min min vref_fall from=120u to=140u
meas tran vref2_rise_max max vref2_rise from=100u to=119.9u
meas tran vref2_rise_min min vref2_rise from=100u to=119.9u
meas tran vref2_fall_max max vref2_fall from=120u to=140u
meas tran vref2_fall_min min vref2_fall from=120u to=140u
meas tran vref_rise_1us find vref_rise at=101u
meas tran vref_fall_1us find vref_fall at=121u
meas tran vref2_rise_1us find vref2_rise at=101u
meas tran vref2_fall_1us find vref2_fall at=121u

* worst of both edges, in mV
compose vref_peaks values $&vref_rise_max $&vref_rise_min $&vref_fall_max $&vref_fall_min
compose vref2_peaks values $&vref2_rise_max $&vref2_rise_min $&vref2_fall_max $&vref2_fall_min
compose vref_late values $&vref_rise_1us $&vref_fall_1us
compose vref2_late values $&vref2_rise_1us $&vref2_fall_1us
let vref_peak_mv = 1e3 * vecmax(abs(vref_peaks))
let vref2_peak_mv = 1e3 * vecmax(abs(vref2_peaks))
let vref_1us_mv = 1e3 * vecmax(abs(vref_late))
let vref2_1us_mv = 1e3 * vecmax(abs(vref2_late))
echo "vref_peak_mv = $&vref_peak_mv"
echo "vref_1us_mv = $&vref_1us_mv"
echo "vref2_peak_mv = $&vref2_peak_mv"
echo "vref2_1us_mv = $&vref2_1us_mv"
.endc
.end
