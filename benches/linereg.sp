niktailcal line regulation: calibrate, freeze the code, sweep the supply from 1.62 to 1.98 V
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear

* calibrate at the corner's supply, then 1.62 V at 7 us and 1.98 V at 9 us
Vdd vdd 0 pwl(0 0 1u {vdd} 7.5u {vdd} 8u 1.62 9u 1.62 10u 1.98 11.5u 1.98)
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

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
save v(done) i(Vs0) i(Vs1) i(Vs2) i(Vs3)
tran 1n 11.5u 0 5n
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
if tdone lt 6.5u
  echo "delta_pct = $&worst"
else
  echo "calibration did not finish before the supply sweep"
end
.endc
.end
