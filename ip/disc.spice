.include dpre.spice
.include dout.spice

.subckt disc INP INN HIT IBD VDD VSS VDDO VSSO

* bias diode, the 10 uA unit of every mirror
xmd IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

xpre INP INN outp outn en enb IBD VDD VSS dpre
xout outp outn HIT en enb IBD VDD VSS VDDO VSSO dout
.ends
