niktailcal replica tail switching: lane current disturbance while the replica turns on and off
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu xtrtol=7 method=gear

* held code: -1 holds the code that the search below holds, any other value is held from the
* bench
.param hold_code=-1
.csparam hold_code={hold_code}

* rep_en rises at ton. Its fall is placed once the switch gate has passed 90% of the supply,
* and each ramp must finish within ramp_limit of its edge. The pass waits pass_wait_cycles
* (PassWaitCycles in logic/sar_ctrl.sv) after it turns the replica on.
.param ton=4u
.param ramp_limit=20u
.param pass_wait_cycles=120
.csparam ton={ton}
.csparam ramp_limit={ramp_limit}
.csparam pass_wait={pass_wait_cycles / fclk}
.csparam vsupply={vdd}
.csparam clock_period={1/fclk}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}

* calibration differential, as in bench_env
Vvcm vcm 0 {vcm}
Vcalp calp_src 0 {vcm + vcal/2}
Rcalp calp_src vcalp 1k
Vcaln caln_src 0 {vcm - vcal/2}
Rcaln caln_src vcaln 1k

* clock for the search alone: 200 periods, then none, because the edges of an idle pulse
* source still cut the time step. The switching run sets its delay beyond its end.
Vclk clk_free 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk} 200)
Xclock clk_free busy_l done_l clk host_clock

