.include dpre.spice
.include dout.spice

.subckt disc INP INN HIT IBD VDD VSS

* bias diode, unit of the tail and hysteresis mirrors
xmd IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpre INP INN outp outn en IBD VDD VSS dpre
xout outp outn HIT en VDD VSS dout
.ends
