niktailcal lane IIP3 after power-up calibration
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
.options klu xtrtol=7

* -10 dBm per tone in the 100 ohm differential shunt is 141 mV peak across it: 141 mV
* on each side at the source, halved by the 50 ohm divider at each gate
.param tone=0.1414
.param f1=10e6 f2=11e6
.param tone_start=7u
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

* two tones from 7 us, after calibration and the replica tail's ramp down, antiphase on the
* two sides of every lane; the record runs from 7.5 to 8.5 us
Vp1 tp vcm sin(0 {tone} {f1} {tone_start})
Vp2 srcp tp sin(0 {tone} {f2} {tone_start})
Vn1 tn vcm sin(0 {-tone} {f1} {tone_start})
Vn2 srcn tn sin(0 {-tone} {f2} {tone_start})

Xlane0 vddl 0 vcm srcp srcn itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm srcp srcn itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm srcp srcn itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm srcp srcn itail3 out3p out3n lane_ctle

.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(xlane0.gp) v(xlane0.gn) v(out0p) v(out0n) v(xlane1.gp) v(xlane1.gn) v(out1p) v(out1n)
+ v(xlane2.gp) v(xlane2.gn) v(out2p) v(out2n) v(xlane3.gp) v(xlane3.gn) v(out3p) v(out3n)
tran 0.25n 8.5u 0 1n
meas tran tdone when v(done)=0.9 rise=1
let vh = 0.5*vsupply
meas tran b0 find v(code0) at=7.4u
meas tran b1 find v(code1) at=7.4u
meas tran b2 find v(code2) at=7.4u
meas tran b3 find v(code3) at=7.4u
meas tran b4 find v(code4) at=7.4u
meas tran b5 find v(code5) at=7.4u
meas tran bh find v(half) at=7.4u
let code = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh) + 32*(b5 gt vh) + 0.5*(bh gt vh)
let done_us = tdone * 1e6
if tdone lt 6.5u
  echo "code = $&code"
  echo "done_us = $&done_us"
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
else
  echo "calibration did not finish before the record"
end
.endc
.end
