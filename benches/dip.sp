niktailcal supply dips after calibration: clock running, clock stopped, below the power-on trip, at the trip, load held high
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

* Two transients. The first powers up, searches and dips to 1.30 V with the clock running (A).
* Once A's figures are read its clock stops, and it dips slowly to 0.80 V through the power-on
* trip (C), then to 20 mV above the trip measured in C (D), and ends once D's search is over. The
* second restores the searched code through load, in a window that closes before any dip, dips to
* 1.30 V with the clock stopped (B), then dips below the trip with load held high (E). Every dip
* at 1.30 V or at the trip falls in 1 us, stays 1 us and rises in 1 us, and starts on a whole clock
* period so that each clock burst keeps the first run's phase.
.param tA=6.5u
.param tC=12.5u
.param tD=22u
.param vdip=1.30
.param vdeep=0.80
* D's bottom sits this far above the trip sampled in C, which reads about 45 mV below the
* static trip at C's 0.25 V/us fall, so D lands close to the static trip
.param trip_offset=0.02
.csparam trip_offset={trip_offset}
.csparam tA={tA}
.csparam tC={tC}
.csparam tD={tD}
.csparam vdip={vdip}
.csparam vdeep={vdeep}
.csparam vsupply={vdd}
.csparam period={1/fclk}

* vdd back above 1.62 V from A, and the first run's clock, which stops 20 ns after A is read
.param back_a={tA + 2u + min(1u, (1.62 - vdip) / (vdd - vdip) * 1u)}
.param bursts_a={floor((back_a + 1.02u) * fclk) + 1}

* Second run. B waits until the replica, on from the power-on reset until the restore, has
* turned off (about 9 us at ff_hot's code).
.param tload=2u
.param tB2=12u
.param tE2=17u
.csparam tload={tload}
.csparam tB2={tB2}
.csparam tE2={tE2}

* supply; C falls slowly (0.25 V/us) through the trip region so that the sampled trip is close
* to the static one
Vbase base 0 pwl(0 0 1u {vdd}
+ {tA} {vdd} {tA + 1u} {vdip} {tA + 2u} {vdip} {tA + 3u} {vdd}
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

* calibration differential as in bench_env, whose own clock would cut the time step at every
* edge while the logic's clock is stopped
Vvcm vcm 0 {vcm}
Vcalp calp_src 0 {vcm + vcal/2}
Rcalp calp_src vcalp 1k
Vcaln caln_src 0 {vcm - vcal/2}
Rcaln caln_src vcaln 1k

* clock in bursts of whole periods, because the edges of a gated pulse source still cut the
* time step while the clock is stopped. The first burst runs from power-up until A is read, the
* second from C's rise until at least 5 us after vdd is back (the row's limit), and the third
* from the end of D's bottom until D's code is read.
Vclk clk_first 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk} {bursts_a})
Vclk_second clk_second 0 pulse(0 {vdd} {tC + 3.6u + 0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk} {floor(5.8u * fclk + 0.5)})
Vclk_third clk_third 0 pulse(0 {vdd} {tD + 2u + 0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk} {floor(6.5u * fclk + 0.5)})
Bclk clk_src 0 v = v(clk_first) + v(clk_second) + v(clk_third)
Rclk clk_src clk 50

* stop triggers: d_done rises with done once d_from is passed, and d_over once d_end is passed
Vd_from d_from 0 {tD + 3u}
Vd_end d_end 0 1
Bd_done d_done 0 v = u(time - v(d_from)) * u(v(done) - {0.5*vdd})
Bd_over d_over 0 v = u(time - v(d_end))

