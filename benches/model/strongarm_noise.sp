niktailcal model block: StrongARM input-referred noise over its integration window, estimate from .noise
.include benches/lib/env.sp

* KLU refuses noise analysis
.options sparse

* The comparator fires twice on the replica at its trip, and the second firing gives the
* integration window and the input pair's bias. A lone copy of the pair, biased there,
* then gives the input-referred density in .noise, because the clocked comparator has no
* operating point during evaluation. This is the integration-phase estimate of B. Razavi,
* "The StrongARM Latch", IEEE Solid-State Circuits Magazine, 2015, section on noise.
.param itrip=17u
.param first_fire=100n
.param period=150n
.param itail_pair=100u
.param vgate_pair=1.65
.param vdrain_pair=1.8
.csparam vsupply={vdd}
.csparam tstop={first_fire + period + 20n}
.csparam tsearch={first_fire + period - 20n}

Vdd vdd 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env

* replica with swap low at its trip, tail as in the trip deck
Rswap swap 0 1k
Xreplica vdd 0 vcalp vcaln swap tail inp inn replica
Ibench vdd iin {itrip}
XMBI iin iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 tail iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 tail iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 tail iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 tail iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_rep tail 0 30f

* comparator clock as in the search: a 25 ns pulse every 150 ns from a 50 ohm source through
* the kit's clock gate
Vfire fire_src 0 pulse(0 {vdd} {first_fire} 1n 1n 24n {period})
Rfire fire_src fire 50
Vgate gate_src 0 {vdd}
Rgate gate_src gate 1k
Xicg fire gate 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__dlclkp_1
Xcmp vdd 0 cmp_clk inp inn outp outn strongarm
Xbuf_cmp outp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__buf_1
Xbuf_cmpn outn 0 0 vdd vdd cmpn sky130_fd_sc_hd__buf_1

* lone input pair, sized as in strongarm.sp
* The tail source and the drain loads are noiseless so that only the pair is read.
Vdrain supply_pair 0 {vdrain_pair + 1k * itail_pair / 2}
Rdrain_a supply_pair drain_a 1k noisy=0
Rdrain_b supply_pair drain_b 1k noisy=0
Vgate_n gate_n 0 {vgate_pair}
Vin gate_p gate_n dc 0 ac 1
XMPP drain_a gate_p source_pair 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPN drain_b gate_n source_pair 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Itail_pair source_pair 0 {itail_pair}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = 0.5 * vsupply
let vstart = 0.1 * vsupply

* evaluation on the second firing
save v(cmp_clk) v(inp) v(inn) v(xcmp.node_a) v(xcmp.node_b) v(xcmp.latch_a) v(xcmp.latch_b)
+ @m.xcmp.xminp.msky130_fd_pr__nfet_01v8[id] @m.xcmp.xminn.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmp.xminp.msky130_fd_pr__nfet_01v8[gm] @m.xcmp.xminn.msky130_fd_pr__nfet_01v8[gm]
+ @m.xcmp.xmlna.msky130_fd_pr__nfet_01v8[vth] @m.xcmp.xmlnb.msky130_fd_pr__nfet_01v8[vth]
tran 5p $&tstop 0 20p
let id_pair = (@m.xcmp.xminp.msky130_fd_pr__nfet_01v8[id] + @m.xcmp.xminn.msky130_fd_pr__nfet_01v8[id]) / 2
let gm_pair = (@m.xcmp.xminp.msky130_fd_pr__nfet_01v8[gm] + @m.xcmp.xminn.msky130_fd_pr__nfet_01v8[gm]) / 2
let vdrain = (v(xcmp.node_a) + v(xcmp.node_b)) / 2
let vinput = (v(inp) + v(inn)) / 2

* The window runs from the clock crossing half the supply to the moment the cross-coupled
* nfets' gate-source voltage reaches their threshold, where the pair stops integrating and
* the latch starts to regenerate.
let on_a = v(xcmp.latch_b) - v(xcmp.node_a) - @m.xcmp.xmlna.msky130_fd_pr__nfet_01v8[vth]
let on_b = v(xcmp.latch_a) - v(xcmp.node_b) - @m.xcmp.xmlnb.msky130_fd_pr__nfet_01v8[vth]
let latch_on = (on_a + on_b) / 2
meas tran tready when v(cmp_clk)=vstart rise=1 td=$&tsearch
meas tran tclock when v(cmp_clk)=vh rise=1 td=$&tsearch
meas tran tlatch when latch_on=0 rise=1 td=$&tclock
meas tran vgate find vinput at=$&tready
meas tran gm_integral integ gm_pair from=$&tclock to=$&tlatch
meas tran id_mean avg id_pair from=$&tclock to=$&tlatch
meas tran vdrain_mean avg vdrain from=$&tclock to=$&tlatch
let window = tlatch - tclock
let tail_mean = 2 * id_mean
set tail_bias = "$&tail_mean"
set gate_bias = "$&vgate"
set drain_bias = "$&vdrain_mean"
echo "strongarm_window_s = $&window"
echo "strongarm_gm_integral = $&gm_integral"
echo "strongarm_tail_a = $&tail_mean"
echo "strongarm_input_v = $&vgate"
echo "strongarm_drain_v = $&vdrain_mean"

* lone pair at the window's mean current and drain voltage
* The mean drain can lie above vdd, because the clock edge lifts the drains up to 0.2 V
* above it at the start of the window.
alterparam itail_pair=$tail_bias
alterparam vgate_pair=$gate_bias
alterparam vdrain_pair=$drain_bias
reset
op
let gm_lone = @m.xmpp.msky130_fd_pr__nfet_01v8[gm]
echo "strongarm_pair_gm_s = $&gm_lone"
noise v(drain_a, drain_b) Vin dec 20 10k 200meg
setplot noise1
wrdata strongarm_noise.txt inoise_spectrum
.endc
.end
