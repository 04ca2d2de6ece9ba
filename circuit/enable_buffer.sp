* Enable buffer
.subckt enable_buffer VSTORE IN RDY EN ENB VSS

* combine comparator output and ready
XMpa nand IN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum, light load on the comparator output
XMpb nand RDY VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum
XMna nand IN mid VSS sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
XMnb mid RDY VSS VSS sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack

* taper up to the EN pin
* EN falls with the node near 1.2 V and rises near 1.6 V, so the stages that pull EN down
* are sized at the low node and the others at the high one.
XMp1 on nand VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; drives the second stage and the ENB gate
XMn1 on nand VSS VSS sg13_hv_nmos w=1u l=0.45u ; same
XMp2 onb on VSTORE VSTORE sg13_hv_pmos w=6u l=0.4u ; lifts the output NMOS gates, sized at a 1.1 V node
XMn2 onb on VSS VSS sg13_hv_nmos w=2u l=0.45u ; rising node, strong drive
XMp3 EN onb VSTORE VSTORE sg13_hv_pmos w=24u l=0.4u ng=4 ; 5 pF rated load, 9 ns rise at a 1.64 V node, ss_cold
XMn3 EN onb VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4 ; 5 pF rated load, 7 ns fall at a 1.15 V node, ss_cold

* LDO disable, NOR of the early enable and the EN pin
* ENB falls one stage after the early enable, ahead of EN. At the falling edge it waits for
* the pin itself, so the load is off before the LDO is. The series PMOS are wide to keep that
* wait short, because the pass device sources into the unloaded output until ENB rises.
XMp4 enbp on VSTORE VSTORE sg13_hv_pmos w=8u l=0.4u ; series pair, ENB 1.5 ns after EN at tt, 5 ns at ss_cold
XMp5 ENB EN enbp VSTORE sg13_hv_pmos w=8u l=0.4u ; same
XMn4 ENB on VSS VSS sg13_hv_nmos w=1u l=0.45u ; 60 fF of switch gates and wire
XMn5 ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum, only holds ENB low

* tie the series node up while both PMOS are off
* Left to leakage alone, it stopped the operating point of every enabled bench (gmin and
* source stepping both failed). It carries current only in the few ns after the rising edge.
XMl enbp VSS VSTORE VSTORE sg13_hv_pmos w=0.5u l=10u ; about 1 uA, small against XMn4

* estimated wire loads
Xw_nand nand VSS cparasitic c=2f
Xw_mid mid VSS cparasitic c=1f
Xw_on on VSS cparasitic c=5f
Xw_onb onb VSS cparasitic c=5f
Xw_enbp enbp VSS cparasitic c=1f

.ends enable_buffer
