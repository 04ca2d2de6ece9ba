* Threshold comparator
.subckt comparator VSTORE INP INN PBIAS EN OUT VSS

* invert EN locally
XMie enl EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum, drives switch gates only
XMip enl EN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum

* bias the tail in sleep
XMt0a tail PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; unit, 10 nA
XMt0b tail PBIAS VSTORE VSTORE sg13_hv_pmos w=1u l=5u ; second unit, 20 nA keeps the slow-ramp lag near 1 mV

* add burst legs
* The switches sit at the leg sources, so the EN edge stays off the tail node. Ten
* legs give about 5 uA at 10 nA of bias, which at ss_cold is what a 200 mV/us fall
* through Vlow needs.
XMts1 ts1 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt1 tail PBIAS ts1 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts2 ts2 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt2 tail PBIAS ts2 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts3 ts3 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt3 tail PBIAS ts3 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts4 ts4 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt4 tail PBIAS ts4 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts5 ts5 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt5 tail PBIAS ts5 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts6 ts6 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt6 tail PBIAS ts6 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts7 ts7 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt7 tail PBIAS ts7 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts8 ts8 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt8 tail PBIAS ts8 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts9 ts9 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt9 tail PBIAS ts9 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node
XMts10 ts10 enl VSTORE VSTORE sg13_hv_pmos w=10u l=0.4u ; wide switch, few mV drop
XMt10 tail PBIAS ts10 VSTORE sg13_hv_pmos w=5u l=0.5u ; 50 units in a quarter of the gate area, so PBIAS can follow a charging node

* input pair, output on D1
Xpair tail INP INN d1 d2 input_pair

* mirror load
XMn2 d2 d2 VSS VSS sg13_hv_nmos w=16u l=1u ; low VGS and small gate load for a fast mirror, 16 um2 for matching
XMn1 d1 d2 VSS VSS sg13_hv_nmos w=16u l=1u ; matches diode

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

* hold OUT high once enabled
* OUT crosses the buffer threshold slowly in sleep bias. When the burst legs and clamps come on,
* D1 overshoots for a few ns before the mirror settles, and Mn3 pulled OUT back under the NAND
* threshold, giving an 8 ns EN glitch. Half a microamp from one burst leg copy, on only in a burst,
* outweighs that (about 0.1 uA) and is small against Mn3 at the disable edge.
XMks kps enl VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u ; keeper switch, off in sleep
XMkb OUT PBIAS kps VSTORE sg13_hv_pmos w=5u l=0.5u ; one burst leg, about 0.5 uA

* cancel the INN kick
* When EN rises, the tail steps up by about 0.2 V and the INN gate pushes about 8 fC
* into VREF. enl falls by the whole node at the same edge and takes it back. A PMOS
* gate is used, not cap_cmim, so that the cancelling charge follows the gate oxide
* of the pair at the corners. Never tie this to a node that follows VSTORE in a
* burst: a 200 mV/us fall through 29 fF puts 6 nA into VREF.
XMk enl INN enl enl sg13_hv_pmos w=1.6u l=1u ; gate charge over a 1.6 V edge matches the pair kick at tt

.ends comparator
