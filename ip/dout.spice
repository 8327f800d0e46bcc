.subckt dout INP INN HIT EN ENB IBD VDD VSS

* second stage, three units for 30 uA
xmt1 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt2 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt3 tail IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm1 outn INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 outp INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads, gain of about three
xr1 outn cm VSS sky130_fd_pr__res_high_po w=1 l=33
xr2 outp cm VSS sky130_fd_pr__res_high_po w=1 l=33

* common-mode drop of about 0.7 V, for the third tail's headroom
xrc VDD cm VSS sky130_fd_pr__res_high_po w=0.35 l=17

* differential to single ended, two units for 20 uA
xmt4 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt5 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm3 xb outp tail3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 xa outn tail3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sources, half the tail each
xmt6 pbias IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm5 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 xa pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 xb pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The sources and the tail cancel, so only the difference reaches ref and xa swings
* about 120 mV either side of the first inverter's trip point at every corner.
xr3 xa ref VSS sky130_fd_pr__res_high_po w=1 l=33
xr4 xb ref VSS sky130_fd_pr__res_high_po w=1 l=33

* Trip level, two fingers of the first inverter with input and output joined. Fingers of the
* same width keep the narrow-width threshold shift equal, and two of them hold ref closer
* to the trip point against the difference between the sources and the tail.
xmr1 ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xmr2 ref ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* first inverter, three fingers for drive, also ENB
xmi1 ENB xa VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xmi2 ENB xa VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52

* second inverter, EN
xmi3 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmi4 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* predriver
xmi5 drv EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmi6 drv EN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* driver, pull-up stronger than the pull-down
xmo1 HIT drv VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmo2 HIT drv VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
.ends
