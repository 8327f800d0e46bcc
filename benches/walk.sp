swathread time walk: 72 and 480 fC, each from the operating point

.include $ROOT/benches/fixture.inc
.param charge=72f amplitude={charge/0.8n}
ipix pixsource 0 pwl(0 0 20n 0 20.2n {amplitude} 20.8n {amplitude} 21n 0)

.control
save v(hit) v(vdd) i(vpix)
set wr_singlescale
set wr_vecnames
foreach charge 72f 480f
  alterparam charge = $charge
  reset
  tran 0.1n 80n
  wrdata hit_{$charge}.dat i(vpix) v(hit) v(vdd)
end
.endc
.end
