* verilog-a channel with the transistor fixture's bench sources and load
* params.spice is the fitted model card in the run folder
.include params.spice
nch in hit th0 th1 th2 th3 th4 iref vref vdd 0 swathread_fit
.include $ROOT/benches/surround.inc
