* VREF through 1 kOhm and the committed code on the pins through 10 kOhm, from static levels
.include $ROOT/benches/code.inc

vvref vrefsource 0 {vref}
rvref vrefsource vref 1k

vcode0 code0 0 {th0*vdd}
vcode1 code1 0 {th1*vdd}
vcode2 code2 0 {th2*vdd}
vcode3 code3 0 {th3*vdd}
vcode4 code4 0 {th4*vdd}
rcode0 code0 th0 10k
rcode1 code1 th1 10k
rcode2 code2 th2 10k
rcode3 code3 th3 10k
rcode4 code4 th4 10k
