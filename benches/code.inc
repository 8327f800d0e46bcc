* bits of the committed threshold code
.include $ROOT/benches/threshold.inc
.param th0={code-2*floor(code/2)} th1={floor(code/2)-2*floor(code/4)}
.param th2={floor(code/4)-2*floor(code/8)} th3={floor(code/8)-2*floor(code/16)}
.param th4={floor(code/16)-2*floor(code/32)}
