niktailcal power-up: calibration time, supply current and held code
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear

.param tramp=1u
.param tstop={tramp + 11u}
.csparam tstop={tstop}

* A slow ramp runs at a 25 ns step limit. The clock's edges still set the steps while it runs,
* and the stretch between done and the idd window needs no finer step.
.param step_limit={tramp > 10u ? 25n : 5n}
.csparam step_limit={step_limit}
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_free bench_env

* The host stops the clock once done is high and starts it again 1.5 us before the end, so the
* idd window sees the clock running and the held part between carries no clock edges.
Vclock_back clock_back 0 pwl(0 1 {tstop - 1.5u} 1 {tstop - 1.5u + 10n} 0)
Bhost_done host_done 0 v = v(done) * v(clock_back)
Xclock clk_free busy host_done clk host_clock
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

* lanes idle at their common mode
Xlane0 vddl 0 vcm vcm vcm itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

.control
set num_threads=1
save v(vdd) i(Vdd) i(Vlane) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.xcore.swap)
tran 1n $&tstop 0 $&step_limit
let vh = 0.5*vsupply
let tavg = tstop - 0.2u
let tidd = tstop - 1u
let tcode = tstop - 10n
meas tran tsupply when v(vdd)=1.62 rise=1
meas tran tdone when v(done)=vh rise=1
meas tran ilane_final avg i(Vlane) from=$&tavg to=$&tstop
let lane_error = abs(i(Vlane) - ilane_final) / abs(ilane_final)
let outside = lane_error gt 0.01
let last_outside = vecmax(time * outside)
let tcal = last_outside
if tdone gt tcal
  let tcal = tdone
end
* On a slow ramp the search may finish above the supply-good level but below 1.62 V,
* which counts as complete at 1.62 V.
let cal_time = (tcal - tsupply) * 1e6
if cal_time lt 0
  echo "calibration complete $&cal_time us before vdd reached 1.62 V"
  let cal_time = 0
end
echo "cal_time_us = $&cal_time"
* The idd window is the last 1 us, after the replica tail has ramped off (about 4 us after
* done at ss_cold).
meas tran idd avg i(Vdd) from=$&tidd to=$&tstop
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
meas tran b0 find v(code0) at=$&tcode
meas tran b1 find v(code1) at=$&tcode
meas tran b2 find v(code2) at=$&tcode
meas tran b3 find v(code3) at=$&tcode
meas tran b4 find v(code4) at=$&tcode
meas tran b5 find v(code5) at=$&tcode
meas tran bh find v(half) at=$&tcode
let code = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh) + 32*(b5 gt vh) + 0.5*(bh gt vh)
echo "code = $&code"

* calibration record for the datasheet's plots
let sense = v(xdut.xcore.inp) - v(xdut.xcore.inn)
let swap = v(xdut.xcore.swap)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(vdd) sense swap v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
.endc
.end
