* Threshold comparator
.subckt comparator VSTORE INP INN PBIAS EN OUT VSS

* local enable inverse for the bias switches
XiP enl EN VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u
XiN enl EN VSS VSS sg13_hv_nmos w=1u l=0.45u

* tail, 10 nA kept alive and 1 uA switched in by EN
Xtail tail PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u  ; one unit, sleep bias
Xtailb tailb PBIAS VSTORE VSTORE sg13_hv_pmos w=100u l=5u ng=10  ; 100 units in a burst
Xtails tail enl tailb VSTORE sg13_hv_pmos w=20u l=0.4u  ; wide switch, keeps the tail headroom

* input pair and mirror load
* The diode sits on the INN side, so D1 falls and OUT rises when INP is above INN.
Xpair tail INP INN d1 d2 input_pair
Xload1 d1 d2 VSS VSS sg13_hv_nmos w=2u l=4u  ; long L against offset
Xload2 d2 d2 VSS VSS sg13_hv_nmos w=2u l=4u

* second stage, 10 nA kept alive and 100 nA switched in
Xsrc OUT PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u
Xsrcb srcb PBIAS VSTORE VSTORE sg13_hv_pmos w=10u l=5u  ; ten units
Xsrcs OUT enl srcb VSTORE sg13_hv_pmos w=2u l=0.4u
Xgain OUT d1 VSS VSS sg13_hv_nmos w=4u l=1u  ; twice the load width, so it sinks well beyond the source at balance

.ends comparator
