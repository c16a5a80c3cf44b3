niktailcal model block: replica sense curves and the comparator's trip in both swap states
.include benches/lib/env.sp

* The DC sweeps give the replica's sense voltage against its tail current. The transients
* then ramp the tail slowly through that trip while the comparator fires as it does in the
* search, so the current at which its output flips gives the threshold that it really
* applies, its offset and the sense nodes' kickback included.
.param swap_level=0
.param itrip=25u
.param span=0.02
.param ramp_start=0.3u
.param ramp_stop=3.3u
.csparam vsupply={vdd}
.param first_fire=400n
.param period=150n
.csparam tstop={ramp_stop}
.csparam first_fire={first_fire}
.csparam period={period}
.csparam decisions={floor((ramp_stop - first_fire) / period) + 1}

Vdd vdd 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env

* swap held through 1 kohm
Vswap swap_src 0 {swap_level * vdd}
Rswap swap_src swap 1k
Xreplica vdd 0 vcalp vcaln swap tail inp inn replica

* Tail from 8/1 units like dist_mirror's, four of them, fed by the bench current. Ibench
* ramps by span either side of itrip; the DC sweeps override it. The comparator's kick moves
* its flip up to 1.4% above the DC trip (ff_hot), so the ramp spans 2% either side, at 0.2% a
* decision.
Ibench vdd iin pwl(0 {itrip * (1 - span)} {ramp_start} {itrip * (1 - span)} {ramp_stop} {itrip * (1 + span)})
XMBI iin iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vtail tail sink 0
XMB1 sink iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 sink iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 sink iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 sink iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator clock as in the search: a 25 ns pulse every 150 ns from a 50 ohm source through
* the kit's clock gate
Vfire fire_src 0 pulse(0 {vdd} {first_fire - 2 * period} 1n 1n 24n {period})
Rfire fire_src fire 50
Vgate gate_src 0 {vdd}
Rgate gate_src gate 1k
Xicg fire gate 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__dlclkp_1
Xcmp vdd 0 cmp_clk inp inn outp outn strongarm
Xbuf_cmp outp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__buf_1
Xbuf_cmpn outn 0 0 vdd vdd cmpn sky130_fd_sc_hd__buf_1

* estimated tail route, as in the top level
Cw_rep tail 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = 0.5 * vsupply
save v(inp) v(inn) i(Vtail) v(xreplica.drain_a) v(xreplica.drain_b)

* sense curves with the tail current and the branch ratio, swap low (side a high)
dc Ibench 2u 100u 0.5u
let sense = v(inp) - v(inn)
let itail = i(Vtail)
let ratio = (vsupply - v(xreplica.drain_a)) / (vsupply - v(xreplica.drain_b))
wrdata sense_swap0.txt sense itail ratio
meas dc trip0 when sense=0
meas dc trip_itail0 find itail when sense=0
set bench_trip0 = "$&trip0"
echo "trip_ibench_swap0 = $&trip0"
echo "trip_itail_swap0 = $&trip_itail0"

* swap high
alterparam swap_level=1
reset
dc Ibench 2u 100u 0.5u
let sense = v(inp) - v(inn)
let itail = i(Vtail)
let ratio = (vsupply - v(xreplica.drain_b)) / (vsupply - v(xreplica.drain_a))
wrdata sense_swap1.txt sense itail ratio
meas dc trip1 when sense=0
meas dc trip_itail1 find itail when sense=0
set bench_trip1 = "$&trip1"
echo "trip_ibench_swap1 = $&trip1"
echo "trip_itail_swap1 = $&trip_itail1"

* Comparator trip on the slow ramp. Each decision is read 40 ns after its firing edge,
* once the output latch has settled, because decisions within about 0.1 mV glitch the
* output before it settles. The trip is taken halfway between the last decision below
* and the first above, in tail current, and reads 0 when the ramp does not cross it.
alterparam swap_level=0
alterparam itrip=$bench_trip0
reset
save v(outp) i(Vtail)
tran 0.5n $&tstop 0 2n
let fire = first_fire
let previous = 0
let flip = 0
repeat $&decisions
  let read = fire + 40n
  meas tran level find v(outp) at=read
  meas tran current find i(Vtail) at=fire
  if flip eq 0
    if level gt vh
      if previous gt 0
        let flip = (previous + current) / 2
      end
    end
  end
  let previous = current
  let fire = fire + period
end
echo "flip_itail_swap0 = $&flip"

* with swap high, above reads as outp low
alterparam swap_level=1
alterparam itrip=$bench_trip1
reset
save v(outp) i(Vtail)
tran 0.5n $&tstop 0 2n
let fire = first_fire
let previous = 0
let flip = 0
repeat $&decisions
  let read = fire + 40n
  meas tran level find v(outp) at=read
  meas tran current find i(Vtail) at=fire
  if flip eq 0
    if level lt vh
      if previous gt 0
        let flip = (previous + current) / 2
      end
    end
  end
  let previous = current
  let fire = fire + period
end
echo "flip_itail_swap1 = $&flip"
.endc
.end
