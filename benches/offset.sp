disc offset and hysteresis, slow ramp of INN through the threshold

.include $ROOT/ip/disc.spice

vdd vdd 0 {vdd}

* threshold source with the dac impedance
vth vths 0 0.87
rth vths inp 50k
cth inp 0 5p

* input ramp: settle at +40 mV, down to -20 mV and back at 4 mV/us
vin vins 0 pwl(0 0.91 3u 0.91 18u 0.85 20u 0.85 35u 0.91)
rin vins inn 10k
cin inn 0 2p

ibd vdd ibd 10u
rbd vdd ibd 10meg

xdut inp inn hit ibd vdd 0 vdd 0 disc
chit hit 0 2p
xbuf hit 0 0 vdd vdd nc sky130_fd_sc_hd__buf_1

.save v(vdd) v(inp) v(inn) v(vins) v(hit) i(vdd)
.tran 1n 35u 0 5n

.control
run
let half = v(vdd)[0]/2
meas tran idle_a avg i(vdd) from=2u to=3u
meas tran t_trip when v(hit)=$&half rise=1 from=3u to=20u
meas tran t_rel when v(hit)=$&half fall=1 from=20u to=35u

* read the inputs 10 ns ahead of the edge, before any kickback lands
let t_a = t_trip - 10n
let t_b = t_rel - 10n
meas tran inn_trip find v(inn) at=$&t_a
meas tran inp_trip find v(inp) at=$&t_a
meas tran inn_rel find v(inn) at=$&t_b
meas tran inp_rel find v(inp) at=$&t_b

* kickback, pin minus source against its value just before the edge
let dinn = v(inn) - v(vins)
let t_c = t_trip + 300n
let t_d = t_rel + 300n
meas tran kn0 find dinn at=$&t_a
meas tran kn_hi max dinn from=$&t_a to=$&t_c
meas tran kn_lo min dinn from=$&t_a to=$&t_c
meas tran kp0 find v(inp) at=$&t_a
meas tran kp_hi max v(inp) from=$&t_a to=$&t_c
meas tran kp_lo min v(inp) from=$&t_a to=$&t_c
meas tran rn0 find dinn at=$&t_b
meas tran rn_hi max dinn from=$&t_b to=$&t_d
meas tran rn_lo min dinn from=$&t_b to=$&t_d
meas tran rp0 find v(inp) at=$&t_b
meas tran rp_hi max v(inp) from=$&t_b to=$&t_d
meas tran rp_lo min v(inp) from=$&t_b to=$&t_d

let vos = 1000*(inn_trip - inp_trip)
let hyst = 1000*(inn_rel - inp_rel) - vos
let idle = -1e6*idle_a
* larger of two numbers as (a + b + |a - b|)/2
let kna = kn_hi - kn0
let knb = kn0 - kn_lo
let kn = (kna + knb + abs(kna - knb))/2
let rna = rn_hi - rn0
let rnb = rn0 - rn_lo
let rn = (rna + rnb + abs(rna - rnb))/2
let kpa = kp_hi - kp0
let kpb = kp0 - kp_lo
let kp = (kpa + kpb + abs(kpa - kpb))/2
let rpa = rp_hi - rp0
let rpb = rp0 - rp_lo
let rp = (rpa + rpb + abs(rpa - rpb))/2
let kick_inn = 1000*(kn + rn + abs(kn - rn))/2
let kick_inp = 1000*(kp + rp + abs(kp - rp))/2
echo "vos_mv = $&vos"
echo "hyst_mv = $&hyst"
echo "idle_ua = $&idle"
echo "kick_inn_mv = $&kick_inn"
echo "kick_inp_mv = $&kick_inp"
.endc
.end
