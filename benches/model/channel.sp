* transistor channel, power-up as in the channel bench, then 240 fC at 24 us

.include $ROOT/benches/fixture.inc
.param vstart=0 tramp=1u

* 0.2 ns edges and 0.6 ns top
.param a240={240f/0.8n}
ipix pixsource 0 pwl(0 0 24u 0 24.0002u {a240} 24.0008u {a240} 24.001u 0)

* a separate grid of breakpoints keeps the time step near 25 ps over each pulse,
* because the 1 ns step alone moves the delay at 72 fC by 0.7 ns
vgrid0 grid0 0 pulse(0 1 24u 45p 45p 10p 100p 400)
rgrid0 grid0 0 1meg

.control
save v(hit) v(vdd) i(vpix) v(xch.din) v(xch.vth)
tran 1n 24.1u 23.9u 1n
let din = v(xch.din)
let vth = v(xch.vth)
set wr_singlescale
set wr_vecnames
wrdata channel.dat i(vpix) v(hit) v(vdd) din vth
.endc
.end
