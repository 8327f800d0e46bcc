swathread threshold dac with the ac coupling
.include $ROOT/ip/acc.spice
.include $ROOT/ip/dac.spice
.include $ROOT/benches/threshold.inc
.csparam committed={code}

* code period, about 12 time constants of the VTH filter
* the control block assumes 12 us, 600 points a code
.param tcode=12u

* supply and references
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rref vref_src vref 1k

* csa output
vcsa csa_src 0 {vdd-0.2}
rcsa csa_src cin 8k
ccsa cin vdd 0.5p

* blocks
xacc cin din vref 0 acc
xdac vref th0 th1 th2 th3 th4 vth vdd 0 dac

* discriminator inputs
cdin din 0 30f
cvth vth 0 30f

* code pins count up, one code per tcode
vc0 c0 0 pulse(0 {vdd} {tcode} 20n 20n {tcode-20n} {2*tcode})
vc1 c1 0 pulse(0 {vdd} {2*tcode} 20n 20n {2*tcode-20n} {4*tcode})
vc2 c2 0 pulse(0 {vdd} {4*tcode} 20n 20n {4*tcode-20n} {8*tcode})
vc3 c3 0 pulse(0 {vdd} {8*tcode} 20n 20n {8*tcode-20n} {16*tcode})
vc4 c4 0 pulse(0 {vdd} {16*tcode} 20n 20n {16*tcode-20n} {32*tcode})
rc0 c0 th0 10k
rc1 c1 th1 10k
rc2 c2 th2 10k
rc3 c3 th3 10k
rc4 c4 th4 10k

.control
save v(vth) v(din) i(vvref)
tran 20n 384u
linearize v(vth) v(din) i(vvref)

* sample each code 0.1 us before the next edge
let dv = v(vth) - v(din)
let code = vector(32)
let at = (code + 1) * 600 - 5
let vk = vector(32)
let k = 0
while k < 32
  let vk[k] = dv[at[k]]
  let k = k + 1
end
print vk

let steps = 1000 * (vk[0,30] - vk[1,31])
let vth0 = 1000 * vk[0]
let vthc = 1000 * vk[committed]
let vth31 = 1000 * vk[31]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "vth0_mv = $&vth0"
echo "vth_code_mv = $&vthc"
echo "code = $&committed"
echo "vth31_mv = $&vth31"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"

* string current at code 0, from 1 us to 3.5 us
let iref = -1e6 * mean(i(vvref)[50,175])
echo "iref_ua = $&iref"
.endc
.end
