niktailcal ready on a supply that ramps slowly to its lowest level and stays there
.include ip/niktailcal.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu method=gear

* The datasheet's slowest ramp and a long hold at the corner's supply. Where ready stays low,
* the supply then climbs at 2 mV/us to 1.98 V to find the level at which it does rise.
.param tramp=100u
.param thold=300u
.param tclimb={(1.98 - vdd) / 2k}
.param tend={tramp + thold}
.csparam tend={tend}
.csparam tstop={tend + tclimb}
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 {tramp} {vdd} {tend} {vdd} {tend + tclimb} 1.98)
Xref vdd 0 vbp vbpc ready por_n bias_ref

* gate load of the DAC and mirror on the bias lines, estimated
Cvbp vbp vdd 0.2p
Cvbpc vbpc vdd 0.2p

* the core's buffers to the logic
Xready_load ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_1
Xpor_load por_n 0 0 vdd vdd por_buf sky130_fd_sc_hd__buf_1

* stops the run once ready is high after the hold
Vhold_over hold_over 0 pwl(0 0 {tend} 0 {tend + 10n} 1)
Bready_after ready_after 0 v = v(hold_over) * v(ready)

.control
set num_threads=1
save v(vdd) v(ready) v(ready_after)
stop when v(ready_after) gt 0.81
tran 20n $&tstop 0 100n

* ready_low is 1 where ready is low at the end of the hold. ready_rise_v is the supply at
* the last rising edge of ready, on the first ramp or else on the climb.
meas tran ready_end find v(ready) at=$&tend
let ready_low = ready_end lt 0.5 * vsupply
echo "ready_low = $&ready_low"
let half = v(ready) - 0.5 * v(vdd)
meas tran t_ready when half=0 rise=last
meas tran ready_rise_v find v(vdd) at=t_ready
.endc
.end
