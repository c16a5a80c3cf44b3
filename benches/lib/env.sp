* Bench environment: lane common mode, calibration differential and the 20 MHz clock
.param vcm=1.30
.param vcal=0.100
.param fclk=20e6

* Calibration differential, from a source with 1 kohm on each side
.subckt bench_env vcm_node vcalp vcaln clk
Vvcm vcm_node 0 {vcm}
Vcalp calp_src 0 {vcm + vcal/2}
Rcalp calp_src vcalp 1k
Vcaln caln_src 0 {vcm - vcal/2}
Rcaln caln_src vcaln 1k

* 20 MHz clock, 1 ns edges, 50 ohm source
Vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
Rclk clk_src clk 50
.ends
