.subckt dpre INP INN OUTP OUTN EN ENB IBD VDD VSS

* tail, eight units for 80 uA
xmt1 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt2 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt3 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt4 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt5 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt6 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt7 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt8 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* input pair, area for 1 mV
xm1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.9 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.9 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* loads, gain of about 2.3 at 0.2 ns
xr1 OUTN cm VSS sky130_fd_pr__res_high_po w=1 l=11
xr2 OUTP cm VSS sky130_fd_pr__res_high_po w=1 l=11

* The shared resistor carries the tail and the hysteresis current, so it moves only the
* common mode, down to where the second pair keeps its tail in saturation at 1.62 V.
xrc VDD cm VSS sky130_fd_pr__res_high_po w=0.35 l=5.2

* hysteresis current, 3/8 of a unit
xmh hsrc IBD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* steering, into OUTN while EN is high, otherwise into cm
xms1 OUTN EN hsrc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 cm ENB hsrc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy, balances OUTN
xms3 OUTP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
