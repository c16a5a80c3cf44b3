niktailcal output current noise of one lane tail at the code that the search holds, estimate from .noise
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/core_code.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU refuses noise analysis; the search transient switches to KLU for its own run
.options sparse
.csparam vsupply={vdd}

* code held by the search, carried into the noise analysis with alterparam
.param hold_on=0
.param hold0=0 hold1=0 hold2=0 hold3=0 hold4=0 hold5=0 holdh=0

* search: whole circuit with its logic
Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_free bench_env
Xclock clk_free busy done clk host_clock
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal
Xlane0 vddl 0 vcm vcm vcm itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

* Core at the held code, replica and comparator off, powered for the noise analysis only.
* It has its own calibration inputs, because its switch junctions would load vcalp and
* vcaln while it is unpowered.
Vdd_hold vdd_hold 0 {hold_on * vdd} ac 1
Xenv_hold vcm_hold hcalp hcaln hclk_unused bench_env
Xcode vdd_hold d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l bench_code
+ cb0={hold0} cb1={hold1} cb2={hold2} cb3={hold3} cb4={hold4} cb5={hold5} cbh={holdh}
Xhold vdd_hold 0 0 hcalp hcaln hold0 hold1 hold2 hold3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ hcode0 hcode1 hcode2 hcode3 hcode4 hcode5 hhalf niktailcal_core

* lane 0's tail current, read as a voltage across a 1 ohm transimpedance
Vs0 hold0 t0 0
Hsense isense 0 Vs0 1
Xhlane0 vddl 0 vcm vcm vcm t0 hout0p hout0n lane_ctle
Xhlane1 vddl 0 vcm vcm vcm hold1 hout1p hout1n lane_ctle
Xhlane2 vddl 0 vcm vcm vcm hold2 hout2p hout2n lane_ctle
Xhlane3 vddl 0 vcm vcm vcm hold3 hout3p hout3n lane_ctle

* Stop triggers: done_seen rises with done and is disarmed once held_end is set, and
* held_over ends the search 100 ns later.
Vheld_end held_end 0 1
Bdone_seen done_seen 0 v = u(v(held_end) - 1m) * u(v(done) - {0.5*vdd})
Bheld_over held_over 0 v = u(time - v(held_end))

.control
set num_threads=1
let vh = 0.5 * vsupply

* power-up search, with the solver and integration of the other transient decks
option klu xtrtol=7 method=gear
save v(done) v(done_seen) v(held_over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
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
let b0 = vb0 gt vh
let b1 = vb1 gt vh
let b2 = vb2 gt vh
let b3 = vb3 gt vh
let b4 = vb4 gt vh
let b5 = vb5 gt vh
let bh = vbh gt vh
let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 0.5*bh
set held_code = "$&code"

* The search's supply starts at zero, so it is off at the operating point below.
option sparse
alterparam hold_on = 1
alterparam hold0 = $&b0
alterparam hold1 = $&b1
alterparam hold2 = $&b2
alterparam hold3 = $&b3
alterparam hold4 = $&b4
alterparam hold5 = $&b5
alterparam holdh = $&bh
reset
op
let idc = abs(i(Vs0))
noise v(isense) Vdd_hold dec 20 10k 100Meg
let inoise = 100 * onoise_total / op1.idc
echo "tail current $&op1.idc A, rms noise $&onoise_total A from 10 kHz to 100 MHz"
if $held_done lt 7.9u
  echo "code = $held_code"
  echo "inoise_pct = $&inoise"
else
  echo "the search did not finish"
end
.endc
.end
