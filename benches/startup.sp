niktailcal reference start-up from zero, with the DAC and mirror as its load
.include benches/lib/env.sp
.include ip/niktailcal.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU, and the XSPICE bridges' default trtol of 1 raised back to 7 (same figures, a quarter of the CPU time)
* Gear integration, because trapezoidal steps ring on the settled bias currents.
.options klu xtrtol=7 method=gear

.param tramp=1u
.param tstop={tramp + 20u}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* The reference current is read as the DAC's output at a mid code. A run counts as started
* once ready is high and that current stays within 2% of its final value, and the final
* value must be at least half of the 22 uA that code gives at tt: a reference that stays in
* its zero state reads as never started, not as settled early.
.csparam ifloor=11u

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xref vdd 0 vbp vbpc ready por_n bias_ref
Xdac vdd 0 vbp vbpc 0 0 0 0 0 vdd 0 iout trim_dac
Vsense iout iin 0
Xmirror vdd 0 iin vdd 0 vbp t0 t1 t2 t3 trep dist_mirror
Vtail0 t0 0 0.45
Vtail1 t1 0 0.45
Vtail2 t2 0 0.45
Vtail3 t3 0 0.45
Vtailr trep 0 0.45
Xready_load ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(ready) i(Vsense)
tran 2n $&tstop 0 10n
let vh = 0.5*vsupply
meas tran tsupply when v(vdd)=1.62 rise=1
let tfinal = tstop - 0.5u
meas tran iref_final avg i(Vsense) from=$&tfinal to=$&tstop
let iref = abs(iref_final)
let error = abs(i(Vsense) - iref_final) / iref
let unready = v(ready) lt vh
let outside = (error gt 0.02) + unready
let last_outside = vecmax(time * (outside gt 0))
if iref lt ifloor
  echo "reference current $&iref A at the end: it never started"
  echo "start_us = 1000"
else
  if last_outside gt tfinal
    echo "reference or ready still moving at the end of the run"
    echo "start_us = 1000"
  else
    let start = (last_outside - tsupply) * 1e6
    if start lt 0
      let start = 0
    end
    echo "start_us = $&start"
  end
end
.endc
.end
