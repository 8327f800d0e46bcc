swathread threshold settling, after the supply ramp and after two code steps

.include $ROOT/ip/dac.spice
.include $ROOT/benches/code.inc

* supply ramp as in the channel bench, VREF through 1 kOhm
vsupply vdd 0 pwl(0 0 1u {vdd})
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k

* committed code until 40 us, then code 31 until 80 us, then code 0
vcode0 code0 0 pwl(0 {th0*vdd} 40u {th0*vdd} 40.02u {vdd} 80u {vdd} 80.02u 0)
vcode1 code1 0 pwl(0 {th1*vdd} 40u {th1*vdd} 40.02u {vdd} 80u {vdd} 80.02u 0)
vcode2 code2 0 pwl(0 {th2*vdd} 40u {th2*vdd} 40.02u {vdd} 80u {vdd} 80.02u 0)
vcode3 code3 0 pwl(0 {th3*vdd} 40u {th3*vdd} 40.02u {vdd} 80u {vdd} 80.02u 0)
vcode4 code4 0 pwl(0 {th4*vdd} 40u {th4*vdd} 40.02u {vdd} 80u {vdd} 80.02u 0)
rcode0 code0 th0 10k
rcode1 code1 th1 10k
rcode2 code2 th2 10k
rcode3 code3 th3 10k
rcode4 code4 th4 10k

xdac vref th0 th1 th2 th3 th4 vth vdd 0 dac
* discriminator gate
cvth vth 0 30f

.control
save v(vth)
* every node starts at 0 V, as on a real power-up
tran 10n 120u uic
linearize v(vth)

* last time outside 0.5 mV of the value at the end of each window
let band = 0.5m
meas tran final_a find v(vth) at=39.9u
meas tran final_b find v(vth) at=79.9u
meas tran final_c find v(vth) at=119.9u
let out_a = (abs(v(vth) - final_a) gt band) * (time lt 40u)
let out_b = (abs(v(vth) - final_b) gt band) * (time gt 40u) * (time lt 80u)
let out_c = (abs(v(vth) - final_c) gt band) * (time gt 80u)
let ramp_us = 1e6 * vecmax(out_a * time)
let up_us = 1e6 * (vecmax(out_b * time) - 40u)
let down_us = 1e6 * (vecmax(out_c * time) - 80u)
let step_us = (up_us + down_us + abs(up_us - down_us))/2
let vth_mv = 1000 * final_a
echo "vth_mv = $&vth_mv"
echo "settle_ramp_us = $&ramp_us"
echo "settle_up_us = $&up_us"
echo "settle_down_us = $&down_us"
echo "settle_step_us = $&step_us"
.endc
.end
