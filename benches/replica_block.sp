niktailcal replica alone: branch ratio at the comparator trip point, both swap states
.include benches/lib/env.sp

.csparam vsupply={vdd}

Vdd vdd 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env

* One replica per swap state, swap held through 1 kohm
Rswap0 swap0 0 1k
Rswap1 vdd swap1 1k
Xswap0 vdd 0 vcalp vcaln swap0 tail0 inp0 inn0 replica
Xswap1 vdd 0 vcalp vcaln swap1 tail1 inp1 inn1 replica

* Tail from 8/1 mirror units like dist_mirror's, four per replica, fed by the swept bench current
Ibench vdd iin 25u
XMBI iin iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vtail0 tail0 sink0 0
XMB01 sink0 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB02 sink0 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB03 sink0 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB04 sink0 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vtail1 tail1 sink1 0
XMB11 sink1 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB12 sink1 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB13 sink1 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB14 sink1 iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* StrongARM input gates as the load of inp and inn
XMLP0 0 inp0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLN0 0 inn0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLP1 0 inp1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLN1 0 inn1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

.control
set num_threads=1
save v(inp0) v(inn0) v(inp1) v(inn1) i(Vtail0) i(Vtail1)
+ v(xswap0.drain_a) v(xswap0.drain_b) v(xswap1.drain_a) v(xswap1.drain_b)
dc Ibench 4u 100u 0.1u

* swap low puts vcalp on side a, so a is the high side and inp reads its tap
let sense0 = v(inp0) - v(inn0)
meas dc itail0 find i(Vtail0) when sense0=0
meas dc high0 find v(xswap0.drain_a) when sense0=0
meas dc low0 find v(xswap0.drain_b) when sense0=0

* swap high puts vcalp on side b, and inn reads its tap
let sense1 = v(inp1) - v(inn1)
meas dc itail1 find i(Vtail1) when sense1=0
meas dc high1 find v(xswap1.drain_b) when sense1=0
meas dc low1 find v(xswap1.drain_a) when sense1=0

let ratio0 = (vsupply - high0) / (vsupply - low0)
let ratio1 = (vsupply - high1) / (vsupply - low1)
let error0 = 100 * abs(ratio0 / (23 / 8) - 1)
let error1 = 100 * abs(ratio1 / (23 / 8) - 1)
let worst = error0
if error1 gt worst
  let worst = error1
end
let tail0 = 1e6 * itail0
let tail1 = 1e6 * itail1
echo "ratio_swap0 = $&ratio0"
echo "ratio_swap1 = $&ratio1"
echo "itail_swap0_ua = $&tail0"
echo "itail_swap1_ua = $&tail1"
echo "trip_error_pct = $&worst"
.endc
.end
