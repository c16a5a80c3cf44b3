niktailcal background recalibration: code held at 27 C, restored at the corner, alarm pass against a fresh power-up
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear

.param tone=0.1414
.param f1=10e6 f2=11e6
.param tload=2.4u
.param tfrozen=4.5u
.param talarm=6.5u
.csparam vsupply={vdd}
.csparam tfrozen={tfrozen}
.csparam alarm_at={talarm}
.csparam clock_period={1/fclk}

* Power-up temperature of the held code, and a mode that ends after the frozen-code burst
* (no fresh power-up, no pass) for make talarm
.param hold_temp=27
.param frozen_only=0
.csparam hold_temp={hold_temp}
.csparam frozen_only={frozen_only}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_free bench_env
Xclock clk_free busy done clk host_clock
Xdut vdd 0 clk vcalp vcaln talarm load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 half_in
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

* host lines through 1 kohm
* load, code_in and half_in carry the code held at 27 C into the restore run; the alarm
* comes in that run only. The selects are set with alter between the runs.
Vload_on load_on 0 0
Vload_window load_window 0 pwl(0 1 {tload} 1 {tload + 2n} 0)
Bload load_src 0 v = v(load_on) * v(load_window) * v(vdd)
Rload load_src load 1k
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbith bith 0 0
Bci0 ci0_src 0 v = v(bit0) * v(vdd)
Bci1 ci1_src 0 v = v(bit1) * v(vdd)
Bci2 ci2_src 0 v = v(bit2) * v(vdd)
Bci3 ci3_src 0 v = v(bit3) * v(vdd)
Bci4 ci4_src 0 v = v(bit4) * v(vdd)
Bci5 ci5_src 0 v = v(bit5) * v(vdd)
Bhi hi_src 0 v = v(bith) * v(vdd)
Rci0 ci0_src code_in0 1k
Rci1 ci1_src code_in1 1k
Rci2 ci2_src code_in2 1k
Rci3 ci3_src code_in3 1k
Rci4 ci4_src code_in4 1k
Rci5 ci5_src code_in5 1k
Rhi hi_src half_in 1k
Valarm_on alarm_on 0 0
Valarm_edge alarm_edge 0 pwl(0 0 {talarm} 0 {talarm + 2n} 1)
Btalarm talarm_src 0 v = v(alarm_on) * v(alarm_edge) * v(vdd)
Rtalarm talarm_src talarm 1k

* Two-tone bursts at -10 dBm per tone, antiphase on the two sides of every lane: one from
* tfrozen on the restored code, and one from burst_start, which is set once the pass is over.
* Each burst starts at zero phase, and the first ends after 1.5 us on a common zero.
* The lanes sit at their common mode during the pass, because a fully steering pair moves
* its tail node at twice the tone frequencies, and that ripple in the tail current would
* hide the step and switching figures of the bias itself.
Vburst burst_start 0 1
Btones tones 0 v = {tone} * (u(time - {tfrozen}) * u({tfrozen + 1.5u} - time)
+ * (sin({2*pi*f1} * (time - {tfrozen})) + sin({2*pi*f2} * (time - {tfrozen})))
+ + u(time - v(burst_start)) * (sin({2*pi*f1} * (time - v(burst_start))) + sin({2*pi*f2} * (time - v(burst_start)))))
Bsrcp srcp vcm v = v(tones)
Bsrcn srcn vcm v = -v(tones)

* lane currents through bench ammeters
Vs0 itail0 t0 0
Vs1 itail1 t1 0
Vs2 itail2 t2 0
Vs3 itail3 t3 0
Xlane0 vddl 0 vcm srcp srcn t0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm srcp srcn t1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm srcp srcn t2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm srcp srcn t3 out3p out3n lane_ctle

* Stop triggers for the restore run. pass_over rises when busy falls after the alarm and is
* disarmed once burst_start is set. record_over rises when record_end is passed.
Bpass_over pass_over 0 v = u(v(burst_start) - 1m) * u(time - {talarm} - 100n) * u({0.5*vdd} - v(busy))
Vrecord_end record_end 0 1
Brecord_over record_over 0 v = u(time - v(record_end))

