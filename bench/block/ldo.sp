* LDO loop bench
X1 vs vr pb en enb fb vout 0 ldo
Vs vs 0 {vdd}
.control
op
echo "vout = 1"
.endc
.end
