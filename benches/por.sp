niktailcal power-on reset: trip, hysteresis and stretch of bias_ref on a slow supply ramp
.include ip/niktailcal.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu method=gear

* 45 mV/us up and down, slow enough that the trip reads as a static level
.param tup=40u
.param tflat=10u
.csparam tup={tup}
.csparam tflat={tflat}
.csparam vsupply={vdd}

Vdd vdd 0 pwl(0 0 {tup} {vdd} {tup + tflat} {vdd} {2*tup + tflat} 0)
Xref vdd 0 vbp vbpc ready por_n bias_ref
Xpor_load por_n 0 0 vdd vdd por_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(xref.por_ok) v(por_buf)
tran 5n 90u
let top = tup + tflat

* The trips are the detector's decisions (por_ok). Below about 0.8 V the detector has too
* little gate drive to mean anything, so the searches start there.
let tlow = 0.8 / vsupply * tup
let detector = v(xref.por_ok) - 0.5 * v(vdd)
let reset_out = v(por_buf) - 0.5 * v(vdd)
meas tran t_trip_rise when detector=0 rise=1 from=$&tlow
meas tran t_trip_fall when detector=0 fall=1 from=$&top
meas tran t_release when reset_out=0 rise=1 from=$&tlow
meas tran t_assert when reset_out=0 fall=1 from=$&top
meas tran por_trip_rise_v find v(vdd) at=t_trip_rise
meas tran por_trip_fall_v find v(vdd) at=t_trip_fall
let por_hysteresis_mv = (por_trip_rise_v - por_trip_fall_v) * 1e3
let por_pulse_us = (t_release - t_trip_rise) * 1e6
echo "por_hysteresis_mv = $&por_hysteresis_mv"
echo "por_pulse_us = $&por_pulse_us"
let por_assert_delay_us = (t_assert - t_trip_fall) * 1e6
echo "por_assert_delay_us = $&por_assert_delay_us"
.endc
.end
