* Comparator input pair
.subckt input_pair S G1 G2 D1 D2

* each side split in two for a common-centroid layout
* W/L = 71 keeps the pair in weak inversion at the burst current, so that at a
* 1.2 V node and ss_cold the tail keeps 140 mV above VREF plus VSG. L is kept at the
* minimum because the gate charge sets the INN kick and the SENSE kickback.
XM1a D1 G1 S S sg13_hv_pmos w=16u l=0.45u ng=4 ; wide for low VSG, 14 um2 a side for matching
XM1b D1 G1 S S sg13_hv_pmos w=16u l=0.45u ng=4 ; second half of side 1
XM2a D2 G2 S S sg13_hv_pmos w=16u l=0.45u ng=4 ; matches side 1
XM2b D2 G2 S S sg13_hv_pmos w=16u l=0.45u ng=4 ; second half of side 2

.ends input_pair
