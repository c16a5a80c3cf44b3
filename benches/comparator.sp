niktailcal comparator in its calibration fixture: drain overshoot, kickback and resolve time
.include benches/lib/env.sp

* The inputs sit about 0.145 V below the supply, where the replica's tap and drain meet at
* its trip (1.655 V at tt). Each side is fed through the replica's 23 string units (8.3 kohm)
* and loaded by a 0.55 pF gate reservoir, as in the offset fixture. The differential is
* 0.5 mV, and its sign changes 60 ns after a firing so that every decision is made on a
* settled source. The pattern holds both signs after either output state.
.param vsense={vdd - 0.145}
.param vin=0.5m
.param first_fire=400n
.param period=150n
.param change=60n
.param decisions=9
.csparam vsupply={vdd}
.csparam first_fire={first_fire}
.csparam period={period}
.csparam decisions={decisions}
.csparam vin={vin}
.csparam tstop={first_fire + decisions * period}

Vdd vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env

* sign pattern + - - + + - + - +
.param t1={first_fire + change} t2={t1 + period} t3={t2 + period} t4={t3 + period}
.param t5={t4 + period} t6={t5 + period} t7={t6 + period} t8={t7 + period}
Vp srcp 0 pwl(0 {vsense + vin / 2} {t1} {vsense + vin / 2} {t1 + 1n} {vsense - vin / 2}
+ {t3} {vsense - vin / 2} {t3 + 1n} {vsense + vin / 2} {t5} {vsense + vin / 2} {t5 + 1n} {vsense - vin / 2}
+ {t6} {vsense - vin / 2} {t6 + 1n} {vsense + vin / 2} {t7} {vsense + vin / 2} {t7 + 1n} {vsense - vin / 2}
+ {t8} {vsense - vin / 2} {t8 + 1n} {vsense + vin / 2})
Vn srcn 0 pwl(0 {vsense - vin / 2} {t1} {vsense - vin / 2} {t1 + 1n} {vsense + vin / 2}
+ {t3} {vsense + vin / 2} {t3 + 1n} {vsense - vin / 2} {t5} {vsense - vin / 2} {t5 + 1n} {vsense + vin / 2}
+ {t6} {vsense + vin / 2} {t6 + 1n} {vsense - vin / 2} {t7} {vsense - vin / 2} {t7 + 1n} {vsense + vin / 2}
+ {t8} {vsense + vin / 2} {t8 + 1n} {vsense - vin / 2})
Rp srcp inp 8.3k
Rn srcn inn 8.3k
XMCKP 0 inp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCKN 0 inn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator clock as in the core
* The enable comes from a 1 kohm source, rises in the high half of the clock before each
* firing and falls in the high half after it, so the clock gate passes one low half in three.
Vgate gate_src 0 pulse(0 {vdd} {first_fire - 20n} 1n 1n 48n {period})
Rgate gate_src cmp_en 1k
Xclkbuf clk 0 0 vdd vdd clk_l sky130_fd_sc_hd__clkbuf_2
Xclkinv clk_l 0 0 vdd vdd clk_n sky130_fd_sc_hd__clkinv_1
Xicg clk_n cmp_en 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__dlclkp_1

Xcmp vdd_cmp 0 cmp_clk inp inn outp outn strongarm
Xbuf_cmp outp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__buf_1
Xbuf_cmpn outn 0 0 vdd vdd cmpn sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let vh = 0.5 * vsupply
let vstart = 0.1 * vsupply
compose rising values 1 0 0 1 1 0 1 0 1
save v(cmp_clk) v(inp) v(inn) v(srcp) v(srcn) v(outp) v(outn) v(xcmp.node_a) v(xcmp.node_b) i(vcmp) i(vdd)
tran 0.1n $&tstop 0 0.1n

let kick_p = v(inp) - v(srcp)
let kick_n = v(inn) - v(srcn)
let kick_diff = kick_p - kick_n
let tsearch = first_fire - 20n

