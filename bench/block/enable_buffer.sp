* Enable buffer delay and idle current
Vnode vstore 0 {vdd}
Vin insrc 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0)
Rin insrc in 10k
Vrdy rdy 0 {vdd}
Vsense vstore vs 0
X1 vs in rdy en enb 0 enable_buffer
Xw_en en 0 cparasitic c=100f
Xw_enb enb 0 cparasitic c=60f

.control
tran 1n 30u 0 2n
let half = 0.5 * v(vstore)[0]
meas tran rise_in when v(in)=half rise=1
meas tran rise_en when v(en)=half rise=1
meas tran fall_in when v(in)=half fall=1
meas tran fall_en when v(en)=half fall=1
meas tran idd_low avg i(Vsense) from=5u to=9u
meas tran idd_high avg i(Vsense) from=15u to=19u
let delay_rise_ns = 1e9 * (rise_en - rise_in)
let delay_fall_ns = 1e9 * (fall_en - fall_in)
let idd_low_pa = 1e12 * idd_low
let idd_high_pa = 1e12 * idd_high
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idd_low_pa = $&idd_low_pa"
echo "idd_high_pa = $&idd_high_pa"
.endc
.end