* Stop triggers for the power-ups. done_seen rises with done while held_end is 1, and held_over
* once time passes held_end. Both are disarmed in the restore run.
Vheld_end held_end 0 1
Bdone_seen done_seen 0 v = u(v(held_end) - 1m) * u(v(done) - {0.5*vdd})
Bheld_over held_over 0 v = u(time - v(held_end))

* corner temperature, kept before the 27 C run
Btemp corner_temp 0 v = temper

.control
set num_threads=1
let vh = 0.5 * vsupply

op
let temperature = v(corner_temp)
set corner_temp = "$&temperature"
set hold_temp = "$&hold_temp"
set frozen_only = "$&frozen_only"

* power-up at the hold temperature; vectors die with their plot, so the code is kept in variables
option temp = $hold_temp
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
set bit0 = "$&b0"
set bit1 = "$&b1"
set bit2 = "$&b2"
set bit3 = "$&b3"
set bit4 = "$&b4"
set bit5 = "$&b5"
set bith = "$&bh"
set held_code = "$&code"
set fresh_code = "$&code"
set fresh_done = "$&tdone"
echo "power-up at $hold_temp C: done at $held_done s"

* fresh power-up at the corner; at the hold temperature it would repeat the run above
option temp = $corner_temp
if $corner_temp ne $hold_temp and $frozen_only eq 0
  alter Vheld_end dc = 1
  tran 1n 8u 0 5n
  let tdone = time[length(time) - 1]
  let tcode = tdone + 100n
  set fresh_done = "$&tdone"
  if tdone lt 7.9u
    alter Vheld_end dc = $&tcode
    resume
  end
  meas tran vf0 find v(code0) at=$&tcode
  meas tran vf1 find v(code1) at=$&tcode
  meas tran vf2 find v(code2) at=$&tcode
  meas tran vf3 find v(code3) at=$&tcode
  meas tran vf4 find v(code4) at=$&tcode
  meas tran vf5 find v(code5) at=$&tcode
  meas tran vfh find v(half) at=$&tcode
  let code = (vf0 gt vh) + 2*(vf1 gt vh) + 4*(vf2 gt vh) + 8*(vf3 gt vh) + 16*(vf4 gt vh) + 32*(vf5 gt vh) + 0.5*(vfh gt vh)
  set fresh_code = "$&code"
  echo "fresh power-up at $corner_temp C: done at $fresh_done s"
end

* restore the held code, frozen-code burst, alarm, pass, second burst
alter Vbit0 dc = $bit0
alter Vbit1 dc = $bit1
alter Vbit2 dc = $bit2
alter Vbit3 dc = $bit3
alter Vbit4 dc = $bit4
alter Vbit5 dc = $bit5
alter Vbith dc = $bith
alter Vload_on dc = 1
alter Valarm_on dc = 1
alter Vheld_end dc = 0.5m

let clock_high = clock_period / 2 - 1n
set clock_high = "$&clock_high"
set clock_period = "$&clock_period"
if $frozen_only ne 0
  let frozen_end = tfrozen + 1.5u
  alter Vrecord_end dc = $&frozen_end
end
save v(done) v(busy) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(xdut.repen_l) v(talarm) v(pass_over) v(record_over) i(Vs0) i(Vs1) i(Vs2) i(Vs3)
+ v(xlane0.gp) v(xlane0.gn) v(out0p) v(out0n) v(xlane1.gp) v(xlane1.gn) v(out1p) v(out1n)
+ v(xlane2.gp) v(xlane2.gn) v(out2p) v(out2n) v(xlane3.gp) v(xlane3.gn) v(out3p) v(out3n)

* A 2 ns step limit reads the lane IIP3 0.01 dB below the 1 ns of the iip3 bench (tt) and
* takes a third less CPU time over the pass.
stop when v(pass_over) gt 0.5
stop when v(record_over) gt 0.5
tran 0.25n 70u 0 2n

