swathread model: discriminator trip and release on a slow input ramp

.include params.spice

* supply, references and code 10
vvdd vdd 0 1.8
vvref vref 0 0.9
iiref 0 iref 10u
vth0 th0 0 0
vth1 th1 0 1.8
vth2 th2 0 0
vth3 th3 0 1.8
vth4 th4 0 0

* input current, 5 uA and back over 40 us
iin in 0 pwl(0 0 2u 0 22u 5u 42u 0)

nch in hit th0 th1 th2 th3 th4 iref vref vdd 0 swathread_fit
chit hit 0 2p

.control
save v(hit) v(nch#din) v(nch#vth) v(nch#s)
tran 10n 44u 0 10n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(hit) v(nch#din) v(nch#vth) v(nch#s)
.endc
.end
