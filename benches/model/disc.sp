* discriminator alone: a slow ramp of INN for the trip and release, then steps
* of 100 mV and 5 mV beyond the threshold source

.param vthsrc={vref-0.03}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* threshold source with the dac's output impedance
vth vths 0 {vthsrc}
rth vths inp 50k
cth inp 0 5p

* INN: settle 40 mV above, ramp to 20 mV below and back at 4 mV/us,
* then the steps at 40 us and 45 us, each held 300 ns
vin vins 0 pwl(0 {vthsrc+0.04} 3u {vthsrc+0.04} 18u {vthsrc-0.02}
+ 20u {vthsrc-0.02} 35u {vthsrc+0.04}
+ 40u {vthsrc+0.04} 40.0002u {vthsrc-0.1} 40.3u {vthsrc-0.1} 40.3002u {vthsrc+0.04}
+ 45u {vthsrc+0.04} 45.0002u {vthsrc-0.005} 45.3u {vthsrc-0.005} 45.3002u {vthsrc+0.04}
+ 50u {vthsrc+0.04})
rin vins inn 50
cin inn 0 2p

* bias current from outside the supply, which the bias run already counts
ibd 0 ibd 10u

xdut inp inn hit ibd vdd 0 vdd 0 disc
chit hit 0 2p
xbuf hit 0 0 vdd vdd nc sky130_fd_sc_hd__buf_1

.control
save v(inp) v(inn) v(hit) v(vdd) i(vsupply)
tran 10p 50u 0 5n
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata disc.dat v(inp) v(inn) v(hit) v(vdd) isupply
.endc
.end
