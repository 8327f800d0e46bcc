swathread threshold scan: one pulse a run, 30 to 72 fC in 2 fC steps

.include $ROOT/benches/fixture.inc
.param charge=30f amplitude={charge/0.8n}
ipix pixsource 0 pwl(0 0 20n 0 20.2n {amplitude} 20.8n {amplitude} 21n 0)

.control
save v(hit) v(vdd) i(vpix) v(xch.din) v(xch.vth)
set wr_singlescale
set wr_vecnames
foreach charge 30f 32f 34f 36f 38f 40f 42f 44f 46f 48f 50f 52f 54f 56f 58f 60f 62f 64f 66f 68f 70f 72f
  alterparam charge = $charge
  reset
  tran 0.1n 80n
  let din = v(xch.din)
  let vth = v(xch.vth)
  wrdata hit_{$charge}.dat i(vpix) v(hit) v(vdd) din vth
end
.endc
.end
