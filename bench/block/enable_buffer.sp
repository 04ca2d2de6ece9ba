* Enable buffer testbench

* pulse IN twice with 20 ns edges, drop RDY before the second pulse
Vin insrc 0 pwl(0 0 20u 0 20.02u {vdd} 40u {vdd} 40.02u 0 55u 0 55.02u {vdd} 60u {vdd})
Rin insrc in 1k
Vrdy rsrc 0 pwl(0 {vdd} 50u {vdd} 50.02u 0)
Rrdy rsrc rdy 1k

* sense the buffer supply alone
Vs vs 0 {vdd}
Vm vs vb 0
X1 vb in rdy en enb 0 enable_buffer

* rated EN load and wire, ENB with the LDO switch gates
Cen en 0 5p
Xl_en en 0 cparasitic c=40f
Xl_enb enb 0 cparasitic c=60f
Vh half 0 {vdd / 2}
Vlo lo 0 {vdd * 0.1}
Vhi hi 0 {vdd * 0.9}

.save v(in) v(en) v(enb) v(half) v(lo) v(hi) i(Vm)

.control
tran 0.1n 60u 0 5n

* measure delays from IN to EN at half the supply
meas tran tin_r when v(in)=v(half) rise=1
meas tran ten_r when v(en)=v(half) rise=1
meas tran tin_f when v(in)=v(half) fall=1
meas tran ten_f when v(en)=v(half) fall=1
let delay_rise_ns = (ten_r - tin_r) * 1e9
let delay_fall_ns = (ten_f - tin_f) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)

* measure EN edges, 10 to 90 percent
meas tran t10r when v(en)=v(lo) rise=1
meas tran t90r when v(en)=v(hi) rise=1
meas tran t90f when v(en)=v(hi) fall=1
meas tran t10f when v(en)=v(lo) fall=1
let en_rise_ns = (t90r - t10r) * 1e9
let en_fall_ns = (t10f - t90f) * 1e9

* order ENB against EN, both positive when the LDO is on before EN rises and after it falls
meas tran tenb_f when v(enb)=v(half) fall=1
meas tran tenb_r when v(enb)=v(half) rise=1
let enb_lead_ns = (ten_r - tenb_f) * 1e9
let enb_lag_ns = (tenb_r - ten_f) * 1e9

* average static current with EN low and with EN high
meas tran ilow avg i(Vm) from=10u to=20u
meas tran ihigh avg i(Vm) from=30u to=40u
let idd_low_pa = ilow * 1e12
let idd_high_pa = ihigh * 1e12

* check that EN stays low while RDY is low
meas tran en_blocked max v(en) from=55u to=60u

echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "en_rise_ns = $&en_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "enb_lead_ns = $&enb_lead_ns"
echo "enb_lag_ns = $&enb_lag_ns"
echo "idd_low_pa = $&idd_low_pa"
echo "idd_high_pa = $&idd_high_pa"
echo "en_blocked = $&en_blocked"
.endc
.end
