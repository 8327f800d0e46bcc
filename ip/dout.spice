.subckt dout INP INN HIT EN ENB IBD VDD VSS VDDO VSSO

* second stage tail, two units for 20 uA
xmt1 tail2 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt2 tail2 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* second pair, short for speed, 1.1 um2 of gate for its offset
xm1 d2n INP tail2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm2 d2p INN tail2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* loads, gain of about 3.5 at 0.21 ns in ss_hot
xr1 d2n cm2 VSS sky130_fd_pr__res_high_po w=0.5 l=28
xr2 d2p cm2 VSS sky130_fd_pr__res_high_po w=0.5 l=28

* Common drop of about 0.1 V. The third pair's drains hang one low-threshold
* V_GS below VDD, so this keeps its tail below them at ss_cold.
xrc cm2 VDD VSS sky130_fd_pr__res_high_po w=1 l=10

* third stage tail, two units for 20 uA
xmt4 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt5 tail3 IBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* third pair
xm3 pa d2n tail3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 pb d2p tail3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Low-threshold diodes and mirrors of twice the current. A regular PMOS diode
* would take about 1.2 V at ss_cold and leave the third pair no drain voltage.
xp1 pa pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3a out pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b out pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4a nd pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4b nd pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep-alive, 2 uA in each diode. A mirror that steering has turned off wakes
* up slowly, and the two cancel at the output.
xmk1 pa IBD VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmk2 pb IBD VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* turns the second side's current down onto the output
xn1 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The output rests on the trip level through about 6.5 kOhm, this resistor and
* the replica's own 1/g_m, so the steered 40 uA holds it 0.2 to 0.3 V either
* side of the first inverter's trip point and the inverter's crowbar current
* stays small at idle.
xr3 out ref VSS sky130_fd_pr__res_high_po w=0.5 l=5

* trip level, fingers of the first inverter with input and output joined
xmr1a ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr1b ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmr2a ref ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmr2b ref ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* first inverter, the replica's fingers with their own output
xmi1a fire out VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmi1b fire out VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmi2a fire out VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmi2b fire out VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* complement for the latch
xmi3 fireb fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi4 fireb fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled NAND pair, so EN and ENB are both high while they change and
* the hysteresis current always has a switch that conducts.
xna1 EN fireb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna3 EN fireb na VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna4 na ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 ENB fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3 ENB fire nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb4 nb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predriver
xmp1 drv fire VSSO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 drv fire VDDO VDDO sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* driver, pull-up three times the pull-down
xmo1 HIT drv VSSO VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmo2 HIT drv VDDO VDDO sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
.ends
