* Comparator input pair
.subckt input_pair S G1 G2 D1 D2

* two halves a side, for a common-centroid layout
Xa1 D1 G1 S S sg13_hv_pmos w=10u l=4u  ; 40 um2 a half, weak inversion at 1 uA
Xa2 D1 G1 S S sg13_hv_pmos w=10u l=4u
Xb1 D2 G2 S S sg13_hv_pmos w=10u l=4u
Xb2 D2 G2 S S sg13_hv_pmos w=10u l=4u

.ends input_pair
