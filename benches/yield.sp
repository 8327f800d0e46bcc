swathread yield: 24 fC, then 72 fC

.include $ROOT/benches/fixture.inc
.param a24={24f/0.8n} a72={72f/0.8n}
ipix pixsource 0 pwl(0 0
+ 20n 0 20.2n {a24} 20.8n {a24} 21n 0
+ 320n 0 320.2n {a72} 320.8n {a72} 321n 0)

.control
save v(hit) v(vdd) i(vpix) v(xch.din)
tran 0.1n 420n
let din = v(xch.din)
set wr_singlescale
set wr_vecnames
wrdata hit.dat i(vpix) v(hit) v(vdd) din
.endc
.end
