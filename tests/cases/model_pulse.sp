swathread model: din after a short charge through the pixel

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

* pixel, 100 fC in 40 ps
cpix pix 0 3.3p
rseries pix in 50
vpix pix pixsource 0
ipix pixsource 0 pwl(0 0 10n 0 10.01n 2.5m 10.04n 2.5m 10.05n 0)

nch in hit th0 th1 th2 th3 th4 iref vref vdd 0 swathread_fit
chit hit 0 2p

.control
save i(vpix) v(nch#din) v(nch#m)
tran 5p 60n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pulse.dat i(vpix) v(nch#din) v(nch#m)
.endc
.end
