* bits of the committed threshold code
.include $ROOT/benches/threshold.inc
.param th0={code-2*floor(code/2)} th1={floor(code/2)-2*floor(code/4)}
.param th2={floor(code/4)-2*floor(code/8)} th3={floor(code/8)-2*floor(code/16)}
.param th4={floor(code/16)-2*floor(code/32)}

* a code outside 0 to 31 would run as its bits modulo 32, so the run stops first.
* The check is a control block, ahead of the deck's own, because a netlist .if
* upsets the parameters of the kit's model files.
.csparam threshold_code={code}
.control
if threshold_code < 0 | threshold_code > 31 | threshold_code ne floor(threshold_code)
  echo "Error: threshold code $&threshold_code is not an integer from 0 to 31"
  quit 1
end
.endc
