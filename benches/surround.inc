* bench sources and load around the channel, for the transistor and model fixtures
.include $ROOT/benches/pins.inc
.param vstart={vdd} tramp=1n csrc=3.3p

* supply through its source impedance
vsupply supply 0 pwl(0 {vstart} {tramp} {vdd})
rsupply supply vdd 0.5

* reference current
iiref 0 iref {iref}
riref iref 0 10meg

* pixel: source capacitance, leakage path and series resistance
* each deck pulls its current pulses out of node pixsource
cpix pix 0 {csrc}
rpix pix 0 100meg
rseries pix in 50
vpix pix pixsource 0

* hit load
chit hit 0 2p
xload hit 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_1
