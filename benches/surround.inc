* bench sources and load around the channel, for the transistor and model fixtures
.include $ROOT/benches/code.inc
.param vstart={vdd} tramp=1n csrc=3.3p

* supply through its source impedance
vsupply supply 0 pwl(0 {vstart} {tramp} {vdd})
rsupply supply vdd 0.5

* references
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k
iiref 0 iref {iref}
riref iref 0 10meg

* code pins from static levels
vcode0 code0 0 {th0*vdd}
vcode1 code1 0 {th1*vdd}
vcode2 code2 0 {th2*vdd}
vcode3 code3 0 {th3*vdd}
vcode4 code4 0 {th4*vdd}
rcode0 code0 th0 10k
rcode1 code1 th1 10k
rcode2 code2 th2 10k
rcode3 code3 th3 10k
rcode4 code4 th4 10k

* pixel: source capacitance, leakage path and series resistance
* each deck pulls its current pulses out of node pixsource
cpix pix 0 {csrc}
rpix pix 0 100meg
rseries pix in 50
vpix pix pixsource 0

* hit load
chit hit 0 2p
xload hit 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_1