* drains above the supply over every decision
meas tran peak_a max v(xcmp.node_a) from=$&tsearch to=$&tstop
meas tran peak_b max v(xcmp.node_b) from=$&tsearch to=$&tstop
let overshoot = max(peak_a, peak_b) - vsupply

* inputs above the supply, as the reset's kick lifts them
meas tran peak_p max v(inp) from=$&tsearch to=$&tstop
meas tran peak_n max v(inn) from=$&tsearch to=$&tstop
let input_overshoot = max(peak_p, peak_n) - vsupply

* per decision: output state, resolve time where the state changes, and kickback
let resolve = 0
let wrong = 0
let kick_peak = 0
let kick_period = 0
let kick_next = 0
let kick_next_diff = 0
let k = 0
repeat $&decisions
  let edge = k + 1
  meas tran tfire when v(cmp_clk)=vh rise=$&edge td=$&tsearch
  meas tran tready when v(cmp_clk)=vstart rise=$&edge td=$&tsearch
  let tread = tfire + 40n
  meas tran level find v(outp) at=$&tread
  let high = level gt vh
  if high ne rising[k]
    let wrong = wrong + 1
  end
  if k gt 0
    if rising[k] ne rising[k - 1]
      if rising[k] eq 1
        meas tran tp when v(outp)=vh rise=1 td=$&tfire
        meas tran tn when v(outn)=vh fall=1 td=$&tfire
      else
        meas tran tp when v(outp)=vh fall=1 td=$&tfire
        meas tran tn when v(outn)=vh rise=1 td=$&tfire
      end
      let delay = max(tp, tn) - tfire
      if delay gt resolve
        let resolve = delay
      end
    end
  end

  let twindow = tready + period - 5n
  meas tran kp_max max kick_p from=$&tready to=$&twindow
  meas tran kp_min min kick_p from=$&tready to=$&twindow
  meas tran kn_max max kick_n from=$&tready to=$&twindow
  meas tran kn_min min kick_n from=$&tready to=$&twindow
  let peak = max(max(abs(kp_max), abs(kp_min)), max(abs(kn_max), abs(kn_min)))
  let kick_peak = max(kick_peak, peak)
  let tperiod = tfire + 50n
  meas tran kp_period find kick_p at=$&tperiod
  meas tran kn_period find kick_n at=$&tperiod
  let kick_period = max(kick_period, max(abs(kp_period), abs(kn_period)))
  if k lt decisions - 1
    let next = edge + 1
    meas tran tnext when v(cmp_clk)=vstart rise=$&next td=$&tsearch
    meas tran kp_next find kick_p at=$&tnext
    meas tran kn_next find kick_n at=$&tnext
    meas tran kd_next find kick_diff at=$&tnext
    let kick_next = max(kick_next, max(abs(kp_next), abs(kn_next)))
    let kick_next_diff = max(kick_next_diff, abs(kd_next))
  end
  let k = k + 1
end

* supply over whole firing periods
let tfrom = first_fire - 30n
let tto = tfrom + (decisions - 1) * period
meas tran icmp avg i(vcmp) from=$&tfrom to=$&tto
meas tran iclock avg i(vdd) from=$&tfrom to=$&tto

let resolve_ns = 1e9 * resolve
let kick_peak_mv = 1e3 * kick_peak
let kick_period_mv = 1e3 * kick_period
let kick_next_mv = 1e3 * kick_next
let kick_next_diff_mv = 1e3 * kick_next_diff
let icmp_ua = -1e6 * icmp
let iclock_ua = -1e6 * iclock
echo "drain_overshoot_v = $&overshoot"
echo "input_overshoot_v = $&input_overshoot"
echo "resolve_ns = $&resolve_ns"
echo "decisions_wrong = $&wrong"
echo "kickback_peak_mv = $&kick_peak_mv"
echo "kickback_period_mv = $&kick_period_mv"
echo "kickback_residue_mv = $&kick_next_mv"
echo "kickback_residue_diff_mv = $&kick_next_diff_mv"
echo "comparator_supply_ua = $&icmp_ua"
echo "clock_supply_ua = $&iclock_ua"
.endc
.end
