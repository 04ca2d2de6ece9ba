* Threshold divider
.subckt divider VSTORE EN ENB SENSE VSS

* sleep string, 12 units of about 1.67 MOhm, TAPH at 3/12
Xs12 VSTORE s11 VSS rhigh w=0.5u l=563u  ; 1225 squares, 20 MOhm in all
Xs11 s11 s10 VSS rhigh w=0.5u l=563u
Xs10 s10 s9 VSS rhigh w=0.5u l=563u
Xs9 s9 s8 VSS rhigh w=0.5u l=563u
Xs8 s8 s7 VSS rhigh w=0.5u l=563u
Xs7 s7 s6 VSS rhigh w=0.5u l=563u
Xs6 s6 s5 VSS rhigh w=0.5u l=563u
Xs5 s5 s4 VSS rhigh w=0.5u l=563u
Xs4 s4 TAPH VSS rhigh w=0.5u l=563u
Xs3 TAPH s2 VSS rhigh w=0.5u l=563u
Xs2 s2 s1 VSS rhigh w=0.5u l=563u
Xs1 s1 VSS VSS rhigh w=0.5u l=563u

* burst string, 12 units of about 83 kOhm, TAPL at 4/12
Xb12 VSTORE b11 VSS rhigh w=0.5u l=28.2u  ; 61 squares, 1 MOhm in all
Xb11 b11 b10 VSS rhigh w=0.5u l=28.2u
Xb10 b10 b9 VSS rhigh w=0.5u l=28.2u
Xb9 b9 b8 VSS rhigh w=0.5u l=28.2u
Xb8 b8 b7 VSS rhigh w=0.5u l=28.2u
Xb7 b7 b6 VSS rhigh w=0.5u l=28.2u
Xb6 b6 b5 VSS rhigh w=0.5u l=28.2u
Xb5 b5 TAPL VSS rhigh w=0.5u l=28.2u
Xb4 TAPL b3 VSS rhigh w=0.5u l=28.2u
Xb3 b3 b2 VSS rhigh w=0.5u l=28.2u
Xb2 b2 b1 VSS rhigh w=0.5u l=28.2u
Xb1 b1 bottom VSS rhigh w=0.5u l=28.2u

* burst string switch at the ground end
Xburst bottom EN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4  ; about 1 kOhm on, 0.07% of the string

* speed-up capacitors in the ratio of the taps
* The lower capacitor carries the extra share that cancels the strings' body capacitance.
XcHtop VSTORE TAPH cap_cmim w=14u l=14u  ; 0.29 pF
XcHbot TAPH VSS cap_cmim w=22u l=22u  ; 0.73 pF, 3x top less the body share to ground
XcLtop VSTORE TAPL cap_cmim w=14u l=14u  ; 0.29 pF
XcLbot TAPL VSS cap_cmim w=19u l=19u  ; 0.54 pF, 2x top less the body share

* tap multiplexer, transmission gates
XhN TAPH ENB SENSE VSS sg13_hv_nmos w=1u l=0.45u  ; gate at the node, taps under 0.6 V
XhP TAPH EN SENSE VSTORE sg13_hv_pmos w=1u l=0.4u
XlN TAPL EN SENSE VSS sg13_hv_nmos w=1u l=0.45u
XlP TAPL ENB SENSE VSTORE sg13_hv_pmos w=1u l=0.4u

.ends divider