* host lines through 1 kohm; load and code_in are low in the first run and set with alter
* for the second
Vload load_ctl 0 0
Bload load_src 0 v = v(load_ctl) * v(vdd)
Rload load_src load 1k
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbith bith 0 0
Bci0 ci0_src 0 v = v(bit0) * v(vdd)
Bci1 ci1_src 0 v = v(bit1) * v(vdd)
Bci2 ci2_src 0 v = v(bit2) * v(vdd)
Bci3 ci3_src 0 v = v(bit3) * v(vdd)
Bci4 ci4_src 0 v = v(bit4) * v(vdd)
Bci5 ci5_src 0 v = v(bit5) * v(vdd)
Bhi hi_src 0 v = v(bith) * v(vdd)
Rci0 ci0_src code_in0 1k
Rci1 ci1_src code_in1 1k
Rci2 ci2_src code_in2 1k
Rci3 ci3_src code_in3 1k
Rci4 ci4_src code_in4 1k
Rci5 ci5_src code_in5 1k
Rhi hi_src half_in 1k

Vlane vddl 0 {vdd}
Xdut vdd 0 clk vcalp vcaln 0 load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 half_in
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
let vh = 0.5 * vsupply

* vdd back above 1.62 V: A and B return from vdip over 1 us, C and E from vdeep
let rise_ab = (1.62 - vdip) / (vsupply - vdip) * 1u
if rise_ab gt 1u
  let rise_ab = 1u
end
let rise_c = (1.62 - vdeep) / (vsupply - vdeep) * 1u
if rise_c gt 1u
  let rise_c = 1u
end
set rise_ab = "$&rise_ab"
set rise_c = "$&rise_c"

* first run: power-up, search, A, C and D. It ends 100 ns after done rises once vdd is back
* from D, or 8.49 us after D starts, where the code was read before.
let t_cap = tD + 8.5u
save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ i(Vs0) i(Vs1) i(Vs2) i(Vs3) v(trip_held) v(d_done) v(d_over)
stop when v(d_done) gt 0.5
stop when v(d_over) gt 0.5
tran 1n $&t_cap 0 5n
let t_cap = tD + 8.5u
let t_last = time[length(time) - 1]
let t_d1 = t_last
if t_last lt t_cap - 1n
  let t_d1 = t_last + 100n
  alter Vd_from dc = 1
  alter Vd_end dc = $&t_d1
  resume
end
let t_d1 = t_d1 - 1n

let back_a = tA + 2u + $rise_ab
let back_c = tC + 3.3u + $rise_c
let back_d = tD + 3u
let t_a0 = tA - 0.2u
let t_a1 = back_a + 1u
let t_c1 = back_c + 5u
let t_d0 = tD - 0.2u
foreach point a0 a1 c1 d0 d1
  let tp = t_$point
  meas tran bit0 find v(code0) at=$&tp
  meas tran bit1 find v(code1) at=$&tp
  meas tran bit2 find v(code2) at=$&tp
  meas tran bit3 find v(code3) at=$&tp
  meas tran bit4 find v(code4) at=$&tp
  meas tran bit5 find v(code5) at=$&tp
  meas tran bith find v(half) at=$&tp
  meas tran done_now find v(done) at=$&tp
  let b0_$point = bit0 gt vh
  let b1_$point = bit1 gt vh
  let b2_$point = bit2 gt vh
  let b3_$point = bit3 gt vh
  let b4_$point = bit4 gt vh
  let b5_$point = bit5 gt vh
  let bh_$point = bith gt vh
  let code_$point = b0_$point + 2*b1_$point + 4*b2_$point + 8*b3_$point + 16*b4_$point + 32*b5_$point + 0.5*bh_$point
  let done_$point = done_now gt vh
end
echo "code = $&code_a0"
echo "held codes: before A $&code_a0, after C $&code_c1, before D $&code_d0, after D $&code_d1"

* A: held code, and every lane within 10% 1 us after vdd is back above 1.62 V
let code_change_running = abs(code_a1 - code_a0)
let lane_error_running_pct = 0
let held_a_from = tA - 0.4u
foreach lane 0 1 2 3
  meas tran held avg i(Vs$lane) from=$&held_a_from to=$&t_a0
  meas tran now find i(Vs$lane) at=$&t_a1
  let error = abs(now - held) / abs(held) * 100
  if error gt lane_error_running_pct
    let lane_error_running_pct = error
  end
end
if done_a0 lt 1
  echo "no code held before dip A"
  let code_change_running = 100
end
echo "code_change_running = $&code_change_running"
echo "lane_error_running_pct = $&lane_error_running_pct"

