niktailcal saturation margins after calibration (run with signoff sim --schematic: device names)
.include ip/niktailcal.sp
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu xtrtol=7 method=gear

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
save v(done) v(xdut.xcore.itail_rep) v(xdut.xcore.xmirror.rep_drain)
+ @m.xdut.xcore.xreplica.xma1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xreplica.xma1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xreplica.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xreplica.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmirror.xmb01.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xmb01.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmirror.xmc01.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xmc01.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmirror.xmbr1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xmbr1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmirror.xmcr1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xmcr1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xlane0.xmp1.msky130_fd_pr__nfet_01v8[vds] @m.xlane0.xmp1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmirror.xmc01.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmirror.xmcr1.msky130_fd_pr__nfet_01v8[id]
tran 1n 7.5u 0 5n
meas tran tdone when v(done)=0.8 rise=1
let last = length(time) - 1

* The replica's tail is switched off once the code is held, so its devices are read in the
* last step of the search, 20 ns before done.
let tsearch = tdone - 20n
let searching = time lt tsearch
let search = mean(searching) * length(searching) - 1
let replica_a = @m.xdut.xcore.xreplica.xma1.msky130_fd_pr__nfet_01v8[vds][search] - @m.xdut.xcore.xreplica.xma1.msky130_fd_pr__nfet_01v8[vdsat][search]
let replica_b = @m.xdut.xcore.xreplica.xmb1.msky130_fd_pr__nfet_01v8[vds][search] - @m.xdut.xcore.xreplica.xmb1.msky130_fd_pr__nfet_01v8[vdsat][search]
let mirror_lane = @m.xdut.xcore.xmirror.xmb01.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xcore.xmirror.xmb01.msky130_fd_pr__nfet_01v8[vdsat][last]
let cascode_lane = @m.xdut.xcore.xmirror.xmc01.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xcore.xmirror.xmc01.msky130_fd_pr__nfet_01v8[vdsat][last]
let mirror_rep = @m.xdut.xcore.xmirror.xmbr1.msky130_fd_pr__nfet_01v8[vds][search] - @m.xdut.xcore.xmirror.xmbr1.msky130_fd_pr__nfet_01v8[vdsat][search]
let cascode_rep = @m.xdut.xcore.xmirror.xmcr1.msky130_fd_pr__nfet_01v8[vds][search] - @m.xdut.xcore.xmirror.xmcr1.msky130_fd_pr__nfet_01v8[vdsat][search]
let lane_pair = @m.xlane0.xmp1.msky130_fd_pr__nfet_01v8[vds][last] - @m.xlane0.xmp1.msky130_fd_pr__nfet_01v8[vdsat][last]
echo "replica_a_margin_v = $&replica_a"
echo "replica_b_margin_v = $&replica_b"
echo "mirror_lane_margin_v = $&mirror_lane"
echo "cascode_lane_margin_v = $&cascode_lane"
echo "mirror_replica_margin_v = $&mirror_rep"
echo "cascode_replica_margin_v = $&cascode_rep"
echo "lane_pair_margin_v = $&lane_pair"
let switch_drop = v(xdut.xcore.itail_rep)[search] - v(xdut.xcore.xmirror.rep_drain)[search]
let replica_switch_drop_mv = switch_drop * 1e3
echo "replica_switch_drop_mv = $&replica_switch_drop_mv"

* lane to replica current, five units a lane and four on the replica
let lane_to_replica = 5 * @m.xdut.xcore.xmirror.xmc01.msky130_fd_pr__nfet_01v8[id][search] / (4 * @m.xdut.xcore.xmirror.xmcr1.msky130_fd_pr__nfet_01v8[id][search])
echo "lane_to_replica_ratio = $&lane_to_replica"
.endc
.end
