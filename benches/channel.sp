swathread channel: power-up, then 24, 72, 240 and 480 fC

.include $ROOT/benches/fixture.inc
.param vstart=0 tramp=1u

* DIN settles through R_AC and the VMID filter with about 2.1 us in ss,
* so the pulses wait 23 us after the supply ramp, about 11 time constants

* pixel pulses, 0.2 ns edges and 0.6 ns top
.param a24={24f/0.8n} a72={72f/0.8n} a240={240f/0.8n} a480={480f/0.8n}
ipix pixsource 0 pwl(0 0
+ 24u 0 24.0002u {a24} 24.0008u {a24} 24.001u 0
+ 24.5u 0 24.5002u {a72} 24.5008u {a72} 24.501u 0
+ 25u 0 25.0002u {a240} 25.0008u {a240} 25.001u 0
+ 25.5u 0 25.5002u {a480} 25.5008u {a480} 25.501u 0)

* a separate grid of breakpoints keeps the time step near 25 ps over each pulse,
* because the 1 ns step alone moves the delay at 72 fC by 0.7 ns
vgrid0 grid0 0 pulse(0 1 24u 45p 45p 10p 100p 400)
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1 24.5u 45p 45p 10p 100p 400)
rgrid1 grid1 0 1meg
vgrid2 grid2 0 pulse(0 1 25u 45p 45p 10p 100p 400)
rgrid2 grid2 0 1meg
vgrid3 grid3 0 pulse(0 1 25.5u 45p 45p 10p 100p 400)
rgrid3 grid3 0 1meg

.control
save v(hit) v(vdd) i(vpix) v(xch.din) v(xch.vth) v(xch.reg) v(xch.out)
tran 1n 26u 23.9u
let din = v(xch.din)
let vth = v(xch.vth)
let headroom = v(vdd) - v(xch.reg)
set wr_singlescale
set wr_vecnames
wrdata hit.dat i(vpix) v(hit) v(vdd) din vth headroom
.endc
.end
