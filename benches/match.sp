niktailcal output matching: reference, DAC and mirror at the code that the search holds, lane loads on every output
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_free bench_env
Xclock clk_free busy done clk host_clock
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

* Stop triggers: done_seen rises with done and is disarmed once held_end is set, and
* held_over ends the run 1.5 us after done. The replica tail is still turning off then, which
* moves every lane alike by less than 0.1% through the shared gate lines (replica_switch
* bench), so the lanes' spread is read without waiting for the whole 4 us turn-off.
Vheld_end held_end 0 1
Bdone_seen done_seen 0 v = u(v(held_end) - 1m) * u(v(done) - {0.5*vdd})
Bheld_over held_over 0 v = u(time - v(held_end))

.control
set num_threads=1
let vh = 0.5 * vsupply
save v(done) v(done_seen) v(held_over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ i(Vs0) i(Vs1) i(Vs2) i(Vs3)
stop when v(done_seen) gt 0.5
stop when v(held_over) gt 0.5
tran 1n 14u 0 5n
let tdone = time[length(time) - 1]
let tstop = tdone + 1.5u
alter Vheld_end dc = $&tstop
resume

let tfrom = tstop - 0.5u
meas tran i0 avg i(Vs0) from=$&tfrom to=$&tstop
meas tran i1 avg i(Vs1) from=$&tfrom to=$&tstop
meas tran i2 avg i(Vs2) from=$&tfrom to=$&tstop
meas tran i3 avg i(Vs3) from=$&tfrom to=$&tstop
meas tran b0 find v(code0) at=$&tfrom
meas tran b1 find v(code1) at=$&tfrom
meas tran b2 find v(code2) at=$&tfrom
meas tran b3 find v(code3) at=$&tfrom
meas tran b4 find v(code4) at=$&tfrom
meas tran b5 find v(code5) at=$&tfrom
meas tran bh find v(half) at=$&tfrom
let code = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh) + 32*(b5 gt vh) + 0.5*(bh gt vh)
let mean = (i0 + i1 + i2 + i3) / 4
let worst = 0
foreach value $&i0 $&i1 $&i2 $&i3
  let distance = 100 * abs($value - mean) / abs(mean)
  if distance gt worst
    let worst = distance
  end
end
if tdone lt 7u
  echo "code = $&code"
  echo "mismatch_pct = $&worst"
else
  echo "calibration did not finish"
end
.endc
.end