* core, and the search logic wired as in ip/niktailcal.sp without the host lines' and status
* outputs' kit buffers. The search and the switching share this one core, because an unpowered
* second circuit made each run several times slower, and ngspice's .if stops on the kit's models.
Xdut vdd 0 clk vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half niktailcal_core
.model bench_logic d_cosim simulation="$ROOT/build/logic/sar_ctrl.so"
.model bench_to_logic adc_bridge in_low=0.8 in_high=0.8
.model bench_from_logic dac_bridge out_low=0 out_high={vdd}
Ain [0 0 0 0 0 0 0 0 0 por_l cmp_l ready_l clk_l]
+ [hi_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d load_d talarm_d por_d cmp_d ready_d clk_d] bench_to_logic
Asar [hi_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d load_d talarm_d por_d cmp_d ready_d clk_d]
+ [rangeerr_d busy_d repen_d done_d cmpen_d swap_d dh_d d5_d d4_d d3_d d2_d d1_d d0_d] bench_logic
Aout [rangeerr_d busy_d repen_d done_d cmpen_d swap_d dh_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [rangeerr_x busy_l repen_x done_x cmpen_x swap_x dh_x d5_x d4_x d3_x d2_x d1_x d0_x] bench_from_logic

* Line selector. During the search the logic drives the core's lines. Once hold is set, the
* bench holds the code (bit0 to bith), done high, swap and the comparator enable low, and
* drives rep_en as the logic's bridge does, with 1 ns edges (repen_bench).
Vhold hold 0 0
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbith bith 0 0
Vrepen repen_bench 0 0
Bsel0 d0_l 0 v = v(d0_x) * (1 - v(hold)) + v(bit0) * v(vdd) * v(hold)
Bsel1 d1_l 0 v = v(d1_x) * (1 - v(hold)) + v(bit1) * v(vdd) * v(hold)
Bsel2 d2_l 0 v = v(d2_x) * (1 - v(hold)) + v(bit2) * v(vdd) * v(hold)
Bsel3 d3_l 0 v = v(d3_x) * (1 - v(hold)) + v(bit3) * v(vdd) * v(hold)
Bsel4 d4_l 0 v = v(d4_x) * (1 - v(hold)) + v(bit4) * v(vdd) * v(hold)
Bsel5 d5_l 0 v = v(d5_x) * (1 - v(hold)) + v(bit5) * v(vdd) * v(hold)
Bselh dh_l 0 v = v(dh_x) * (1 - v(hold)) + v(bith) * v(vdd) * v(hold)
Bswap swap_l 0 v = v(swap_x) * (1 - v(hold))
Bcmpen cmpen_l 0 v = v(cmpen_x) * (1 - v(hold))
Brepen repen_l 0 v = v(repen_x) * (1 - v(hold)) + v(repen_bench) * v(hold)
Bdone done_l 0 v = v(done_x) * (1 - v(hold)) + v(vdd) * v(hold)

Vs0 itail0 t0 0
Vs1 itail1 t1 0
Vs2 itail2 t2 0
Vs3 itail3 t3 0
Xlane0 vddl 0 vcm vcm vcm t0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm t1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm t2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm t3 out3p out3n lane_ctle

* Stop triggers of the search: done_seen rises with done and is disarmed once held_end is set,
* and held_over ends the search 100 ns later.
Vheld_end held_end 0 1
Bdone_seen done_seen 0 v = u(v(held_end) - 1m) * u(v(done_l) - {0.5*vdd})
Bheld_over held_over 0 v = u(time - v(held_end))

* Stop triggers on the switch gate: gate_up once it passes 90% of the supply after ton,
* gate_down once it falls below 10% after the fall of rep_en (off_from), and record_over at
* record_end. The sources are set with alter while the run is paused.
Vup_armed up_armed 0 0
Vdown_armed down_armed 0 1
Voff_from off_from 0 1
Vrecord_end record_end 0 1
Bgate_up gate_up 0 v = v(up_armed) * u(time - {ton}) * u(v(xdut.xmirror.rep_gate) - {0.9*vdd})
Bgate_down gate_down 0 v = v(down_armed) * u(time - v(off_from)) * u({0.1*vdd} - v(xdut.xmirror.rep_gate))
Brecord_over record_over 0 v = u(time - v(record_end))

.control
set num_threads=1
let vh = 0.5 * vsupply
set held = "$&hold_code"

* search, with the stops of the noise and recal decks
if hold_code lt 0
  save v(done_l) v(done_seen) v(held_over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
  stop when v(done_seen) gt 0.5
  stop when v(held_over) gt 0.5
  tran 1n 8u 0 5n
  let tdone = time[length(time) - 1]
  let tcode = tdone + 100n
  set held_done = "$&tdone"
  if tdone lt 7.9u
    alter Vheld_end dc = $&tcode
    resume
  end
  meas tran vb0 find v(code0) at=$&tcode
  meas tran vb1 find v(code1) at=$&tcode
  meas tran vb2 find v(code2) at=$&tcode
  meas tran vb3 find v(code3) at=$&tcode
  meas tran vb4 find v(code4) at=$&tcode
  meas tran vb5 find v(code5) at=$&tcode
  meas tran vbh find v(half) at=$&tcode
  let code = (vb0 gt vh) + 2*(vb1 gt vh) + 4*(vb2 gt vh) + 8*(vb3 gt vh) + 16*(vb4 gt vh) + 32*(vb5 gt vh) + 0.5*(vbh gt vh)
  set held = "$&code"
  if $held_done gt 7.9u
    echo "the search did not finish"
    set held = "-1"
  end
end

delete all
if $held ge 0
  echo "code = $held"

  * the held code's bits, the logic's lines deselected, and no clock
  let rest = 2 * $held
  let bit = rest - 2 * floor(rest / 2)
  alter Vbith dc = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter Vbit0 dc = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter Vbit1 dc = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter Vbit2 dc = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter Vbit3 dc = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter Vbit4 dc = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter Vbit5 dc = $&bit
  alter Vhold dc = 1
  alter Vheld_end dc = 0.5m
  alter Vup_armed dc = 1
  let ton_edge = ton + 1n
  alter Vrepen pwl = [ 0 0 $&ton 0 $&ton_edge $&vsupply ]
  let half_period = 0.5 * clock_period - 1n
  alter Vclk pulse = [ 0 $&vsupply 1 1n 1n $&half_period $&clock_period 1 ]

  * turn-on: run until the gate passes 90%, or to the ramp limit
  let on_limit = ton + ramp_limit
  save i(Vs0) i(Vs1) i(Vs2) i(Vs3) v(xdut.xmirror.rep_gate) v(xdut.rep_en)
  + v(gate_up) v(gate_down) v(record_over)
  stop when v(gate_up) gt 0.5
  stop when v(gate_down) gt 0.5
  stop when v(record_over) gt 0.5
  tran 1n $&on_limit 0 5n
  let t_up = time[length(time) - 1]
  set on_done = 0
  if t_up lt ton + ramp_limit - 1n
    set on_done = 1
  end

  * turn-off after a further 40% of the time the gate took to pass 90%, then run until it
  * falls below 10% (or to the ramp limit) and a further 15% of its fall. ngspice registers no
  * breakpoint for a PWL point altered during a pause, so the step control alone resolves the
  * falling edge.
  set off_done = 0
  if $on_done gt 0
    let ton_edge = ton + 1n
    let toff = t_up + 0.4 * (t_up - ton)
    let toff_edge = toff + 1n
    let off_limit = toff + ramp_limit
    alter Vrepen pwl = [ 0 0 $&ton 0 $&ton_edge $&vsupply $&toff $&vsupply $&toff_edge 0 ]
    alter Vup_armed dc = 0
    alter Voff_from dc = $&toff
    alter Vrecord_end dc = $&off_limit
    resume
    let t_down = time[length(time) - 1]
    if t_down lt off_limit - 1n
      set off_done = 1
      let t_end = t_down + 0.15 * (t_down - toff)
      alter Vdown_armed dc = 0
      alter Vrecord_end dc = $&t_end
      resume
    end
  end

  * each window starts 0.3 us before its edge and ends 0.3 us before the next edge, or where
  * the run ends
  let g10 = 0.1 * vsupply
  let g90 = 0.9 * vsupply
  meas tran trepen when v(xdut.rep_en)=vh rise=1
  if $on_done gt 0
    let on_base_from = ton - 0.3u
    let on_end = toff - 0.3u
    let worst_on = 0
    foreach lane 0 1 2 3
      let current = i(Vs$lane)
      meas tran base_on avg current from=$&on_base_from to=$&ton
      let change_on = abs(current - base_on) / abs(base_on) * 100
      meas tran peak_on max change_on from=$&ton to=$&on_end
      if peak_on gt worst_on
        let worst_on = peak_on
      end
    end
    meas tran tg10_up when v(xdut.xmirror.rep_gate)=g10 rise=1 from=$&ton
    meas tran tg90_up when v(xdut.xmirror.rep_gate)=g90 rise=1 from=$&ton
    let switch_ramp_on_us = (tg90_up - tg10_up) * 1e6
    let switch_turn_on_us = (tg90_up - trepen) * 1e6
    let pass_wait_us = pass_wait * 1e6
    echo "lane_step_on_pct = $&worst_on"
    echo "switch_ramp_on_us = $&switch_ramp_on_us"
    echo "switch_turn_on_us = $&switch_turn_on_us"
    echo "pass_wait_us = $&pass_wait_us"
    if switch_turn_on_us gt pass_wait_us
      echo "the switch gate reaches 90% after the pass wait"
    end
  else
    echo "the switch gate did not reach 90% within $&ramp_limit s of rep_en"
  end
  if $off_done gt 0
    let off_base_from = toff - 0.3u
    let worst_off = 0
    foreach lane 0 1 2 3
      let current = i(Vs$lane)
      meas tran base_off avg current from=$&off_base_from to=$&toff
      let change_off = abs(current - base_off) / abs(base_off) * 100
      meas tran peak_off max change_off from=$&toff to=$&t_end
      if peak_off gt worst_off
        let worst_off = peak_off
      end
    end
    meas tran tg90_down when v(xdut.xmirror.rep_gate)=g90 fall=1 from=$&toff
    meas tran tg10_down when v(xdut.xmirror.rep_gate)=g10 fall=1 from=$&toff
    let switch_ramp_off_us = (tg10_down - tg90_down) * 1e6
    echo "lane_step_off_pct = $&worst_off"
    echo "switch_ramp_off_us = $&switch_ramp_off_us"
  else
    if $on_done gt 0
      echo "the switch gate did not fall below 10% within $&ramp_limit s of the fall of rep_en"
    end
  end
end
.endc
.end
