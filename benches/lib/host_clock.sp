* Host clock gate: the bench clock, stopped like an ICG while done is high and busy low
.subckt host_clock clk_free busy done clk
Ain [clk_free busy done] [free_d busy_d done_d] host_sense

* run while busy is high or done is low, latched in the low phase
Afree_n free_d free_n host_inv
Aidle done_d idle_d host_inv
Arun [busy_d idle_d] run_d host_or
Alatch run_d free_n null null run_held null host_latch
Aenable [run_held] [enable] host_enable

* The edges are the bench clock's own, through 50 ohm. A clock redrawn by a dac_bridge made
* the comparator's clock gate lose its enable at ff and 27 C, where the bench clock did not.
Bclk clk_src 0 v = v(clk_free) * v(enable)
Rclk clk_src clk 50

.model host_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model host_inv d_inverter
.model host_or d_or
.model host_latch d_dlatch
.model host_enable dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.ends
