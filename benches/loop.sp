csa regulation loop, double injection between REG and CG

.include $ROOT/ip/bias.spice
.include $ROOT/ip/csa.spice

.param csrc=3.3p

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* reference current, 10 MOhm across the source
iref 0 iref {iref}
rref 0 iref 10meg
xbias iref vbn vbp ibd vdd 0 bias

* stands in for the discriminator's own bias diode
xmd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pixel
rpix in pix 50
cpix pix 0 {csrc}
rleak pix 0 100meg

xcsa in out reg cg vbn vbp vdd 0 csa

* loop break, REG drives CG through the injection sources
vinj cg reg dc 0 ac 1
iinj 0 reg dc 0 ac 0

* ac coupling and discriminator input
cac out din 2p
cdin din 0 0.2p
rac din vmid 500k
vmid vmid 0 {vref}

.control
save v(reg) v(cg) vinj#branch

* voltage injection
ac dec 40 1k 100g
let tv = -v(reg)/v(cg)

* current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 100g
let iy = -i(vinj)
let ti = -(iy - 1)/iy

* return ratio from both runs
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat t
.endc
.end
