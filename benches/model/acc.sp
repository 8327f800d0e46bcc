* coupling stage driven through the csa's output impedance (R_F and C_F to VDD),
* loaded by the discriminator

* supply and reference, VREF steps up 20 mV at 6 us
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvref vrefsource 0 pwl(0 {vref} 6u {vref} 6.001u {vref+0.02})
rvref vrefsource vref 1k

* csa output steps up 50 mV at 1 us, away from the threshold, so HIT stays low
vcsa csa 0 pwl(0 {vdd-0.2} 1u {vdd-0.2} 1.001u {vdd-0.15})
rcsa csa cin 8k
ccsa cin vdd 0.5p

xacc cin din vref 0 acc

* discriminator on DIN with a threshold source of the dac's impedance,
* on its own supply so that the block's supply current stays apart
vdisc discsupply 0 {vdd}
vthsrc thsource 0 {vref-0.03}
rth thsource threshold 50k
cth threshold 0 5p
xdisc threshold din hit ibd discsupply 0 discsupply 0 disc
chit hit 0 2p
xbuf hit 0 0 discsupply discsupply nc sky130_fd_sc_hd__buf_1
ibd 0 ibd 10u

.control
save v(cin) v(din) v(xacc.vmid) v(hit)
tran 1n 14u 0 5n
let vmid = v(xacc.vmid)
set wr_singlescale
set wr_vecnames
wrdata acc.dat v(cin) v(din) vmid v(hit)
.endc
.end