* frozen-code burst over; frozen_only ends here
let frozen_end = tfrozen + 1.5u
if $frozen_only ne 0
  meas tran trestored when v(done)=vh rise=1
  let sound = 1
  if $held_done gt 7.9u
    echo "the power-up at $hold_temp C did not finish"
    let sound = 0
  end
  if trestored gt tfrozen
    echo "the restored code was not held before the frozen-code burst"
    let sound = 0
  end
  if sound gt 0
    echo "code_held = $held_code"
    let vin0 = v(xlane0.gp) - v(xlane0.gn)
    let vout0 = v(out0p) - v(out0n)
    let vin1 = v(xlane1.gp) - v(xlane1.gn)
    let vout1 = v(out1p) - v(out1n)
    let vin2 = v(xlane2.gp) - v(xlane2.gn)
    let vout2 = v(out2p) - v(out2n)
    let vin3 = v(xlane3.gp) - v(xlane3.gn)
    let vout3 = v(out3p) - v(out3n)
    set record = $curplot
    set frozen_from = "$&tfrozen"
    set frozen_to = "$&frozen_end"
    setplot new
    compose time start=$frozen_from stop=$frozen_to step=0.25n
    setscale time
    let vin0 = interpolate({$record}.vin0)
    let vout0 = interpolate({$record}.vout0)
    let vin1 = interpolate({$record}.vin1)
    let vout1 = interpolate({$record}.vout1)
    let vin2 = interpolate({$record}.vin2)
    let vout2 = interpolate({$record}.vout2)
    let vin3 = interpolate({$record}.vin3)
    let vout3 = interpolate({$record}.vout3)
    set wr_singlescale
    set wr_vecnames
    wrdata twotone.txt vin0 vout0 vin1 vout1 vin2 vout2 vin3 vout3
  end
else

* The replica takes about 4 us to turn off after busy falls, and the second burst waits 5 us.
* The host stops its clock while done is high and busy low, and here the bench clock stops
* with it, three cycles after busy falls until 200 ns before the burst. The gated clock is
* low either way, so this only saves the time steps that the free clock's edges force. Up to
* then the run is exactly as it was with a free clock, because the glitch figure at tt moves
* from 0.22% to 0.30% when the time steps of the pass shift by a fraction of a nanosecond, and
* the last step's glitch is watched for 100 ns. The burst starts on a rising edge of the clock,
* where a time step lands, because the pass record ends at the burst's first point and the
* switching peak must not read the tones.
let tend_pass = time[length(time) - 1]
let tburst = clock_period * (floor((tend_pass + 5u) / clock_period - 0.5) + 1.5)
let tstop = tburst + 1.5u
let clock_from = clock_period / 2
let cycles = floor((tend_pass - clock_from) / clock_period) + 4
let clock_back = tburst - 200n
alter @v.xenv.vclk[pulse] = [ 0 $&vsupply $&clock_from 1n 1n $clock_high $clock_period $&cycles ]
alter Vburst dc = $&tburst
alter Vrecord_end dc = $&clock_back
if tend_pass lt 69u
  resume
  let tnow = time[length(time) - 1]
  let clock_from = clock_period * (floor(tnow / clock_period - 0.5) + 1.5)
  alter @v.xenv.vclk[pulse] = [ 0 $&vsupply $&clock_from 1n 1n $clock_high $clock_period 0 ]
  alter Vrecord_end dc = $&tstop
  resume
end

meas tran trestored when v(done)=vh rise=1
meas tran talarm_in when v(talarm)=vh rise=1
meas tran tidle when v(busy)=vh fall=1 td=$&alarm_at
meas tran vc0 find v(code0) at=$&tend_pass
meas tran vc1 find v(code1) at=$&tend_pass
meas tran vc2 find v(code2) at=$&tend_pass
meas tran vc3 find v(code3) at=$&tend_pass
meas tran vc4 find v(code4) at=$&tend_pass
meas tran vc5 find v(code5) at=$&tend_pass
meas tran vch find v(half) at=$&tend_pass
meas tran vrange find v(range_err) at=$&tend_pass
let code_after = (vc0 gt vh) + 2*(vc1 gt vh) + 4*(vc2 gt vh) + 8*(vc3 gt vh) + 16*(vc4 gt vh) + 32*(vc5 gt vh) + 0.5*(vch gt vh)
let code_error = abs(code_after - $fresh_code)
let pass_time = (tidle - talarm_in) * 1e6

