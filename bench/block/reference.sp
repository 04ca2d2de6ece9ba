* Reference block bench
X1 vstore vref vref2 pbias rdy 0 reference
V1 vstore 0 {vdd}
.control
op
echo "vref = $&v(vref)"
.endc
.end
