swathread noise at the discriminator input, and the 72 fC pulse for its gain and slope

.include $ROOT/benches/fixture.inc
.param a72={72f/0.8n}
ipix pixsource 0 dc 0 ac 1 pwl(0 0 20n 0 20.2n {a72} 20.8n {a72} 21n 0)

.control
* noise first, because a save list leaves .noise with nothing to store
set wr_singlescale
set wr_vecnames
noise v(xch.din) ipix dec 20 1k 10g
setplot noise1
wrdata noise.dat onoise_spectrum

save v(hit) v(vdd) i(vpix) v(xch.din) v(xch.vth)
tran 0.05n 80n
let din = v(xch.din)
let vth = v(xch.vth)
wrdata pulse.dat i(vpix) v(hit) v(vdd) din vth
.endc
.end
