niktailcal output matching: reference, DAC and mirror at a held code, lane loads on every output
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/core_code.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xcode vdd d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l bench_code
Xdut vdd 0 0 vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half niktailcal_core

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
save i(Vs0) i(Vs1) i(Vs2) i(Vs3)
tran 2n 4u 0 10n
meas tran i0 avg i(Vs0) from=3.5u to=4u
meas tran i1 avg i(Vs1) from=3.5u to=4u
meas tran i2 avg i(Vs2) from=3.5u to=4u
meas tran i3 avg i(Vs3) from=3.5u to=4u
let mean = (i0 + i1 + i2 + i3) / 4
let worst = 0
foreach value $&i0 $&i1 $&i2 $&i3
  let distance = 100 * abs($value - mean) / abs(mean)
  if distance gt worst
    let worst = distance
  end
end
echo "mismatch_pct = $&worst"
.endc
.end