* C: done must fall (a reset), and rise again within 5 us of vdd back at 1.62 V on the first
* power-up's code
meas tran done_min_c min v(done) from=$&tC to=$&back_c
let after_c = (time gt back_c) * (time lt tD) * (v(done) gt vh)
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

* the searched code for the restore, and E's stored code 4 LSB away from it
set code_searched = "$&code_a0"
set searched_done = "$&done_a0"
set bit0 = "$&b0_a0"
set bit1 = "$&b1_a0"
set bit2 = "$&b2_a0"
set bit3 = "$&b3_a0"
set bit4 = "$&b4_a0"
set bit5 = "$&b5_a0"
set bith = "$&bh_a0"
let code_stored = code_a0 + 4
if code_stored gt 63.5
  let code_stored = code_a0 - 4
end
set code_stored = "$&code_stored"
let rest = 2 * code_stored
let stored_h = rest - 2 * floor(rest / 2)
set stored_h = "$&stored_h"
let rest = floor(rest / 2)
foreach bit 0 1 2 3 4 5
  let stored_bit = rest - 2 * floor(rest / 2)
  set stored_$bit = "$&stored_bit"
  let rest = floor(rest / 2)
end

* second run: restore, B with the clock stopped, then E with load held high through the dip
* and code_in set to the stored code. The clock runs from 0.5 us until the load window closes,
* and again from E's rise until the run ends. This run judges settled lane currents and the
* logic's state, so it takes a 20 ns step limit (B's lane error moved 0.00002 points at tt);
* the clock's edges still set the step while it runs.
let tend2 = tE2 + 5.2u
let restore_delay = 0.5u + 0.5 * period
let restore_bursts = floor((tload - 0.5u) / period + 0.5)
let e_clock = tE2 + 3.6u
let e_delay = e_clock + 0.5 * period
let e_bursts = floor((tend2 - e_clock) / period + 0.5)
let clock_high = 0.5 * period - 1n
alter Vclk pulse = [ 0 $&vsupply $&restore_delay 1n 1n $&clock_high $&period $&restore_bursts ]
alter Vclk_second pulse = [ 0 $&vsupply $&e_delay 1n 1n $&clock_high $&period $&e_bursts ]
alter Vclk_third pulse = [ 0 $&vsupply 1 1n 1n $&clock_high $&period 1 ]
let load_off = tload + 2n
let load_on = tE2 - 1u
let load_up = load_on + 2n
alter Vload pwl = [ 0 1 $&tload 1 $&load_off 0 $&load_on 0 $&load_up 1 ]
let code_switch = tE2 - 1.5u
let code_switched = code_switch + 2n
alter Vbit0 pwl = [ 0 $bit0 $&code_switch $bit0 $&code_switched $stored_0 ]
alter Vbit1 pwl = [ 0 $bit1 $&code_switch $bit1 $&code_switched $stored_1 ]
alter Vbit2 pwl = [ 0 $bit2 $&code_switch $bit2 $&code_switched $stored_2 ]
alter Vbit3 pwl = [ 0 $bit3 $&code_switch $bit3 $&code_switched $stored_3 ]
alter Vbit4 pwl = [ 0 $bit4 $&code_switch $bit4 $&code_switched $stored_4 ]
alter Vbit5 pwl = [ 0 $bit5 $&code_switch $bit5 $&code_switched $stored_5 ]
alter Vbith pwl = [ 0 $bith $&code_switch $bith $&code_switched $stored_h ]
let b_down = tB2 + 1u
let b_up = tB2 + 2u
let b_back = tB2 + 3u
let e_fast = tE2 + 0.5u
let e_slow = tE2 + 2.1u
let e_bottom = tE2 + 2.3u
let e_rise = tE2 + 3.3u
let e_back = tE2 + 4.3u
alter Vbase pwl = [ 0 0 1u $&vsupply
+ $&tB2 $&vsupply $&b_down $&vdip $&b_up $&vdip $&b_back $&vsupply
+ $&tE2 $&vsupply $&e_fast 1.25 $&e_slow 0.85 $&e_bottom $&vdeep $&e_rise $&vdeep $&e_back $&vsupply ]
alter Vshape pwl = [ 0 0 1 0 ]
alter Vd_from dc = 1
alter Vd_end dc = 1
delete all
save v(vdd) v(done) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ i(Vs0) i(Vs1) i(Vs2) i(Vs3) v(xdut.cmpen_l) v(xdut.ready_l) v(xdut.xcore.xmirror.rep_gate)
tran 1n $&tend2 0 20n

