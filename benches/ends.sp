swathread code ends: 24 and 480 fC, HIT must come back low

.include $ROOT/benches/fixture.inc
.param a24={24f/0.8n} a480={480f/0.8n}
ipix pixsource 0 pwl(0 0
+ 20n 0 20.2n {a24} 20.8n {a24} 21n 0
+ 120n 0 120.2n {a480} 120.8n {a480} 121n 0)

.control
save v(hit) v(vdd) i(vpix) v(xch.din)
tran 0.1n 220n
let din = v(xch.din)
set wr_singlescale
set wr_vecnames
wrdata hit.dat i(vpix) v(hit) v(vdd) din
.endc
.end
