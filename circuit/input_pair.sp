* Comparator input pair
.subckt input_pair S G1 G2 D1 D2

* each side split in two for a common-centroid layout
* About 2 x 19 um2 a side gives 1.5 mV offset sigma, and W/L = 53 keeps the pair in
* weak inversion up to 1.5 uA a side so that VSG stays near 0.6 V.
XM1a D1 G1 S S sg13_hv_pmos w=16u l=0.6u ng=4 ; wide for low VSG, area for matching
XM1b D1 G1 S S sg13_hv_pmos w=16u l=0.6u ng=4 ; second half of side 1
XM2a D2 G2 S S sg13_hv_pmos w=16u l=0.6u ng=4 ; matches side 1
XM2b D2 G2 S S sg13_hv_pmos w=16u l=0.6u ng=4 ; second half of side 2

.ends input_pair
