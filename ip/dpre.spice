.subckt dpre INP INN OUTP OUTN EN IBD VDD VSS

* tail, six units of the bias diode for 60 uA
xmt1 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, area for offset, wide for tail headroom
xm1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=64 l=0.6 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=64 l=0.6 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* loads, long for low gm against the pair
xm3 OUTP mid VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 OUTN mid VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Each output returns to the load gates through its own resistor, so the outputs
* equal the gate voltage at balance and the load pole stays near 0.5 ns.
xr1 OUTN mid VSS sky130_fd_pr__res_high_po w=0.35 l=14
xr2 OUTP mid VSS sky130_fd_pr__res_high_po w=0.35 l=14

* hysteresis current, bias units as 2.5 lengths in series for about 3.5 uA
xmh1 hsrc IBD hs1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh2 hs1 IBD hs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh3 hs2 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh4 hs2 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering, into OUTN while EN is high
xms1 OUTN EN hsrc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 VDD IBD hsrc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy to balance the load on OUTP
xms3 OUTP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
