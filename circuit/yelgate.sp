* Yelgate top level
.subckt yelgate VSTORE VOUT EN VSS

* reference and ready detector
Xref VSTORE VREF VREF2 PBIAS RDY VSS reference

* threshold path
Xdiv VSTORE EN SENSE VSS divider
Xcmp VSTORE SENSE VREF PBIAS EN OUT VSS comparator
Xbuf VSTORE OUT RDY EN ENB VSS enable_buffer

* gated regulator, sensed at its own output
Xldo VSTORE VREF2 PBIAS RDY EN ENB VOUT VOUT VSS ldo

* estimated wire loads
* Long runs (EN, ENB, PBIAS) cross the block, short ones stay near 5 fF.
Xw_vref VREF VSS cparasitic c=15f
Xw_vref2 VREF2 VSS cparasitic c=15f
Xw_pbias PBIAS VSS cparasitic c=30f
Xw_sense SENSE VSS cparasitic c=5f
Xw_out OUT VSS cparasitic c=5f
Xw_rdy RDY VSS cparasitic c=10f
Xw_en EN VSS cparasitic c=40f
Xw_enb ENB VSS cparasitic c=40f
Xw_vout VOUT VSS cparasitic c=20f

.ends yelgate
