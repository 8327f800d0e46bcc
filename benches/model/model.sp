* verilog-a channel from its operating point, then the same 240 fC at 24 us

.include $ROOT/benches/model/fixture.inc

* 0.2 ns edges and 0.6 ns top
.param a240={240f/0.8n}
ipix pixsource 0 pwl(0 0 24u 0 24.0002u {a240} 24.0008u {a240} 24.001u 0)

.control
save v(hit) v(vdd) i(vpix) v(nch#din) v(nch#vth)
tran 1n 24.1u 23.9u 1n
let din = v(nch#din)
let vth = v(nch#vth)
set wr_singlescale
set wr_vecnames
wrdata model.dat i(vpix) v(hit) v(vdd) din vth
.endc
.end
