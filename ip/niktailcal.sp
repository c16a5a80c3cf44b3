* niktailcal top level: analog core with its kit-cell drivers, and the search logic

.subckt niktailcal_core vdd vss clk vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half

* reference, DAC, mirror
Xref vdd vss vbp vbpc ready por_n bias_ref
Xdac vdd vss vbp vbpc code0 code1 code2 code3 code4 code5 half iout trim_dac
Xmirror vdd vss iout rep_en rep_slow vbp itail0 itail1 itail2 itail3 itail_rep dist_mirror

* replica and comparator
Xreplica vdd vss vcalp vcaln swap itail_rep inp inn replica
Xcmp vdd vss cmp_clk inp inn outp outn strongarm

* estimated wire load of the replica tail route
* The bias lines, iout and the sense nodes get their wiring from the extracted trim_dac and
* replica, which hold most of those routes, so they carry no estimate here.
Cw_rep itail_rep vss 30f

* clock buffer, and the comparator clock gated in the low half of the period
Xclkbuf clk vss vss vdd vdd clk_l sky130_fd_sc_hd__clkbuf_2
Xclkinv clk_l vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_1
Xicg clk_n cmpen_l vss vss vdd vdd cmp_clk sky130_fd_sc_hd__dlclkp_1

* code and swap drivers
Xbuf_d0 d0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbuf_d1 d1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_d2 d2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_d3 d3_l vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbuf_d4 d4_l vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbuf_d5 d5_l vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
Xbuf_dh dh_l vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xbuf_swap swap_l vss vss vdd vdd swap sky130_fd_sc_hd__buf_2

* replica tail enable from the logic
Xbuf_repen repen_l vss vss vdd vdd rep_en sky130_fd_sc_hd__buf_1
Xbuf_slow done_l vss vss vdd vdd rep_slow sky130_fd_sc_hd__buf_1

* comparator, ready and power-on reset to the logic; outn gets the same load as outp
Xbuf_cmp outp vss vss vdd vdd cmp_l sky130_fd_sc_hd__buf_1
Xbuf_cmpn outn vss vss vdd vdd cmpn_unused sky130_fd_sc_hd__buf_1
Xbuf_ready ready vss vss vdd vdd ready_l sky130_fd_sc_hd__buf_1
Xbuf_por por_n vss vss vdd vdd por_l sky130_fd_sc_hd__buf_1
.ends niktailcal_core


.subckt niktailcal vdd vss clk vcalp vcaln talarm load code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 half_in itail0 itail1 itail2 itail3 done busy range_err
+ code0 code1 code2 code3 code4 code5 half

Xcore vdd vss clk vcalp vcaln itail0 itail1 itail2 itail3
+ d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l clk_l ready_l por_l cmp_l
+ code0 code1 code2 code3 code4 code5 half niktailcal_core

* host inputs
Xbuf_talarm talarm vss vss vdd vdd talarm_l sky130_fd_sc_hd__buf_1
Xbuf_load load vss vss vdd vdd load_l sky130_fd_sc_hd__buf_1
Xbuf_ci0 code_in0 vss vss vdd vdd ci0_l sky130_fd_sc_hd__buf_1
Xbuf_ci1 code_in1 vss vss vdd vdd ci1_l sky130_fd_sc_hd__buf_1
Xbuf_ci2 code_in2 vss vss vdd vdd ci2_l sky130_fd_sc_hd__buf_1
Xbuf_ci3 code_in3 vss vss vdd vdd ci3_l sky130_fd_sc_hd__buf_1
Xbuf_ci4 code_in4 vss vss vdd vdd ci4_l sky130_fd_sc_hd__buf_1
Xbuf_ci5 code_in5 vss vss vdd vdd ci5_l sky130_fd_sc_hd__buf_1
Xbuf_hi half_in vss vss vdd vdd hi_l sky130_fd_sc_hd__buf_1

* search logic, Verilated; d_cosim takes each vector MSB first
.model sar_ctrl_model d_cosim simulation="$ROOT/build/logic/sar_ctrl.so"
.model to_logic adc_bridge in_low=0.8 in_high=0.8
.model from_logic dac_bridge out_low=0 out_high={vdd}

Ain [hi_l ci5_l ci4_l ci3_l ci2_l ci1_l ci0_l load_l talarm_l por_l cmp_l ready_l clk_l]
+ [hi_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d load_d talarm_d por_d cmp_d ready_d clk_d] to_logic
Asar [hi_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d load_d talarm_d por_d cmp_d ready_d clk_d]
+ [rangeerr_d busy_d repen_d done_d cmpen_d swap_d dh_d d5_d d4_d d3_d d2_d d1_d d0_d] sar_ctrl_model
Aout [rangeerr_d busy_d repen_d done_d cmpen_d swap_d dh_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [rangeerr_l busy_l repen_l done_l cmpen_l swap_l dh_l d5_l d4_l d3_l d2_l d1_l d0_l] from_logic

* status outputs
Xbuf_done done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xbuf_busy busy_l vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
Xbuf_rangeerr rangeerr_l vss vss vdd vdd range_err sky130_fd_sc_hd__buf_2
.ends niktailcal
