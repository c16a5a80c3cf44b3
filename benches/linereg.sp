niktailcal line regulation: calibrate, freeze the code, sweep the supply from 1.62 to 1.98 V
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear

* calibrate at the corner's supply, then 1.62 V at 7 us and 1.98 V at 9 us
Vdd vdd 0 pwl(0 0 1u {vdd} 7.5u {vdd} 8u 1.62 9u 1.62 10u 1.98 11.5u 1.98)
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_free bench_env
* The host stops the clock once done is high, so the supply sweep carries no clock edges.
Xclock clk_free busy done clk host_clock
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

* Stop triggers: done_seen rises with done and is disarmed once held_end is set, and
* held_over 100 ns later, when the host has gated the clock.
Vheld_end held_end 0 1
Bdone_seen done_seen 0 v = u(v(held_end) - 1m) * u(v(done) - {0.5*vdd})
Bheld_over held_over 0 v = u(time - v(held_end))

* lane currents through bench ammeters
Vs0 itail0 t0 0
Vs1 itail1 t1 0
Vs2 itail2 t2 0
Vs3 itail3 t3 0
Xlane0 vddl 0 vcm vcm vcm t0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm t1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm t2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm t3 out3p out3n lane_ctle

.control
set num_threads=1
save v(done) v(busy) v(done_seen) v(held_over) i(Vs0) i(Vs1) i(Vs2) i(Vs3)
stop when v(done_seen) gt 0.5
stop when v(held_over) gt 0.5
tran 1n 11.5u 0 5n

* The gated clock's source still cuts the step at each of its corners, so it is parked once
* the host has stopped the clock (busy low).
let tgated = time[length(time) - 1] + 100n
if tgated lt 7u
  alter Vheld_end dc = $&tgated
  resume
  meas tran busy_gated find v(busy) at=$&tgated
  if busy_gated lt 0.5
    alter @v.xenv.vclk[pulse] = [ 0 0 0 1n 1n 1n 1 ]
  end
  alter Vheld_end dc = 0.5m
  resume
end
let trecord = time[length(time) - 1]
meas tran tdone when v(done)=0.9 rise=1
let worst = 0
foreach lane 0 1 2 3
  meas tran ilow avg i(Vs$lane) from=8.7u to=9u
  meas tran ihigh avg i(Vs$lane) from=11.2u to=11.5u
  let change = 100 * abs(ihigh - ilow) / abs(ilow)
  if change gt worst
    let worst = change
  end
end
if trecord lt 11.4u
  echo "the supply sweep was not recorded to its end"
else
  if tdone lt 6.5u
    echo "delta_pct = $&worst"
  else
    echo "calibration did not finish before the supply sweep"
  end
end
.endc
.end
