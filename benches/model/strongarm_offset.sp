niktailcal model block: StrongARM offset on a slow differential ramp, for the mismatch run

* The inputs ramp from -span to +span about vsense, the comparator's input level at the tt
* trip, in one step a decision. Each side is fed through the replica's 23 string units
* (8.3 kohm) and loaded by a 0.55 pF gate reservoir, as the replica feeds it.
.param vsense=1.655
.param step=0.4m
.param decisions=61
.param span={step * (decisions - 1) / 2}
.param first_fire=400n
.param period=150n
.csparam vsupply={vdd}
.csparam first_fire={first_fire}
.csparam period={period}
.csparam decisions={decisions}
.csparam span={span}
.csparam step={step}
.csparam tstop={first_fire + decisions * period}

Vdd vdd 0 {vdd}
Vp srcp 0 pwl(0 {vsense - span / 2} {first_fire} {vsense - span / 2}
+ {first_fire + (decisions - 1) * period} {vsense + span / 2})
Vn srcn 0 pwl(0 {vsense + span / 2} {first_fire} {vsense + span / 2}
+ {first_fire + (decisions - 1) * period} {vsense - span / 2})
Rp srcp inp 8.3k
Rn srcn inn 8.3k
XMCKP 0 inp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCKN 0 inn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

.control
set num_threads=1
let vh = 0.5 * vsupply
save v(outp)
* Hold the step to 0.25 ns. At 2 ns the regeneration after an edge was mis-stepped, so decisions
* on inputs several mV from the trip came out either way.
tran 0.1n $&tstop 0 0.25n

* Each decision is read 40 ns after its firing edge; the offset lies halfway between the
* last differential read low and the first read high.
let fire = first_fire
let level_in = -span
let found = 0
let seen_low = 0
repeat $&decisions
  let read = fire + 40n
  meas tran level find v(outp) at=read
  if found eq 0
    if level gt vh
      if seen_low eq 1
        let offset = level_in - step / 2
        let found = 1
      end
    else
      let seen_low = 1
    end
  end
  let level_in = level_in + step
  let fire = fire + period
end
if found eq 0
  echo "the comparator did not flip within the ramp"
else
  let offset_mv = 1e3 * offset
  echo "offset_mv = $&offset_mv"
end
.endc
.end
