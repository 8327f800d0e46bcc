.subckt dpre INP INN VDD VSS
Rph1 INP VSS 1G
Rph2 INN VSS 1G
Rph3 VDD VSS 1G
.ends
