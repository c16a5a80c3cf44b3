niktailcal lane IIP3 with the code held from the bench, no search
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/core_code.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
.options klu xtrtol=7

* Held code 22.5, the code that calibration holds at tt (iip3 bench, tt corner, schematic)
.param tone=0.1414
.param f1=10e6 f2=11e6

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xcode vdd d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l bench_code cb0=0 cb1=1 cb2=1 cb3=0 cb4=1 cb5=0 cbh=1
Xdut vdd 0 0 vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half niktailcal_core

Vp1 tp vcm sin(0 {tone} {f1})
Vp2 srcp tp sin(0 {tone} {f2})
Vn1 tn vcm sin(0 {-tone} {f1})
Vn2 srcn tn sin(0 {-tone} {f2})

Xlane0 vddl 0 vcm srcp srcn itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm srcp srcn itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm srcp srcn itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm srcp srcn itail3 out3p out3n lane_ctle

.control
set num_threads=1
save v(xlane0.gp) v(xlane0.gn) v(out0p) v(out0n) v(xlane1.gp) v(xlane1.gn) v(out1p) v(out1n)
+ v(xlane2.gp) v(xlane2.gn) v(out2p) v(out2n) v(xlane3.gp) v(xlane3.gn) v(out3p) v(out3n)
tran 0.25n 4u 0 1n
linearize v(xlane0.gp) v(xlane0.gn) v(out0p) v(out0n) v(xlane1.gp) v(xlane1.gn) v(out1p) v(out1n) v(xlane2.gp) v(xlane2.gn) v(out2p) v(out2n) v(xlane3.gp) v(xlane3.gn) v(out3p) v(out3n)
let vin0 = v(xlane0.gp) - v(xlane0.gn)
let vout0 = v(out0p) - v(out0n)
let vin1 = v(xlane1.gp) - v(xlane1.gn)
let vout1 = v(out1p) - v(out1n)
let vin2 = v(xlane2.gp) - v(xlane2.gn)
let vout2 = v(out2p) - v(out2n)
let vin3 = v(xlane3.gp) - v(xlane3.gn)
let vout3 = v(out3p) - v(out3n)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt vin0 vout0 vin1 vout1 vin2 vout2 vin3 vout3
.endc
.end
