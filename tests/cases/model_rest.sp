swathread model: rest point from the operating point alone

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

nch in hit th0 th1 th2 th3 th4 iref vref vdd 0 swathread_fit
chit hit 0 2p

.control
op
print v(in) v(hit) v(iref) v(nch#din) v(nch#vth) v(nch#s) v(nch#m) i(vvdd) i(vvref)
showmod nch
.endc
.end
