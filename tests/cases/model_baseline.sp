swathread model: baseline recovery after a step of input current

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

* 1.5 uA step out of in at 1 us
iin in 0 pwl(0 0 1u 0 1.001u 1.5u)

nch in hit th0 th1 th2 th3 th4 iref vref vdd 0 swathread_fit
chit hit 0 2p

.control
save v(hit) v(nch#din) v(nch#m)
tran 5n 6u 0 5n
set wr_singlescale
set wr_vecnames
wrdata baseline.dat v(hit) v(nch#din) v(nch#m)
.endc
.end
