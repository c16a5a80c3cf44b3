niktailcal comparator input settling: each decision at 20 MHz against the same decision at 5 MHz
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu xtrtol=7 method=gear

* The calibration runs twice, at 20 MHz and again at 5 MHz, where each trial code stands
* 500 ns before the comparator fires. The slow run's input at each decision is taken as
* the settled value for that trial code. Both runs must make the same twelve decisions.
* Inputs are read where the comparator clock starts to rise, before its tail conducts,
* because the kickback already moves them within the edge. Edges are counted from just
* before the first firing, since the clock line follows the supply during the ramp.
.param tstop_slow=20u
.csparam tstop_slow={tstop_slow}
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal
Xlane0 vddl 0 vcm vcm vcm itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

.control
set num_threads=1
let vh = 0.5*vsupply
let vstart = 0.1*vsupply
let fast_input = vector(12)
let fast_code = vector(12)
let slow_input = vector(12)
let slow_code = vector(12)

* 20 MHz, as in every other bench
save v(xdut.xcore.cmp_clk) v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.xcore.swap)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n 7u 0 5n
let input = v(xdut.xcore.inp) - v(xdut.xcore.inn)
let trial = (v(code0) gt vh) + 2*(v(code1) gt vh) + 4*(v(code2) gt vh) + 8*(v(code3) gt vh) + 16*(v(code4) gt vh) + 32*(v(code5) gt vh) + 64*(v(xdut.xcore.swap) gt vh)
meas tran tfirst when v(xdut.xcore.cmp_clk)=vh rise=1
let tsearch = tfirst - 20n
let k = 0
repeat 12
  let edge = k + 1
  meas tran tfire when v(xdut.xcore.cmp_clk)=vstart rise=$&edge td=$&tsearch
  meas tran vfire find input at=$&tfire
  meas tran cfire find trial at=$&tfire
  let fast_input[k] = vfire
  let fast_code[k] = cfire
  let k = k + 1
end

* 5 MHz
alterparam fclk=5e6
reset
save v(xdut.xcore.cmp_clk) v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.xcore.swap)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 2n $&tstop_slow 0 10n
let input = v(xdut.xcore.inp) - v(xdut.xcore.inn)
let trial = (v(code0) gt vh) + 2*(v(code1) gt vh) + 4*(v(code2) gt vh) + 8*(v(code3) gt vh) + 16*(v(code4) gt vh) + 32*(v(code5) gt vh) + 64*(v(xdut.xcore.swap) gt vh)
meas tran tfirst when v(xdut.xcore.cmp_clk)=vh rise=1
let tsearch = tfirst - 20n
let k = 0
repeat 12
  let edge = k + 1
  meas tran tfire when v(xdut.xcore.cmp_clk)=vstart rise=$&edge td=$&tsearch
  meas tran vfire find input at=$&tfire
  meas tran cfire find trial at=$&tfire
  let slow_input[k] = vfire
  let slow_code[k] = cfire
  let k = k + 1
end

* per decision: trial code (64 marks the swapped search), input at 20 MHz and settled, in mV
let worst = 0
let closest = 1e3
let differ = 0
let k = 0
repeat 12
  let fast_mv = 1e3 * fast_input[k]
  let slow_mv = 1e3 * slow_input[k]
  let error_mv = abs(fast_mv - slow_mv)
  let code_fast = fast_code[k]
  let code_slow = slow_code[k]
  echo "decision $&k: trial $&code_fast at 20 MHz, $&code_slow at 5 MHz, input $&fast_mv mV, settled $&slow_mv mV"
  if code_fast ne code_slow
    let differ = differ + 1
  end
  if error_mv gt worst
    let worst = error_mv
  end
  if abs(slow_mv) lt closest
    let closest = abs(slow_mv)
  end
  let k = k + 1
end
echo "decisions_differ = $&differ"
echo "settle_error_mv = $&worst"
echo "closest_decision_mv = $&closest"
.endc
.end