echo "code_27c = $held_code"
echo "code_fresh = $fresh_code"
echo "code_after = $&code_after"
let sound = 1
if $held_done gt 7.9u
  echo "the power-up at $hold_temp C did not finish"
  let sound = 0
end
if $fresh_done gt 7.9u
  echo "the fresh power-up did not finish"
  let sound = 0
end
if trestored gt tfrozen
  echo "the restored code was not held before the frozen-code burst"
  let sound = 0
end
if vrange gt vh
  echo "the pass ended with range_err high"
  let sound = 0
end
if sound gt 0
  echo "code_error_lsb = $&code_error"
  echo "pass_time_us = $&pass_time"
end

* pass record for niktailcal.recal and the datasheet plot
let code = (v(code0) gt vh) + 2*(v(code1) gt vh) + 4*(v(code2) gt vh) + 8*(v(code3) gt vh) + 16*(v(code4) gt vh) + 32*(v(code5) gt vh) + 0.5*(v(half) gt vh)
let busy = v(busy) gt vh
let rep_en = v(xdut.repen_l) gt vh
let burst = time ge tburst
let lane0 = -i(Vs0)
let lane1 = -i(Vs1)
let lane2 = -i(Vs2)
let lane3 = -i(Vs3)
set wr_singlescale
set wr_vecnames
wrdata pass.txt code busy rep_en burst lane0 lane1 lane2 lane3

* Two-tone record for niktailcal.iip3: the two bursts alone, each on a uniform 0.25 ns grid.
* The measurement resamples a record at its median time step, which the clock's edges set
* for a record taken as it is.
let vin0 = v(xlane0.gp) - v(xlane0.gn)
let vout0 = v(out0p) - v(out0n)
let vin1 = v(xlane1.gp) - v(xlane1.gn)
let vout1 = v(out1p) - v(out1n)
let vin2 = v(xlane2.gp) - v(xlane2.gn)
let vout2 = v(out2p) - v(out2n)
let vin3 = v(xlane3.gp) - v(xlane3.gn)
let vout3 = v(out3p) - v(out3n)
set record = $curplot
set frozen_from = "$&tfrozen"
set frozen_to = "$&frozen_end"
set burst_from = "$&tburst"
set burst_to = "$&tstop"

setplot new
compose time start=$frozen_from stop=$frozen_to step=0.25n
setscale time
let vin0 = interpolate({$record}.vin0)
let vout0 = interpolate({$record}.vout0)
let vin1 = interpolate({$record}.vin1)
let vout1 = interpolate({$record}.vout1)
let vin2 = interpolate({$record}.vin2)
let vout2 = interpolate({$record}.vout2)
let vin3 = interpolate({$record}.vin3)
let vout3 = interpolate({$record}.vout3)
wrdata twotone.txt vin0 vout0 vin1 vout1 vin2 vout2 vin3 vout3

setplot new
compose time start=$burst_from stop=$burst_to step=0.25n
setscale time
let vin0 = interpolate({$record}.vin0)
let vout0 = interpolate({$record}.vout0)
let vin1 = interpolate({$record}.vin1)
let vout1 = interpolate({$record}.vout1)
let vin2 = interpolate({$record}.vin2)
let vout2 = interpolate({$record}.vout2)
let vin3 = interpolate({$record}.vin3)
let vout3 = interpolate({$record}.vout3)
unset wr_vecnames
set appendwrite
wrdata twotone.txt vin0 vout0 vin1 vout1 vin2 vout2 vin3 vout3
end
.endc
.end
