swathread model: threshold against code, one instance per code

.include params.spice

vvdd vdd 0 1.8
vvref vref 0 0.9
iiref 0 iref 10u
vhigh high 0 1.8

* codes 0, 1, 2, 4, 8, 16, 10 and 31, pins th0 to th4
n0 in0 hit0 0 0 0 0 0 iref vref vdd 0 swathread_fit
n1 in1 hit1 high 0 0 0 0 iref vref vdd 0 swathread_fit
n2 in2 hit2 0 high 0 0 0 iref vref vdd 0 swathread_fit
n4 in4 hit4 0 0 high 0 0 iref vref vdd 0 swathread_fit
n8 in8 hit8 0 0 0 high 0 iref vref vdd 0 swathread_fit
n16 in16 hit16 0 0 0 0 high iref vref vdd 0 swathread_fit
n10 in10 hit10 0 high 0 high 0 iref vref vdd 0 swathread_fit
n31 in31 hit31 high high high high high iref vref vdd 0 swathread_fit

.control
save v(vref) v(n0#vth) v(n1#vth) v(n2#vth) v(n4#vth) v(n8#vth) v(n16#vth) v(n10#vth) v(n31#vth)
dc vvref 0.85 0.95 0.05
set wr_singlescale
set wr_vecnames
wrdata code.dat v(vref) v(n0#vth) v(n1#vth) v(n2#vth) v(n4#vth) v(n8#vth) v(n16#vth) v(n10#vth) v(n31#vth)
.endc
.end
