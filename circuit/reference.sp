* Reference and ready detector
.subckt reference VSTORE VREF VREF2 PBIAS RDY VSS
R1 VREF VSS 1meg
R2 VREF2 VSS 1meg
R3 PBIAS VSS 1meg
R4 RDY VSS 1meg
.ends reference
