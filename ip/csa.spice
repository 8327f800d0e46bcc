.subckt csa IN OUT REG CG VBN VBP VDD VSS

* input device, wide for g1 (3.4 mS) and low 1/f noise
* moderate inversion keeps IN near 0.63 V and so leaves headroom on REG
xm1 REG IN VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* load source, 18 units of the bias pmos for about 170 uA
* wide units keep vdsat near 0.1 V, because REG sits only 0.41 V below VDD in ss at 1.62 V and 0 C
xmp1 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp2 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp3 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp4 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp5 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp6 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp7 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp8 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp9 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp10 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp11 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp12 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp13 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp14 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp15 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp16 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp17 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp18 REG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* compensation, g1 R_C about 7.5 with R_C near 2.25 kOhm
xrc REG cmp VSS sky130_fd_pr__res_high_po w=2.85 l=18.5
* C_C about 14 pF as gate capacitance, zero near 5 MHz
xcc1 VSS cmp VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xcc2 VSS cmp VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* cascode in its isolated p-well, body on IN
* wide for g2 of 0.52 mS at 25 uA and a low vgs
xm2 OUT CG IN IN sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* cascode sink, 5 units of the bias nmos for 25 uA
* long units keep its gm and parallel noise low
xms1 IN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 IN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 IN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 IN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5 IN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback, C_F 0.46 pF and R_F 7.8 kOhm
* tau_F is 5 ns with the 0.18 pF that the coupling stage adds on OUT
xcf OUT VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrf OUT VDD VSS sky130_fd_pr__res_high_po w=1.41 l=32.6

* wire loads, estimates
cw1 IN VSS 20f
cw2 REG VSS 20f
cw3 cmp VSS 5f
cw4 OUT VSS 10f
.ends
