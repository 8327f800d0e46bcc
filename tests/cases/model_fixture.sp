swathread model in the bench surround: 240 fC

.include header.spice
.include buf_1.spice
.include $ROOT/benches/model/fixture.inc

* pixel pulse, 0.2 ns edges and 0.6 ns top
ipix pixsource 0 pwl(0 0 100n 0 100.2n 300u 100.8n 300u 101n 0)

.control
save i(vpix) v(hit) v(vdd) v(nch#din) v(nch#vth) v(nch#s)
tran 10p 160n 0 20p
set wr_singlescale
set wr_vecnames
wrdata fixture.dat i(vpix) v(hit) v(vdd) v(nch#din) v(nch#vth) v(nch#s)
.endc
.end
