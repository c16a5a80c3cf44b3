niktailcal output current noise of one lane tail at a held code, estimate from .noise
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/core_code.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU refuses noise analysis
.options sparse

Vdd vdd 0 {vdd} ac 1
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xcode vdd d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l bench_code
Xdut vdd 0 0 vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half niktailcal_core

* lane 0's tail current, read as a voltage across a 1 ohm transimpedance
Vs0 itail0 t0 0
Hsense isense 0 Vs0 1
Xlane0 vddl 0 vcm vcm vcm t0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

.control
set num_threads=1
op
let idc = abs(i(Vs0))
noise v(isense) Vdd dec 20 10k 100Meg
let inoise = 100 * onoise_total / op1.idc
echo "tail current $&op1.idc A, rms noise $&onoise_total A from 10 kHz to 100 MHz"
echo "inoise_pct = $&inoise"
.endc
.end
