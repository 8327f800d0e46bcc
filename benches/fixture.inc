* channel on transistors with its bench sources and load
.include $ROOT/ip/swathread.spice
xch in hit th0 th1 th2 th3 th4 iref vref vdd 0 swathread
.include $ROOT/benches/surround.inc
