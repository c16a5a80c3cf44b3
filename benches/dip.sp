niktailcal supply dips after calibration: clock running, clock stopped, below the power-on trip, at the trip
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7; Gear, because trapezoidal
* steps ring on the settled bias currents
.options klu xtrtol=7 method=gear

* The logic's bridge (dac_bridge, out_high={vdd}) drives its kit buffers at the nominal supply
* during every dip, so the buffers' inputs sit above their own supply while vdd is low. The lanes
* have their own supply (vddl), which does not dip.

* One transient: power-up, a dip to 1.30 V with the clock running (A), the same with the clock
* stopped (B), a slow dip to 0.80 V that crosses the power-on trip (C) while the pass that
* follows B runs, and a dip whose bottom is 20 mV above the trip measured in C (D). Every dip falls in 1 us,
* stays 1 us and rises in 1 us.
.param tA=6.5u
.param tB=22.5u
.param tclkoff=22.01u
.param tclkon=27.01u
.param tC=27.5u
.param tD=37u
.param tstop=45.5u
.param vdip=1.30
.param vdeep=0.80
* D's bottom sits this far above the trip sampled in C, which reads about 45 mV below the
* static trip at C's 0.25 V/us, so D lands close to the static trip
.param trip_offset=0.02
.csparam trip_offset={trip_offset}
.csparam tA={tA}
.csparam tB={tB}
.csparam tC={tC}
.csparam tD={tD}
.csparam tclkon={tclkon}
.csparam tstop={tstop}
.csparam vdip={vdip}
.csparam vdeep={vdeep}
.csparam vsupply={vdd}

* supply: A, B and C are fixed shapes; C falls slowly (0.25 V/us) through the trip region so
* that the sampled trip is close to the static one
Vbase base 0 pwl(0 0 1u {vdd}
+ {tA} {vdd} {tA + 1u} {vdip} {tA + 2u} {vdip} {tA + 3u} {vdd}
+ {tB} {vdd} {tB + 1u} {vdip} {tB + 2u} {vdip} {tB + 3u} {vdd}
+ {tC} {vdd} {tC + 0.5u} 1.25 {tC + 2.1u} 0.85 {tC + 2.3u} {vdeep} {tC + 3.3u} {vdeep} {tC + 4.3u} {vdd})
Vshape shape 0 pwl(0 0 {tD} 0 {tD + 1u} 1 {tD + 2u} 1 {tD + 3u} 0)
Bvdd vdd 0 v = v(base) - ({vdd} - v(trip_held) - {trip_offset}) * v(shape)

* trip sample: the switch follows vdd while the detector reads the supply as good and opens when
* it switches in C. The control is continuous in the node voltages and its window is a PWL
* source, because a step in a B source (u of time or of a node) stopped the run on a timestep
* too small.
Vwindow window 0 pwl(0 1 {tC + 2.3u} 1 {tC + 2.31u} 0)
Bsample sample 0 v = 10 * (v(xdut.xcore.xref.por_ok) - 0.5 * v(vdd)) * v(window)
Ssample vdd trip_held sample 0 sample_switch
.model sample_switch sw vt=0.5 vh=0.2 ron=100 roff=1e12
Ctrip trip_held 0 10p

* clock, stopped in a low phase before B and restarted well after B's measurement
Xenv vcm vcalp vcaln clk_unused bench_env
Vclk clk_free 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
Vclkrun clk_run 0 pwl(0 1 {tclkoff} 1 {tclkoff + 1n} 0 {tclkon} 0 {tclkon + 1n} 1)
Bclk clk_gated 0 v = v(clk_free) * v(clk_run)
Rclk clk_gated clk 50

Vlane vddl 0 {vdd}
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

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
save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ i(Vs0) i(Vs1) i(Vs2) i(Vs3) v(trip_held)
tran 1n $&tstop 0 5n
let vh = 0.5 * vsupply

* vdd back above 1.62 V: A and B return from vdip over 1 us, C from vdeep
let rise_ab = (1.62 - vdip) / (vsupply - vdip) * 1u
if rise_ab gt 1u
  let rise_ab = 1u
end
let rise_c = (1.62 - vdeep) / (vsupply - vdeep) * 1u
if rise_c gt 1u
  let rise_c = 1u
end
let back_a = tA + 2u + rise_ab
let back_b = tB + 2u + rise_ab
let back_c = tC + 3.3u + rise_c
let back_d = tD + 3u

