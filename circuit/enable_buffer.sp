* Enable buffer
.subckt enable_buffer VSTORE IN RDY EN ENB VSS

* combine comparator output and ready
XMpa nand IN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum, light load on the comparator output
XMpb nand RDY VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum
XMna nand IN mid VSS sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
XMnb mid RDY VSS VSS sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack

* taper up to the EN and ENB loads
* ENB comes one stage ahead of EN.
XMp1 and nand VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.4u ; minimum, drives the ENB stage
XMn1 and nand VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum
XMp2 ENB and VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ; 60 fF and the EN stage, about 4 ns at 1.4 V
XMn2 ENB and VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; same
XMp3 EN ENB VSTORE VSTORE sg13_hv_pmos w=1.6u l=0.4u ; 100 fF, about 4 ns at 1.4 V, under 20 ns at 1.0 V ss_cold
XMn3 EN ENB VSS VSS sg13_hv_nmos w=0.8u l=0.45u ; same

.ends enable_buffer
