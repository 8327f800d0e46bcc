.subckt dout INP INN HIT EN VDD VSS

* Replica of the input device on INN sets the load current. The wide mirror holds
* rep near the predriver threshold, so both stages see the same drain voltages at the trip.
xm5r rep INN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6r rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-source stage, falls once INP rises above INN
xm5 cs INP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 cs rep VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first inverter, also the hysteresis enable
xmi1 EN cs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 EN cs VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predriver
xmi3 drv EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4 drv EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* driver, pull-up about three times the pull-down
xmo1 HIT drv VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xmo2 HIT drv VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
.ends
