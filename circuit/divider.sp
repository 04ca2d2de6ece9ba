* Threshold divider
.subckt divider VSTORE EN SENSE VSS

* sleep string, TAPH at 3/12
XRs1 VSS s1 VSS rhigh w=0.5u l=525u ; 1.7 MOhm unit, 20.4 MOhm string stays under 70 nA at 1.4 V
XRs2 s1 s2 VSS rhigh w=0.5u l=525u ; same unit
XRs3 s2 TAPH VSS rhigh w=0.5u l=525u ; same unit
XRs4 TAPH s4 VSS rhigh w=0.5u l=525u ; same unit
XRs5 s4 s5 VSS rhigh w=0.5u l=525u ; same unit
XRs6 s5 s6 VSS rhigh w=0.5u l=525u ; same unit
XRs7 s6 s7 VSS rhigh w=0.5u l=525u ; same unit
XRs8 s7 s8 VSS rhigh w=0.5u l=525u ; same unit
XRs9 s8 s9 VSS rhigh w=0.5u l=525u ; same unit
XRs10 s9 s10 VSS rhigh w=0.5u l=525u ; same unit
XRs11 s10 s11 VSS rhigh w=0.5u l=525u ; same unit
XRs12 s11 VSTORE VSS rhigh w=0.5u l=525u ; same unit

* sleep string speed-up, graded by groups of three units
* Each group capacitor exceeds the one below by the body capacitance that the
* group boundaries beneath it carry, so the boundaries follow a fast edge.
XCs2 s6 TAPH cap_cmim w=10.5u l=10.5u ; 165 fF, TAPH body and mux
XCs3 s9 s6 cap_cmim w=18u l=18u ; 490 fF, adds two boundaries
XCs4 VSTORE s9 cap_cmim w=23u l=23u ; 790 fF, adds three boundaries

* burst string, TAPL at 4/12
XRb1 bot b1 VSS rhigh w=0.5u l=31u ; 100 kOhm unit, 1.2 MOhm string
XRb2 b1 b2 VSS rhigh w=0.5u l=31u ; same unit
XRb3 b2 b3 VSS rhigh w=0.5u l=31u ; same unit
XRb4 b3 TAPL VSS rhigh w=0.5u l=31u ; same unit
XRb5 TAPL b5 VSS rhigh w=0.5u l=31u ; same unit
XRb6 b5 b6 VSS rhigh w=0.5u l=31u ; same unit
XRb7 b6 b7 VSS rhigh w=0.5u l=31u ; same unit
XRb8 b7 b8 VSS rhigh w=0.5u l=31u ; same unit
XRb9 b8 b9 VSS rhigh w=0.5u l=31u ; same unit
XRb10 b9 b10 VSS rhigh w=0.5u l=31u ; same unit
XRb11 b10 b11 VSS rhigh w=0.5u l=31u ; same unit
XRb12 b11 VSTORE VSS rhigh w=0.5u l=31u ; same unit

* burst string speed-up, graded by groups of four units
XCb2 b8 TAPL cap_cmim w=6u l=6u ; 55 fF, TAPL body, mux and SENSE
XCb3 VSTORE b8 cap_cmim w=7u l=7u ; 75 fF, adds two boundaries

* carry the comparator gate load
* The input pair holds about 75 fF from SENSE to its tail, which stays put while SENSE
* falls. Half that value from the node to TAPL supplies the charge, as the node falls
* three times faster than TAPL and the capacitor sees two thirds of that.
XCt VSTORE TAPL cap_cmim w=4.9u l=4.9u ; 37 fF, half the pair gate load

* burst switch at the ground end
* With EN low the string floats at VSTORE, so TAPL starts high when EN rises.
XMb bot EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; about 0.4 kOhm at 1.2 V, under 0.12% on the TAPL ratio

* tap multiplexer
* Both switches are NMOS because a PMOS does not turn on at the tap voltages (0.3 to 0.6 V).
* The TAPH switch takes its gate from a local inverter of EN, not from the buffer's ENB, which
* leads EN by a stage. Driven by ENB it opened a whole stage before the TAPL switch closed, and
* its channel charge pulled the floating SENSE 25 mV under VREF just as EN rose. Driven from EN,
* it opens as the TAPL switch closes, and SENSE dips about 10 mV, staying above VREF (tt).
XMie enl EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum, drives one switch gate
XMip enl EN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum
XMh SENSE enl TAPH VSS sg13_hv_nmos w=2u l=0.45u ; gate drive at least 0.7 V, only gate load behind it
XMl SENSE EN TAPL VSS sg13_hv_nmos w=4u l=0.45u ; twice the TAPH switch, halves the TAPL resistance at ss_cold and a 1.13 V node

.ends divider
