trim_dac alone: output current at two codes against the device-count ratio
.include benches/lib/core_code.sp

* Codes 46 and 17 with the half cell. Every group is on in exactly one of the two codes
* and the base in both, so one unit missing from any group moves the ratio by 1.9% or more.
.param k0=0 k1=1 k2=1 k3=1 k4=0 k5=1 kh=0
.csparam ideal={(6 + 46) / (6 + 17 + 0.5)}

Vdd vdd 0 {vdd}

* vbp and vbpc built as bias_ref builds them, from its tt branch currents
* vbp: 14 source units under their cascodes, 8.2 uA
XMPB0 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB1 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB2 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB3 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB4 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB5 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB6 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB7 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB8 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB9 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB10 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB11 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB12 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB13 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB0 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB1 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB2 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB3 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB4 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB5 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB6 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB7 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB8 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB9 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB10 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB11 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB12 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB13 vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ivbp vbp 0 8.2u

* vbpc: four cascode diodes at 3/10 of that current, under bias_ref's 190 um resistor
XR2 vdd vbpc_top 0 sky130_fd_pr__res_high_po w=0.5 l=190
XMBC0 vbpc vbpc vbpc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC1 vbpc vbpc vbpc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC2 vbpc vbpc vbpc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC3 vbpc vbpc vbpc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ivbpc vbpc 0 2.46u

* vbnc for the load cascode, near its value at tt
Ivbnc vdd vbnc 4.1u
XMVN vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=2 ad=0.151 as=0.151 pd=1.62 ps=1.62

* code lines through 1 kohm
Xcode vdd d0 d1 d2 d3 d4 d5 dh swap_l cmpen_l repen_l done_l bench_code
+ cb0={k0} cb1={k1} cb2={k2} cb3={k3} cb4={k4} cb5={k5} cbh={kh}
Xdut vdd 0 vbp vbpc d0 d1 d2 d3 d4 d5 dh iout trim_dac

* load: the dist_mirror input, an 8/1 diode under its 16/0.5 cascode
Vsense iout iin 0
XMCI iin vbnc xin 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBI xin iin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
let i46 = i(Vsense)

alterparam k0=1
alterparam k1=0
alterparam k2=0
alterparam k3=0
alterparam k4=1
alterparam k5=0
alterparam kh=1
reset
op
let i17h = i(Vsense)

let ratio = op1.i46 / i17h
let error = 100 * abs(ratio / ideal - 1)
let ua46 = 1e6 * op1.i46
let ua17h = 1e6 * i17h
echo "iout_46_ua = $&ua46"
echo "iout_17h_ua = $&ua17h"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
