.subckt bias IREF VBN VBP IBD VDD VSS

* reference diode, 2 units of 5 uA
* long units, because the sink copies this size and its gm is parallel noise
xmr1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBN filter, corner near 250 kHz
xrbn IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* 10 uA into the pmos diode
xmf1 pdio IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2 pdio IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos diode, one unit of the csa load
xmpd pdio pdio VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* VBP filter to VDD, corner near 200 kHz
xrbp pdio VBP VSS sky130_fd_pr__res_high_po w=0.35 l=300
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* discriminator bias, one unit for 10 uA
xmpb IBD pdio VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* wire loads, estimates
cw1 IREF VSS 5f
cw2 pdio VSS 5f
cw3 VBN VSS 20f
cw4 VBP VSS 20f
cw5 IBD VSS 20f
.ends
