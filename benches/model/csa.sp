* bias and csa as the channel joins them, loaded by the coupling stage and the
* discriminator, which takes its bias current from the bias block

* supply and references through their bench impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k
iiref 0 iref {iref}
riref iref 0 10meg

* blocks, the regulation loop closed as in the channel
xbias iref vbn vbp ibd vdd 0 bias
xcsa in out reg reg vbn vbp vdd 0 csa
xacc out din vref 0 acc

* discriminator on DIN with a threshold source of the dac's impedance,
* on its own supply so that the block's supply current stays apart
vdisc discsupply 0 {vdd}
vthsrc thsource 0 {vref-0.03}
rth thsource threshold 50k
cth threshold 0 5p
xdisc threshold din hit ibd discsupply 0 discsupply 0 disc
chit hit 0 2p
xbuf hit 0 0 discsupply discsupply nc sky130_fd_sc_hd__buf_1

* pixel, with a probe for the current pulled out of IN
cpix pix 0 3.3p
rpix pix 0 100meg
rseries pix lead 50
vlead lead in 0
vpix pix pixsource 0

* 240 fC, 0.2 ns edges and 0.6 ns top, 2 us after the operating point
.param a240={240f/0.8n}
.csparam irefc={iref}
ipix pixsource 0 pwl(0 0 2u 0 2.0002u {a240} 2.0008u {a240} 2.001u 0)

.control
save i(vpix) i(vlead) v(in) v(din) v(out) v(xacc.vmid) i(vsupply) v(iref) v(vdd)
tran 10p 2.15u 1u 0.5n
let isig = -i(vlead)
let vmid = v(xacc.vmid)
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata csa.dat i(vpix) isig v(in) v(din) v(out) vmid isupply v(iref) v(vdd)
echo "iref = $&irefc"
.endc
.end
