.subckt dout INP INN HIT EN ENB IBD VDD VSS

* differential to single ended, four units for 40 uA
xmt4 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt5 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt6 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt7 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* pair, its offset divided by the first stage's gain
xm3 xb INP tail3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 xa INN tail3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Mirror load of regular devices. Their larger gate drive puts xb within about 0.2 V of
* the trip level where xa rests, and the drain voltages of the two sides then differ too
* little to shift the trip point. Low-threshold devices left 4.5 to 11 mV of offset.
xm6 xb xb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The mirror and the pair cancel at balance, so xa rests at the trip level and the
* 6.5 kOhm load to it limits the swing to the tail current times the load, about 0.26 V.
xr3 xa ref VSS sky130_fd_pr__res_high_po w=1 l=20

* Trip level, two fingers of the first inverter with input and output joined. Each
* finger is a device of its own, as drawn, and 0.7/0.25 cut the drawn cell's offset
* sigma from 4.8 to about 3 mV against 0.42/0.15 fingers at the same current.
xmr1a ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmr1b ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmr2a ref ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmr2b ref ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* first inverter, three fingers of the replica's size, also ENB
xmi1a ENB xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmi1b ENB xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmi1c ENB xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmi2a ENB xa VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmi2b ENB xa VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmi2c ENB xa VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* second inverter, EN
xmi3 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmi4 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* predriver
xmi5 drv EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmi6 drv EN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* driver, pull-up four times the pull-down, fall under 1 ns at ss_hot
xmo1 HIT drv VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmo2 HIT drv VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
.ends
