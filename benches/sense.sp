disc sensitivity, 4 mV of overdrive for 1 ns and for 100 ns after idling 48 mV above

.include $ROOT/ip/disc.spice
.include $ROOT/ip/dac.spice
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}

* threshold from the dac at the committed code, with its pins as in the channel
xdac vref th0 th1 th2 th3 th4 inp vdd 0 dac

* INN levels are taken against the settled threshold, which the first
* operating point measures, so each corner and sample gets its own
* The pulse source is 50 Ohm into the 2 pF pin, because 10 kOhm would
* stretch the 0.2 ns edges to 20 ns and the 1 ns case would never arrive.
.param level=0.87 idle={level+0.048} over={level-0.004}
vin vins 0 pwl(0 {idle} 2u {idle} 2.0002u {over} 2.0012u {over} 2.0014u {idle}
+ 3u {idle} 3.0002u {over} 3.1002u {over} 3.1004u {idle} 4u {idle})
rin vins inn 50
cin inn 0 2p

ibd vdd ibd 10u
rbd vdd ibd 10meg

xdut inp inn hit ibd vdd 0 vdd 0 disc
chit hit 0 2p
xbuf hit 0 0 vdd vdd nc sky130_fd_sc_hd__buf_1

.control
op
let settled = v(inp)
alterparam level = $&settled
reset
save v(vdd) v(inp) v(inn) v(hit) i(vdd)
tran 0.01n 4u 0 0.05n

let half = v(vdd)[0]/2
let lo = v(vdd)[0]/10
let top = v(vdd)[0]*0.9
meas tran idle_a avg i(vdd) from=1.5u to=1.99u
meas tran inp_idle avg v(inp) from=1.5u to=1.99u
meas tran inn_idle avg v(inn) from=1.5u to=1.99u

* rising edges of HIT in the 1 ns case
let above = v(hit) gt half
let n = length(above)
let early = above[0,n-2]
let late = above[1,n-1]
let when = time[1,n-1]
let edge = (late gt early) * (when gt 1.99u) * (when lt 2.9u)
let hits = mean(edge)*length(edge)
meas tran hit_peak max v(hit) from=2u to=2.9u

* 100 ns case
meas tran t_fire when v(hit)=$&half rise=1 from=3u to=3.1u
meas tran t_rise trig v(hit) val=$&lo rise=1 from=3u targ v(hit) val=$&top rise=1 from=3u
meas tran t_fall trig v(hit) val=$&top fall=1 from=3.1u targ v(hit) val=$&lo fall=1 from=3.1u
meas tran inp_0 find v(inp) at=2.99u
meas tran inp_hi max v(inp) from=2.99u to=3.4u
meas tran inp_lo min v(inp) from=2.99u to=3.4u

let delay = 1e9*(t_fire - 3.0001u)
let rise = 1e9*t_rise
let fall = 1e9*t_fall
let peak = hit_peak
let idle = -1e6*idle_a
let idle_mv = 1000*(inn_idle - inp_idle)
let kpa = inp_hi - inp_0
let kpb = inp_0 - inp_lo
let kick_inp = 1000*(kpa + kpb + abs(kpa - kpb))/2
echo "hits = $&hits"
echo "hit_peak_v = $&peak"
echo "idle_overdrive_mv = $&idle_mv"
echo "delay_ns = $&delay"
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
echo "idle_ua = $&idle"
echo "kick_inp_mv = $&kick_inp"
.endc
.end
