niktailcal overdrive drift: calibrate at 27 C, then restore that code at 27 C and at 85 C
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include benches/lib/host_clock.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear
.param tload=2.4u
.csparam vsupply={vdd}
.csparam tload={tload}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_free bench_env
Xclock clk_free busy done clk host_clock
Xdut vdd 0 clk vcalp vcaln 0 load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 half_in
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal

* host restore lines through 1 kohm, set with alter after the search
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

* Lane 0 sits at its common mode during the search and gets 100 mV at the gates in the
* restore runs, where the branch ratio gives the overdrive.
Vdiffp dsrcp vcm 0
Vdiffn dsrcn vcm 0
Xlane0 vddl 0 vcm dsrcp dsrcn itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

* Stop triggers. done_seen rises with done while held_end is above 1 ms, and held_over once
* the time passes held_end.
Vheld_end held_end 0 1
Bdone_seen done_seen 0 v = u(v(held_end) - 1m) * u(v(done) - {0.5*vdd})
Bheld_over held_over 0 v = u(time - v(held_end))

.control
set num_threads=1
let vh = 0.5 * vsupply

* search at 27 C; vectors die with their plot, so the code is kept in variables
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
echo "code = $held_code"

* restore runs: the code through load, lane 0 at 100 mV
alter Vbit0 dc = $&b0
alter Vbit1 dc = $&b1
alter Vbit2 dc = $&b2
alter Vbit3 dc = $&b3
alter Vbit4 dc = $&b4
alter Vbit5 dc = $&b5
alter Vbith dc = $&bh
alter Vload_on dc = 1
alter Vdiffp dc = 0.1
alter Vdiffn dc = -0.1
save v(vddl) v(out0p) v(out0n) v(done) v(done_seen) v(held_over) v(xdut.xcore.xmirror.rep_gate)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
set sound = 1
if $held_done gt 6.5u
  echo "the search did not finish"
  set sound = 0
end

* Lane 0 is read over 200 ns from 6 us after the restore, and the replica tail's gate must
* be down 1 us before that, so that the replica draws nothing from the shared gate lines. The
* power-on reset turns the replica on, and after a restore its gate falls over about 4 us.
foreach temperature 27 85
  option temp = $temperature
  alter Vheld_end dc = 1
  tran 1n 20u 0 10n
  let trestored = time[length(time) - 1]
  let tfrom = trestored + 6u
  let tend = tfrom + 0.2u
  if trestored lt 18u
    alter Vheld_end dc = $&tend
    resume
  end
  if trestored gt tload
    echo "$temperature C: the code was not restored while load was high"
    set sound = 0
  end
  let toff = 1
  let vr0 = -1
  let vr1 = -1
  let vr2 = -1
  let vr3 = -1
  let vr4 = -1
  let vr5 = -1
  let vrh = -1
  let drop_p = 0
  let drop_n = 0
  let gate_off = 0.1 * vsupply
  meas tran toff when v(xdut.xcore.xmirror.rep_gate)=gate_off fall=1 td=$&trestored
  if toff gt tfrom - 1u
    echo "$temperature C: the replica tail was not off 1 us before the reading"
    set sound = 0
  end
  meas tran vr0 find v(code0) at=$&tfrom
  meas tran vr1 find v(code1) at=$&tfrom
  meas tran vr2 find v(code2) at=$&tfrom
  meas tran vr3 find v(code3) at=$&tfrom
  meas tran vr4 find v(code4) at=$&tfrom
  meas tran vr5 find v(code5) at=$&tfrom
  meas tran vrh find v(half) at=$&tfrom
  let restored = (vr0 gt vh) + 2*(vr1 gt vh) + 4*(vr2 gt vh) + 8*(vr3 gt vh) + 16*(vr4 gt vh) + 32*(vr5 gt vh) + 0.5*(vrh gt vh)
  if restored ne $held_code
    echo "$temperature C: restored code $&restored against $held_code"
    set sound = 0
  end
  let load_drop_p = v(vddl) - v(out0p)
  let load_drop_n = v(vddl) - v(out0n)
  meas tran drop_p avg load_drop_p from=$&tfrom to=$&tend
  meas tran drop_n avg load_drop_n from=$&tfrom to=$&tend
  if drop_p le 0 or drop_n le 0
    echo "$temperature C: no lane reading"
    set sound = 0
    let drop_p = 1
    let drop_n = 1
  end
  let ratio = drop_n / drop_p
  if drop_p gt drop_n
    let ratio = drop_p / drop_n
  end
  let x = (ratio - 1) / (ratio + 1)
  let overdrive = 0.1 / sqrt(2 * (1 - sqrt(1 - x * x)))
  echo "$temperature C: restored at $&trestored s, replica off at $&toff s, branch ratio $&ratio, overdrive $&overdrive V"
  set overdrive_$temperature = "$&overdrive"
end

let drift = 100 * abs($overdrive_85 - $overdrive_27) / $overdrive_27
if $sound gt 0
  echo "vov_drift_pct = $&drift"
end
.endc
.end
