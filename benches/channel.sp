swathread channel: power-up, then 24, 72, 240 and 480 fC

.include $ROOT/benches/fixture.inc
.param vstart=0 tramp=1u

* pixel pulses, 0.2 ns edges and 0.6 ns top
.param a24={24f/0.8n} a72={72f/0.8n} a240={240f/0.8n} a480={480f/0.8n}
ipix pixsource 0 pwl(0 0
+ 13u 0 13.0002u {a24} 13.0008u {a24} 13.001u 0
+ 13.5u 0 13.5002u {a72} 13.5008u {a72} 13.501u 0
+ 14u 0 14.0002u {a240} 14.0008u {a240} 14.001u 0
+ 14.5u 0 14.5002u {a480} 14.5008u {a480} 14.501u 0)

.control
save v(hit) v(vdd) i(vpix) v(xch.din) v(xch.vth) v(xch.reg) v(xch.out)
tran 1n 15u 12.9u
let din = v(xch.din)
let vth = v(xch.vth)
let headroom = v(vdd) - v(xch.reg)
set wr_singlescale
set wr_vecnames
wrdata hit.dat i(vpix) v(hit) v(vdd) din vth headroom
.endc
.end
