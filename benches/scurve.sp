swathread threshold scan: one 48 fC pulse at a given code

.include $ROOT/benches/fixture.inc
.param a48={48f/0.8n}
ipix pixsource 0 pwl(0 0 20n 0 20.2n {a48} 20.8n {a48} 21n 0)

.control
save v(hit) v(vdd) i(vpix) v(xch.din)
tran 0.1n 80n
let din = v(xch.din)
set wr_singlescale
set wr_vecnames
wrdata hit.dat i(vpix) v(hit) v(vdd) din
.endc
.end