let tend2 = tE2 + 5.2u
let back_b = tB2 + 2u + $rise_ab
let back_e = tE2 + 3.3u + $rise_c
let t_r = tload
let t_b0 = tB2 - 0.2u
let t_b1 = back_b + 1u
let t_e1 = tend2 - 10n
foreach point r b0 b1 e1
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
echo "restored code $&code_r, before B $&code_b0, after B $&code_b1"

* the restore must hold the searched code, and the replica must be off before B
let restored = 1
if $searched_done lt 1
  echo "no code was searched to restore"
  let restored = 0
end
if done_r lt 1
  echo "the restore did not finish before the load window closed"
  let restored = 0
end
if code_r ne $code_searched
  echo "the restore holds $&code_r, not the searched $code_searched"
  let restored = 0
end
let gate_from = tB2 - 0.4u
meas tran gate_before_b max v(xdut.xcore.xmirror.rep_gate) from=$&gate_from to=$&t_b0
if gate_before_b gt 0.1 * vsupply
  echo "the replica switch gate was still at $&gate_before_b V before dip B"
  let restored = 0
end

* B: held code, and every lane within 10% 1 us after vdd is back above 1.62 V
let code_change_stopped = abs(code_b1 - code_b0)
let lane_error_stopped_pct = 0
let held_b_from = tB2 - 0.4u
foreach lane 0 1 2 3
  meas tran held avg i(Vs$lane) from=$&held_b_from to=$&t_b0
  meas tran now find i(Vs$lane) at=$&t_b1
  let error = abs(now - held) / abs(held) * 100
  if error gt lane_error_stopped_pct
    let lane_error_stopped_pct = error
  end
end
if done_b0 lt 1
  echo "no code held before dip B"
  let code_change_stopped = 100
end
if restored gt 0
  echo "code_change_stopped = $&code_change_stopped"
  echo "lane_error_stopped_pct = $&lane_error_stopped_pct"
end

* E: load held high through a dip below the trip. The logic restores code_in when ready first
* rises after the power-on reset, so done is expected to rise with the stored code within a
* few cycles of ready, with no search (the comparator never enabled) and no pass (busy low).
* The datasheet asks the host to drop load once done rises.
meas tran done_min_e min v(done) from=$&tE2 to=$&back_e
let after_e = (time gt back_e) * (v(done) gt vh)
let done_e = vecmin(time + (1 - after_e))
meas tran compare_e max v(xdut.cmpen_l) from=$&tE2 to=$&t_e1
meas tran busy_e find v(busy) at=$&t_e1
let load_dip_reset = done_min_e lt vh
let load_dip_search = compare_e gt vh
let load_dip_pass = busy_e gt vh
echo "load_dip_stored_code = $code_stored"
echo "load_dip_reset = $&load_dip_reset"
if done_e gt 1
  echo "no code held after dip E"
else
  let load_dip_done_us = (done_e - back_e) * 1e6
  echo "load_dip_done_us = $&load_dip_done_us"
  echo "load_dip_code = $&code_e1"
  echo "load_dip_search = $&load_dip_search"
  echo "load_dip_pass = $&load_dip_pass"
  let restored_e = done_e + 10n
  meas tran ready_after_e min v(xdut.ready_l) from=$&restored_e to=$&t_e1
  if ready_after_e lt vh
    let ready_low = (vecmin(time + 1 - (time gt restored_e) * (v(xdut.ready_l) lt vh)) - back_e) * 1e6
    echo "ready fell again $&ready_low us after vdd was back above 1.62 V, and a pass followed the restore"
  end
end
.endc
.end
