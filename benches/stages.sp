disc stages: gains, time constants, levels and headroom of each stage, switching times

.include $ROOT/ip/disc.spice

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}

* the wiring of disc, with the halves instantiated here so their devices can be probed
xmd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpre inp inn outp outn en enb ibd vdd 0 dpre
xout outp outn hit en enb ibd vdd 0 vddo 0 dout

ibd vdd ibd 10u
rbd vdd ibd 10meg

* threshold through the dac's impedance
vth vths 0 0.87
rth vths inp 45k
cth inp 0 20p

* DIN: idle 42 mV above, 20 mV and 450 mV of overdrive for 100 ns, then a
* slow ramp through the threshold and back for the trip and release levels
.param vt=0.87 idle={vt+0.042} od20={vt-0.02} od450={vt-0.45}
.param fb=0 shift=0
vpwl pwl 0 pwl(0 {idle} 1u {idle} 1.0002u {od20} 1.1002u {od20} 1.1004u {idle}
+ 1.5u {idle} 1.5002u {od450} 1.6002u {od450} 1.6004u {idle}
+ 2u {idle} 4u {vt-0.015} 6u {idle})

* At fb=1 the operating point is pulled to the balance of the whole chain,
* out at lift above the trip level. The 1 F capacitor opens that loop for the
* ac runs.
.param lift=0
bcorr c0 0 v={fb}*0.02*tanh(200*(v(xout.ref)+{lift}-v(xout.out)))
rlp c0 corr 1g
clp corr 0 1
bdin dins 0 v=v(pwl)+v(corr)+{shift}
vac dins dina dc 0 ac 1
rin dina inn 50
cin inn 0 2p

chit hit 0 2p
xbuf hit 0 0 vdd vdd nc sky130_fd_sc_hd__buf_1

.control
set noaskquit
let twopi = 2*pi

* gain-path devices by model, diodes left out as they sit at V_DS = V_GS
set nreg = ( xpre.xmt1 xpre.xmt2 xpre.xmt3 xpre.xmt4 xpre.xm3 xpre.xm4 xout.xmt1 xout.xmt2 xout.xm1 xout.xm2 xout.xmt4 xout.xmt5 xout.xm3 xout.xm4 xout.xn2 )
set nlvt = ( xpre.xm1 xpre.xm2 )
set plvt = ( xout.xp3a xout.xp3b xout.xp4a xout.xp4b )

* balance, out at the trip level
alterparam fb=1
alterparam shift=-0.042
reset
op
let bal_din_mv = 1000*(v(inn) - v(inp))
let bal_out_v = v(xout.out) - v(xout.ref)
let bal_trip = v(xout.ref)
set trip = "$&bal_trip"
echo "balance_din_mv = $&bal_din_mv"
echo "balance_out_v = $&bal_out_v"

* Gains 25 mV above the trip, because right at it the latch is at its own trip
* and feeds the hysteresis current back into the first stage.
alterparam lift=0.025
reset
op
ac dec 20 1e5 1e11
let h1 = (v(outp) - v(outn))/(v(inn) - v(inp))
let h2 = (v(xout.d2p) - v(xout.d2n))/(v(outp) - v(outn))
let h3 = v(xout.out)/(v(xout.d2n) - v(xout.d2p))
let a1 = mag(h1)
let a2 = mag(h2)
let a3 = mag(h3)
meas ac gain1 find a1 at=1e5
meas ac gain2 find a2 at=1e5
meas ac gain3 find a3 at=1e5
let c1 = gain1/sqrt(2)
let c2 = gain2/sqrt(2)
let c3 = gain3/sqrt(2)
meas ac f1 when a1=$&c1 fall=1
meas ac f2 when a2=$&c2 fall=1
meas ac f3 when a3=$&c3 fall=1
let gain_total = gain1*gain2*gain3
let tau1_ns = 1e9/(twopi*f1)
let tau2_ns = 1e9/(twopi*f2)
let tau3_ns = 1e9/(twopi*f3)
set tau1 = "$&tau1_ns"
set tau2 = "$&tau2_ns"
set tau3 = "$&tau3_ns"
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain3 = $&gain3"
echo "gain_total = $&gain_total"

* idle and full overdrive, each an operating point with its gains and headroom
alterparam fb=0
alterparam lift=0
alterparam shift=0
set worst = 1000
set worstat = 0
set state = 0
foreach od 0 -0.492
  let next = $state + 1
  set state = "$&next"
  alterparam shift = $od
  reset
  op
  let d1 = v(outp) - v(outn)
  let d2 = v(xout.d2p) - v(xout.d2n)
  let o3 = v(xout.out)
  let index = 0
  foreach dev $nreg
    let index = index + 1
    let room = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if room < $worst/1000
      let mv = 1000*room
      let at = 100*$state + index
      set worst = "$&mv"
      set worstat = "$&at"
    end
  end
  foreach dev $nlvt
    let index = index + 1
    let room = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if room < $worst/1000
      let mv = 1000*room
      let at = 100*$state + index
      set worst = "$&mv"
      set worstat = "$&at"
    end
  end
  foreach dev $plvt
    let index = index + 1
    let room = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if room < $worst/1000
      let mv = 1000*room
      let at = 100*$state + index
      set worst = "$&mv"
      set worstat = "$&at"
    end
  end
  let vd1 = 1000*d1
  let vd2 = 1000*d2
  let vo3 = o3 - $trip
  if $state = 1
    set idle1 = "$&vd1"
    set idle2 = "$&vd2"
    set idle3 = "$&o3"
    set margin = "$&vo3"
  else
    set full1 = "$&vd1"
    set full2 = "$&vd2"
    set full3 = "$&vo3"
  end
  ac dec 20 1e5 1e11
  let h1 = (v(outp) - v(outn))/(v(inn) - v(inp))
  let h2 = (v(xout.d2p) - v(xout.d2n))/(v(outp) - v(outn))
  let h3 = v(xout.out)/(v(xout.d2n) - v(xout.d2p))
  let a1 = mag(h1)
  let a2 = mag(h2)
  let a3 = mag(h3)
  meas ac g1 find a1 at=1e5
  meas ac g2 find a2 at=1e5
  meas ac g3 find a3 at=1e5
  if $state = 1
    set g1i = "$&g1"
    set g2i = "$&g2"
    set g3i = "$&g3"
  else
    set g1f = "$&g1"
    set g2f = "$&g2"
    set g3f = "$&g3"
  end
