.subckt dout A HIT VDD VSS
Rph1 A VSS 1G
Rph2 HIT VSS 1G
Rph3 VDD VSS 1G
.ends
