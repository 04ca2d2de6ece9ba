* Enable buffer
.subckt enable_buffer VSTORE IN RDY EN ENB VSS

* NAND of the comparator and the ready flag
XnP1 nand IN VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u
XnP2 nand RDY VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u
XnN1 nand IN mid VSS sg13_hv_nmos w=1u l=0.45u  ; series pair, small input load on OUT
XnN2 mid RDY VSS VSS sg13_hv_nmos w=1u l=0.45u

* tapered inverters
XaP on nand VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u
XaN on nand VSS VSS sg13_hv_nmos w=1u l=0.45u
XbP ENB on VSTORE VSTORE sg13_hv_pmos w=6u l=0.4u  ; 60 fF of ENB load
XbN ENB on VSS VSS sg13_hv_nmos w=3u l=0.45u
XcP EN ENB VSTORE VSTORE sg13_hv_pmos w=12u l=0.4u  ; 100 fF of EN load
XcN EN ENB VSS VSS sg13_hv_nmos w=6u l=0.45u

.ends enable_buffer
