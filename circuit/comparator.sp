* Threshold comparator
.subckt comparator VSTORE INP INN PBIAS EN OUT VSS

* invert EN locally
XMie enl EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum, drives switch gates only
XMip enl EN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum

* bias the tail in sleep
XMt0a tail PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; unit, 10 nA
XMt0b tail PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; second unit, 20 nA keeps the slow-ramp lag near 1 mV

* add burst legs
* The switches sit at the leg sources, so the EN edge stays off the tail node.
XMts1 ts1 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt1 tail PBIAS ts1 VSTORE sg13_hv_pmos w=10u l=1u ; about 65 units
XMts2 ts2 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt2 tail PBIAS ts2 VSTORE sg13_hv_pmos w=10u l=1u ; about 65 units
XMts3 ts3 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt3 tail PBIAS ts3 VSTORE sg13_hv_pmos w=10u l=1u ; about 65 units
XMts4 ts4 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt4 tail PBIAS ts4 VSTORE sg13_hv_pmos w=10u l=1u ; about 65 units
XMts5 ts5 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt5 tail PBIAS ts5 VSTORE sg13_hv_pmos w=10u l=1u ; about 65 units

* input pair, output on D1
Xpair tail INP INN d1 d2 input_pair

* mirror load
XMn2 d2 d2 VSS VSS sg13_hv_nmos w=16u l=4u ; weak inversion, low VGS for pair headroom, area for matching
XMn1 d1 d2 VSS VSS sg13_hv_nmos w=16u l=4u ; matches diode

* clamp D1 and D2 in a burst
* The clamps are symmetric, so they do not move the balance point. Each has its own
* supply switch, because at ff_hot they conduct in sleep and a shared supply node
* would join D1 to D2.
XMcs1 csup1 enl VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u ; clamp supply switch
XMc1 csup1 tail d1 VSS sg13_hv_nmos w=4u l=0.45u ; follower, keeps D1 above about 0.3 V in a burst
XMcs2 csup2 enl VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u ; same as D1 switch
XMc2 csup2 tail d2 VSS sg13_hv_nmos w=4u l=0.45u ; matches D1 clamp

* second stage
* The load current comes from a replica of Mn3 at D2, so the stage trips at D1 = D2
* whatever the VT of the short devices.
XMn3r pr d2 VSS VSS sg13_hv_nmos w=1u l=0.5u ; half of Mn3
XMpr pr pr VSTORE VSTORE sg13_hv_pmos w=2u l=1u ; mirror diode, half of the output device
XMn3 OUT d1 VSS VSS sg13_hv_nmos w=2u l=0.5u ; short and narrow, light load on D1
XMpl OUT pr VSTORE VSTORE sg13_hv_pmos w=4u l=1u ; twice the diode, as Mn3 is twice its replica

* cancel the INN kick
* When EN rises the tail node rises and node pr falls by a similar log step, so this
* capacitor returns the charge that the pair gate takes from INN. Tuned on the
* block testbench at tt, ss_cold and ff_hot.
XCk INN pr cap_cmim w=4.4u l=4.4u ; 29 fF, sized against the pair gate charge

.ends comparator
