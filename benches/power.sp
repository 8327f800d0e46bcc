swathread quiescent power after power-up

.include $ROOT/benches/fixture.inc
.param vstart=0 tramp=1u
.csparam irefc={iref}
ipix pixsource 0 0

.control
save i(vsupply) i(vvref) v(supply) v(vrefsource) v(iref)
tran 10n 14u
meas tran supply_a avg i(vsupply) from=13u to=14u
meas tran vref_a avg i(vvref) from=13u to=14u
meas tran supply_v avg v(supply) from=13u to=14u
meas tran vref_v avg v(vrefsource) from=13u to=14u
meas tran iref_v avg v(iref) from=13u to=14u
let p_mw = 1e3 * (-supply_a * supply_v - vref_a * vref_v + irefc * iref_v)
let supply_ua = -1e6 * supply_a
let vref_ua = -1e6 * vref_a
echo "p_mw = $&p_mw"
echo "supply_ua = $&supply_ua"
echo "vref_ua = $&vref_ua"
.endc
.end