end
let idle1_pct = 100*abs($idle1)/abs($full1)
let tau_sum_ns = $tau1 + $tau2 + $tau3
echo "tau1_ns = $tau1"
echo "tau2_ns = $tau2"
echo "tau3_ns = $tau3"
echo "tau_sum_ns = $&tau_sum_ns"
echo "gain1_idle = $g1i"
echo "gain2_idle = $g2i"
echo "gain3_idle = $g3i"
echo "gain1_full = $g1f"
echo "gain2_full = $g2f"
echo "gain3_full = $g3f"
echo "idle1_mv = $idle1"
echo "limit1_mv = $full1"
echo "idle1_pct = $&idle1_pct"
echo "idle2_mv = $idle2"
echo "full2_mv = $full2"
echo "idle3_v = $idle3"
echo "full3_v = $full3"
echo "trip_v = $trip"
echo "out_margin_v = $margin"
echo "headroom_mv = $worst"
echo "headroom_device = $worstat"

* switching, from the idle operating point
alterparam shift=0
reset
save v(vdd) v(inn) v(inp) v(hit) v(xpre.hsrc) i(vdd) i(vddo)
tran 10p 6u 0 50p
let half = v(vdd)[0]/2
meas tran idle_a avg i(vdd) from=0.8u to=0.99u
meas tran idleo_a avg i(vddo) from=0.8u to=0.99u
meas tran vth20 find v(inp) at=0.999u
meas tran vth450 find v(inp) at=1.499u
meas tran t_in20 when v(inn)=$&vth20 fall=1 from=0.999u to=1.05u
meas tran t_hit20 when v(hit)=$&half rise=1 from=0.999u to=1.1u
meas tran t_in450 when v(inn)=$&vth450 fall=1 from=1.499u to=1.55u
meas tran t_hit450 when v(hit)=$&half rise=1 from=1.499u to=1.6u

* trip and release levels on the slow ramp
meas tran t_trip when v(hit)=$&half rise=1 from=2u to=4.2u
meas tran t_rel when v(hit)=$&half fall=1 from=4u to=6u
let t_a = t_trip - 5n
let t_b = t_rel - 5n
meas tran inn_trip find v(inn) at=$&t_a
meas tran inp_trip find v(inp) at=$&t_a
meas tran inn_rel find v(inn) at=$&t_b
meas tran inp_rel find v(inp) at=$&t_b
let vos_mv = 1000*(inn_trip - inp_trip)
let hyst_mv = 1000*(inn_rel - inp_rel) - vos_mv
let back = inn_rel - inp_rel

* release, DIN rising back past the release level to HIT falling
let lvl20 = vth20 + back
let lvl450 = vth450 + back
meas tran t_back20 when v(inn)=$&lvl20 rise=1 from=1.1u to=1.2u
meas tran t_fall20 when v(hit)=$&half fall=1 from=1.1u to=1.2u
meas tran t_back450 when v(inn)=$&lvl450 rise=1 from=1.6u to=1.7u
meas tran t_fall450 when v(hit)=$&half fall=1 from=1.6u to=1.7u

* hysteresis switch, its node around each edge of HIT
meas tran hs_hi_a max v(xpre.hsrc) from=0.99u to=1.2u
meas tran hs_lo_a min v(xpre.hsrc) from=0.99u to=1.2u
meas tran hs_hi_b max v(xpre.hsrc) from=1.49u to=1.7u
meas tran hs_lo_b min v(xpre.hsrc) from=1.49u to=1.7u

let delay20_ns = 1e9*(t_hit20 - t_in20)
let delay450_ns = 1e9*(t_hit450 - t_in450)
let rel20 = 1e9*(t_fall20 - t_back20)
let rel450 = 1e9*(t_fall450 - t_back450)
let release_ns = (rel20 + rel450 + abs(rel20 - rel450))/2
let swa = hs_hi_a - hs_lo_a
let swb = hs_hi_b - hs_lo_b
let hswing_mv = 1000*(swa + swb + abs(swa - swb))/2
let idle_ua = -1e6*(idle_a + idleo_a)
echo "delay20_ns = $&delay20_ns"
echo "delay450_ns = $&delay450_ns"
echo "release20_ns = $&rel20"
echo "release450_ns = $&rel450"
echo "release_ns = $&release_ns"
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"
echo "hswing_mv = $&hswing_mv"
echo "idle_ua = $&idle_ua"
.endc
.end
