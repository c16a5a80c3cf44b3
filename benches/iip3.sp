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
.param tone_start=2.5u
.param record_start=3u
.param record_end=4u
.param tload=2u
.csparam vsupply={vdd}
.csparam tone_start={tone_start}
.csparam record_end={record_end}

* The search run holds restore at 0. The record run sets it and the searched code with
* alterparam, and the part powers up again and restores that code through load.
.param restore=0
.param held0=0 held1=0 held2=0 held3=0 held4=0 held5=0 heldh=0

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xdut vdd 0 clk vcalp vcaln 0 load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 half_in
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

* host restore lines through 1 kohm, load as a window that closes once the code is held
Vload_window load_window 0 pwl(0 1 {tload} 1 {tload + 2n} 0)
Bload load_src 0 v = {restore} * v(load_window) * v(vdd)
Bci0 ci0_src 0 v = {restore * held0} * v(vdd)
Bci1 ci1_src 0 v = {restore * held1} * v(vdd)
Bci2 ci2_src 0 v = {restore * held2} * v(vdd)
Bci3 ci3_src 0 v = {restore * held3} * v(vdd)
Bci4 ci4_src 0 v = {restore * held4} * v(vdd)
Bci5 ci5_src 0 v = {restore * held5} * v(vdd)
Bhi hi_src 0 v = {restore * heldh} * v(vdd)
Rload load_src load 1k
Rci0 ci0_src code_in0 1k
Rci1 ci1_src code_in1 1k
Rci2 ci2_src code_in2 1k
Rci3 ci3_src code_in3 1k
Rci4 ci4_src code_in4 1k
Rci5 ci5_src code_in5 1k
Rhi hi_src half_in 1k

* Two tones in the record run, antiphase on the two sides of every lane; the record is the
* last 1 us. In the search run they would start at 7 us, after its end.
Vp1 tp vcm sin(0 {tone} {f1} {tone_start + (1 - restore) * 4.5u})
Vp2 srcp tp sin(0 {tone} {f2} {tone_start + (1 - restore) * 4.5u})
Vn1 tn vcm sin(0 {-tone} {f1} {tone_start + (1 - restore) * 4.5u})
Vn2 srcn tn sin(0 {-tone} {f2} {tone_start + (1 - restore) * 4.5u})

Xlane0 vddl 0 vcm srcp srcn itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm srcp srcn itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm srcp srcn itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm srcp srcn itail3 out3p out3n lane_ctle

.control
set num_threads=1
let vh = 0.5*vsupply

* Search to a fixed time: done rises by 5.25 us at every corner and the code is read at
* 5.55 us. A stop trigger in the netlist moves the search's time steps, and at ff_hot one
* decision lies close enough to the trip to follow them. Gear, because the trapezoidal rule
* at this step limit rings on the comparator's drain capacitance and decided 1.1 mV wrongly
* at ss_cold.
option method=gear
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(xdut.d0_l) v(xdut.d1_l) v(xdut.d2_l) v(xdut.d3_l) v(xdut.d4_l) v(xdut.d5_l) v(xdut.dh_l)
tran 0.25n 5.6u 0 1n
meas tran tdone when v(done)=0.9 rise=1
meas tran b0 find v(code0) at=5.55u
meas tran b1 find v(code1) at=5.55u
meas tran b2 find v(code2) at=5.55u
meas tran b3 find v(code3) at=5.55u
meas tran b4 find v(code4) at=5.55u
meas tran b5 find v(code5) at=5.55u
meas tran bh find v(half) at=5.55u
let code = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh) + 32*(b5 gt vh) + 0.5*(bh gt vh)
let done_us = tdone * 1e6
set searched = "$&code"
set done_at = "$&done_us"

* The restore takes the logic's own code lines, ahead of the kit buffers, because code_in
* loads the logic's register. The code above is the one that the DAC's lines carry.
meas tran l0 find v(xdut.d0_l) at=5.55u
meas tran l1 find v(xdut.d1_l) at=5.55u
meas tran l2 find v(xdut.d2_l) at=5.55u
meas tran l3 find v(xdut.d3_l) at=5.55u
meas tran l4 find v(xdut.d4_l) at=5.55u
meas tran l5 find v(xdut.d5_l) at=5.55u
meas tran lh find v(xdut.dh_l) at=5.55u
let bit0 = l0 gt vh
let bit1 = l1 gt vh
let bit2 = l2 gt vh
let bit3 = l3 gt vh
let bit4 = l4 gt vh
let bit5 = l5 gt vh
let bith = lh gt vh
let logic_code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5 + 0.5*bith
set logic_code = "$&logic_code"

* Record run: the searched code restored through load, then the tones. Gear, because the
* held part under the trapezoidal rule takes 11 to 18 Newton iterations a point at ff_hot.
alterparam restore = 1
alterparam held0 = $&bit0
alterparam held1 = $&bit1
alterparam held2 = $&bit2
alterparam held3 = $&bit3
alterparam held4 = $&bit4
alterparam held5 = $&bit5
alterparam heldh = $&bith
reset
option method=gear
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(xdut.d0_l) v(xdut.d1_l) v(xdut.d2_l) v(xdut.d3_l) v(xdut.d4_l) v(xdut.d5_l) v(xdut.dh_l)
+ v(xlane0.gp) v(xlane0.gn) v(out0p) v(out0n) v(xlane1.gp) v(xlane1.gn) v(out1p) v(out1n)
+ v(xlane2.gp) v(xlane2.gn) v(out2p) v(out2n) v(xlane3.gp) v(xlane3.gn) v(out3p) v(out3n)
tran 0.25n $&record_end 0 1n
meas tran trestored when v(done)=vh rise=1
meas tran r0 find v(xdut.d0_l) at=$&tone_start
meas tran r1 find v(xdut.d1_l) at=$&tone_start
meas tran r2 find v(xdut.d2_l) at=$&tone_start
meas tran r3 find v(xdut.d3_l) at=$&tone_start
meas tran r4 find v(xdut.d4_l) at=$&tone_start
meas tran r5 find v(xdut.d5_l) at=$&tone_start
meas tran rh find v(xdut.dh_l) at=$&tone_start
let restored = (r0 gt vh) + 2*(r1 gt vh) + 4*(r2 gt vh) + 8*(r3 gt vh) + 16*(r4 gt vh) + 32*(r5 gt vh) + 0.5*(rh gt vh)
echo "searched code $searched (logic $logic_code), done at $done_at us; restored logic code $&restored, done at $&trestored s"
if $done_at gt 5.5
  echo "calibration did not finish"
else
  if trestored gt tone_start
    echo "the restored code was not held before the tones"
  else
    if abs(restored - $logic_code) gt 0.1
      echo "the record run restored another code"
    else
      echo "code = $searched"
      echo "done_us = $done_at"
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
    end
  end
end
.endc
.end
