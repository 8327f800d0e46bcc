.subckt dpre INP INN OUTP OUTN EN ENB IBD VDD VSS

* tail, four units for 40 uA
xmt1 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt2 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt3 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt4 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Low-threshold pair, because a regular one at 0.86 V leaves its tail under
* V_DSAT + 0.1 V at ss_cold once the whole tail current is steered to one side.
xm1 dn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 dp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* cascodes, V_DSAT about 0.15 V
xm3 OUTN vcas dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 OUTP vcas dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The cascode gate stands one long diode above the tail, so the pair's drains follow
* the input common mode and the pair keeps its V_DS at every corner.
xmc vcas vcas tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 2 uA, taken from the tail
xrb VDD vcas VSS sky130_fd_pr__res_high_po w=0.35 l=100

* loads, gain of about 5 at 0.23 ns in ss_hot
xr1 OUTN cm VSS sky130_fd_pr__res_high_po w=0.5 l=19
xr2 OUTP cm VSS sky130_fd_pr__res_high_po w=0.5 l=19

* Common drop of about 0.15 V, carrying the tail and the hysteresis current. It
* sets the second pair's gates low enough for that pair to keep V_DSAT + 0.1 V
* when fully steered, at ff with high resistors and 1.98 V.
xrc VDD cm VSS sky130_fd_pr__res_high_po w=1 l=11

* hysteresis current, 1.75 uA for about 5 mV at DIN
xmh hsrc IBD VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Steering into OUTN while EN is high, otherwise into cm. EN and ENB overlap
* high, so hsrc never loses its path.
xms1 OUTN EN hsrc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 cm ENB hsrc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds hsrc while EN and ENB change. Alone, the switches' gate charge moved
* it by more than 0.1 V, and 1.75 uA restores it only slowly.
xmk VSS hsrc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy, balances OUTN
xms3 OUTP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
