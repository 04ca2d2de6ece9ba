* Gated LDO
.subckt ldo VSTORE VREF2 PBIAS EN ENB FB VOUT VSS
R1 VOUT VSS 1meg
.ends ldo
