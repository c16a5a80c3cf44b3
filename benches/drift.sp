niktailcal overdrive drift: calibrate at 27 C, then hold that code at 85 C
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear
.csparam vsupply={vdd}

* calibration at 27 C, whole circuit
Vdd vdd 0 pwl(0 0 1u {vdd})
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal
Xlane0 vddl 0 vcm vcm vcm itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

* A second core, unpowered during the calibration, takes the code and is powered up again
* at each temperature. Its lane sees 100 mV at the gates, and the branch ratio gives the overdrive.
Vdd_hold vdd_hold 0 0
* its own calibration inputs: the unpowered core's switch junctions would load vcalp and vcaln
Vhcalp hcalp 0 0
Vhcaln hcaln 0 0
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbith bith 0 0
Bd0 s0 0 v={v(bit0) * v(vdd_hold)}
Bd1 s1 0 v={v(bit1) * v(vdd_hold)}
Bd2 s2 0 v={v(bit2) * v(vdd_hold)}
Bd3 s3 0 v={v(bit3) * v(vdd_hold)}
Bd4 s4 0 v={v(bit4) * v(vdd_hold)}
Bd5 s5 0 v={v(bit5) * v(vdd_hold)}
Bdh sh 0 v={v(bith) * v(vdd_hold)}
Rd0 s0 h0 1k
Rd1 s1 h1 1k
Rd2 s2 h2 1k
Rd3 s3 h3 1k
Rd4 s4 h4 1k
Rd5 s5 h5 1k
Rdh sh hh 1k
Xhold vdd_hold 0 0 hcalp hcaln hold0 hold1 hold2 hold3
+ h0 h1 h2 h3 h4 h5 hh 0 0 0 vdd_hold hclk_l hready_l hpor_l hcmp_l
+ hcode0 hcode1 hcode2 hcode3 hcode4 hcode5 hhalf niktailcal_core
Vdiffp dsrcp vcm 0.1
Vdiffn dsrcn vcm -0.1
Xhlane vdd_hold 0 vcm dsrcp dsrcn hold0 hout0p hout0n lane_ctle
Xhlane1 vdd_hold 0 vcm vcm vcm hold1 hout1p hout1n lane_ctle
Xhlane2 vdd_hold 0 vcm vcm vcm hold2 hout2p hout2n lane_ctle
Xhlane3 vdd_hold 0 vcm vcm vcm hold3 hout3p hout3n lane_ctle

.control
set num_threads=1
save v(vdd_hold) v(hout0p) v(hout0n) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
tran 1n 7u 0 5n
meas tran tdone when v(done)=0.9 rise=1
let vh = 0.5 * vsupply
meas tran vb0 find v(code0) at=6.9u
let b0 = vb0 gt vh
meas tran vb1 find v(code1) at=6.9u
let b1 = vb1 gt vh
meas tran vb2 find v(code2) at=6.9u
let b2 = vb2 gt vh
meas tran vb3 find v(code3) at=6.9u
let b3 = vb3 gt vh
meas tran vb4 find v(code4) at=6.9u
let b4 = vb4 gt vh
meas tran vb5 find v(code5) at=6.9u
let b5 = vb5 gt vh
meas tran vbh find v(half) at=6.9u
let bh = vbh gt vh
let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 0.5*bh
echo "code = $&code"
alter Vbit0 dc = $&b0
alter Vbit1 dc = $&b1
alter Vbit2 dc = $&b2
alter Vbit3 dc = $&b3
alter Vbit4 dc = $&b4
alter Vbit5 dc = $&b5
alter Vbith dc = $&bh
alter Vdd_hold dc = $&vsupply
alter Vhcalp dc = 1.35
alter Vhcaln dc = 1.25
option temp = 27
tran 2n 3u 0 10n
let load_drop_p = v(vdd_hold) - v(hout0p)
let load_drop_n = v(vdd_hold) - v(hout0n)
meas tran drop_p avg load_drop_p from=2.8u to=3u
meas tran drop_n avg load_drop_n from=2.8u to=3u
let ratio = drop_n / drop_p
if drop_p gt drop_n
  let ratio = drop_p / drop_n
end
let x = (ratio - 1) / (ratio + 1)
let vov_27 = 0.1 / sqrt(2 * (1 - sqrt(1 - x * x)))
echo "27 C: branch ratio $&ratio, overdrive $&vov_27 V"
set overdrive_27 = "$&vov_27"

option temp = 85
tran 2n 3u 0 10n
let load_drop_p = v(vdd_hold) - v(hout0p)
let load_drop_n = v(vdd_hold) - v(hout0n)
meas tran drop_p avg load_drop_p from=2.8u to=3u
meas tran drop_n avg load_drop_n from=2.8u to=3u
let ratio = drop_n / drop_p
if drop_p gt drop_n
  let ratio = drop_p / drop_n
end
let x = (ratio - 1) / (ratio + 1)
let vov_85 = 0.1 / sqrt(2 * (1 - sqrt(1 - x * x)))
echo "85 C: branch ratio $&ratio, overdrive $&vov_85 V"
set overdrive_85 = "$&vov_85"
let drift = 100 * abs($overdrive_85 - $overdrive_27) / $overdrive_27
if tran1.tdone lt 6.5u
  echo "vov_drift_pct = $&drift"
else
  echo "calibration did not finish"
end
.endc
.end
