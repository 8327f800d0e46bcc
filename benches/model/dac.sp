* threshold dac against the coupling stage's VMID, code 0 until 5 us, then the
* committed code, both loaded by the discriminator as in the channel

.include $ROOT/benches/code.inc
.csparam committed={code}

* supply and reference through their bench impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k

* csa output at rest
vcsa csa 0 {vdd-0.2}
rcsa csa cin 8k
ccsa cin vdd 0.5p

xacc cin din vref 0 acc
xdac vref th0 th1 th2 th3 th4 vth vdd 0 dac

* discriminator on its own supply
vdisc discsupply 0 {vdd}
ibd 0 ibd 10u
xdisc vth din hit ibd discsupply 0 discsupply 0 disc
chit hit 0 2p
xbuf hit 0 0 discsupply discsupply nc sky130_fd_sc_hd__buf_1

* code pins through 10k, held at each code
vcode0 code0 0 pwl(0 0 5u 0 5.02u {th0*vdd})
vcode1 code1 0 pwl(0 0 5u 0 5.02u {th1*vdd})
vcode2 code2 0 pwl(0 0 5u 0 5.02u {th2*vdd})
vcode3 code3 0 pwl(0 0 5u 0 5.02u {th3*vdd})
vcode4 code4 0 pwl(0 0 5u 0 5.02u {th4*vdd})
rcode0 code0 th0 10k
rcode1 code1 th1 10k
rcode2 code2 th2 10k
rcode3 code3 th3 10k
rcode4 code4 th4 10k

.control
save v(vth) v(din) v(xacc.vmid) v(vref) i(vvref) i(vsupply)
tran 5n 20u 0 20n
let level = v(vth) - v(xacc.vmid)
let iref = -i(vvref)
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata dac.dat level v(vref) iref isupply
echo "code = $&committed"
.endc
.end
