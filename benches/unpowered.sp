niktailcal unpowered: calibration inputs applied with vdd held at zero
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu xtrtol=7 method=gear

* vdd is held at zero by its own source, which reads the current that comes out of the vdd pin.
* The calibration inputs come from their 1 kohm sources, the clock and the host inputs are low,
* and the lanes stay biased from their own supply. The logic's bridge still drives its buffers'
* inputs up to the nominal supply, which loads only gates.
Vdd vdd 0 0
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk_unused bench_env
Rclk clk 0 50
Xdut vdd 0 clk vcalp vcaln 0 0 0 0 0 0 0 0 0
+ itail0 itail1 itail2 itail3 done busy range_err code0 code1 code2 code3 code4 code5 half niktailcal
Xlane0 vddl 0 vcm vcm vcm itail0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm itail1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm itail2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm itail3 out3p out3n lane_ctle

.control
set num_threads=1
save i(Vdd) v(vcalp) v(vcaln) v(xenv.calp_src) v(xenv.caln_src)
tran 1n 2u 0 10n
meas tran ivdd avg i(Vdd) from=1.5u to=2u
let calp_drop_wave = v(xenv.calp_src) - v(vcalp)
let caln_drop_wave = v(xenv.caln_src) - v(vcaln)
meas tran calp_drop avg calp_drop_wave from=1.5u to=2u
meas tran caln_drop avg caln_drop_wave from=1.5u to=2u
let unpowered_vdd_current_ua = ivdd * 1e6
let calp_current_ua = calp_drop / 1k * 1e6
let caln_current_ua = caln_drop / 1k * 1e6
echo "unpowered_vdd_current_ua = $&unpowered_vdd_current_ua"
echo "calp_current_ua = $&calp_current_ua"
echo "caln_current_ua = $&caln_current_ua"
.endc
.end