* codes before and after each dip
let t_a0 = tA - 0.2u
let t_a1 = back_a + 1u
let t_b0 = tB - 0.2u
let t_b1 = back_b + 1u
let t_c0 = tC - 0.2u
let t_c1 = back_c + 5u
let t_d0 = tD - 0.2u
let t_d1 = tstop - 10n
foreach point a0 a1 b0 b1 c1 d0 d1
  let tp = t_$point
  meas tran bit0 find v(code0) at=$&tp
  meas tran bit1 find v(code1) at=$&tp
  meas tran bit2 find v(code2) at=$&tp
  meas tran bit3 find v(code3) at=$&tp
  meas tran bit4 find v(code4) at=$&tp
  meas tran bit5 find v(code5) at=$&tp
  meas tran bith find v(half) at=$&tp
  meas tran done_now find v(done) at=$&tp
  let code_$point = (bit0 gt vh) + 2*(bit1 gt vh) + 4*(bit2 gt vh) + 8*(bit3 gt vh) + 16*(bit4 gt vh) + 32*(bit5 gt vh) + 0.5*(bith gt vh)
  let done_$point = done_now gt vh
end
echo "code = $&code_a0"
echo "held codes: before A $&code_a0, before B $&code_b0, after C $&code_c1, before D $&code_d0, end $&code_d1"

* A and B: held code, and every lane within 10% 1 us after vdd is back above 1.62 V
let code_change_running = abs(code_a1 - code_a0)
let code_change_stopped = abs(code_b1 - code_b0)
let lane_error_running_pct = 0
let lane_error_stopped_pct = 0
let held_a_from = tA - 0.4u
let held_b_from = tB - 0.4u
foreach lane 0 1 2 3
  meas tran held avg i(Vs$lane) from=$&held_a_from to=$&t_a0
  meas tran now find i(Vs$lane) at=$&t_a1
  let error = abs(now - held) / abs(held) * 100
  if error gt lane_error_running_pct
    let lane_error_running_pct = error
  end
  meas tran held avg i(Vs$lane) from=$&held_b_from to=$&t_b0
  meas tran now find i(Vs$lane) at=$&t_b1
  let error = abs(now - held) / abs(held) * 100
  if error gt lane_error_stopped_pct
    let lane_error_stopped_pct = error
  end
end
if done_a0 lt 1
  echo "no code held before dip A"
  let code_change_running = 100
end
if done_b0 lt 1
  echo "no code held before dip B"
  let code_change_stopped = 100
end
echo "code_change_running = $&code_change_running"
echo "lane_error_running_pct = $&lane_error_running_pct"
echo "code_change_stopped = $&code_change_stopped"
echo "lane_error_stopped_pct = $&lane_error_stopped_pct"

* C: done must fall (a reset), and rise again within 5 us of vdd back at 1.62 V on the first
* power-up's code
meas tran done_min_c min v(done) from=$&tC to=$&back_c
let after_c = (time gt back_c) * (v(done) gt vh)
let done_c = vecmin(time + (1 - after_c))
if done_min_c gt vh
  echo "dip C below the trip did not reset the logic"
  let por_recal_time_us = 1000
else
  if done_c gt 1
    echo "no code held after dip C"
    let por_recal_time_us = 1000
  else
    let por_recal_time_us = (done_c - back_c) * 1e6
  end
end
let por_recal_code_change = abs(code_c1 - code_a0)
echo "por_recal_time_us = $&por_recal_time_us"
echo "por_recal_code_change = $&por_recal_code_change"

* D: bottom at the trip that C measured; the old code or a clean search, never another code
meas tran trip_measured_v find v(trip_held) at=$&tD
let dip_bottom = trip_measured_v + trip_offset
echo "dip_bottom_v = $&dip_bottom"
meas tran done_min_d min v(done) from=$&tD to=$&back_d
let trip_dip_reset = done_min_d lt vh
echo "trip_dip_reset = $&trip_dip_reset"
let trip_dip_bad_code = 0
if done_d1 lt 1
  echo "no code held at the end of dip D"
  let trip_dip_bad_code = 1
end
if abs(code_d1 - code_d0) gt 0.5
  echo "dip D ended on code $&code_d1 against $&code_d0"
  let trip_dip_bad_code = 1
end
echo "trip_dip_bad_code = $&trip_dip_bad_code"
.endc
.end
