niktailcal replica tail switching: lane current disturbance while the replica turns on and off
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/core_code.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu xtrtol=7 method=gear

* Held code 22.5 (the tt code) at every corner, no search. done is held high, as in a
* background pass, so the switch turns on at its slow rate.
.param ton=4u
.param toff=11u
.param tstop=17u
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xcode vdd d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_unused done_l bench_code cb0=0 cb1=1 cb2=1 cb3=0 cb4=1 cb5=0 cbh=1
Xdut vdd 0 0 vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half niktailcal_core

* replica enable as the logic's bridge drives it, 1 ns edges through 1 kohm
Vrepen repen_src 0 pwl(0 0 {ton} 0 {ton + 1n} {vdd} {toff} {vdd} {toff + 1n} 0)
Rrepen repen_src repen_l 1k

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
save i(Vs0) i(Vs1) i(Vs2) i(Vs3) v(xdut.xmirror.rep_gate) v(xdut.itail_rep) v(xdut.xmirror.rep_drain)
tran 1n $&tstop 0 5n

* each window starts 0.3 us before its edge and ends 0.3 us before the next one
let on_base_from = ton - 0.3u
let off_base_from = toff - 0.3u
let on_end = toff - 0.3u
let off_end = tstop
let worst_on = 0
let worst_off = 0
foreach lane 0 1 2 3
  let current = i(Vs$lane)
  meas tran base_on avg current from=$&on_base_from to=$&ton
  meas tran base_off avg current from=$&off_base_from to=$&toff
  let change_on = abs(current - base_on) / abs(base_on) * 100
  let change_off = abs(current - base_off) / abs(base_off) * 100
  meas tran peak_on max change_on from=$&ton to=$&on_end
  meas tran peak_off max change_off from=$&toff to=$&off_end
  if peak_on gt worst_on
    let worst_on = peak_on
  end
  if peak_off gt worst_off
    let worst_off = peak_off
  end
end
echo "lane_step_on_pct = $&worst_on"
echo "lane_step_off_pct = $&worst_off"

* gate ramp, 10 to 90% of the supply
let g10 = 0.1 * vsupply
let g90 = 0.9 * vsupply
meas tran tg10_up when v(xdut.xmirror.rep_gate)=g10 rise=1 from=$&ton
meas tran tg90_up when v(xdut.xmirror.rep_gate)=g90 rise=1 from=$&ton
meas tran tg90_down when v(xdut.xmirror.rep_gate)=g90 fall=1 from=$&toff
meas tran tg10_down when v(xdut.xmirror.rep_gate)=g10 fall=1 from=$&toff
let switch_ramp_on_us = (tg90_up - tg10_up) * 1e6
let switch_ramp_off_us = (tg10_down - tg90_down) * 1e6
echo "switch_ramp_on_us = $&switch_ramp_on_us"
echo "switch_ramp_off_us = $&switch_ramp_off_us"
.endc
.end
