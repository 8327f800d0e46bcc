swathread time over threshold: widths from 72 to 480 fC

.include $ROOT/benches/fixture.inc
.param charge=72f amplitude={charge/0.8n}
ipix pixsource 0 pwl(0 0 20n 0 20.2n {amplitude} 20.8n {amplitude} 21n 0)

.control
save v(hit) v(vdd) i(vpix)
set wr_singlescale
set wr_vecnames
foreach charge 72f 96f 120f 160f 200f 240f 300f 360f 420f 480f
  alterparam charge = $charge
  reset
  tran 0.1n 80n
  wrdata hit_{$charge}.dat i(vpix) v(hit) v(vdd)
end
.endc
.end
