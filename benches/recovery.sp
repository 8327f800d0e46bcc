swathread recovery: 72 fC 30 ns after 480 fC

.include $ROOT/benches/fixture.inc
.param a480={480f/0.8n} a72={72f/0.8n}
ipix pixsource 0 pwl(0 0
+ 20n 0 20.2n {a480} 20.8n {a480} 21n 0
+ 50n 0 50.2n {a72} 50.8n {a72} 51n 0)

.control
save v(hit) v(vdd) i(vpix) v(xch.din)
tran 0.1n 150n
let din = v(xch.din)
set wr_singlescale
set wr_vecnames
wrdata hit.dat i(vpix) v(hit) v(vdd) din
.endc
.end
