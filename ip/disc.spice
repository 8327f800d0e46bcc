.include dpre.spice
.include dout.spice

.subckt disc INP INN HIT IBD VDD VSS
Rph1 INP VSS 1G
Rph2 INN VSS 1G
Rph3 HIT VSS 1G
Rph4 IBD VSS 1G
Rph5 VDD VSS 1G
.ends
