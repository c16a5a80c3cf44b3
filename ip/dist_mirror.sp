* cascoded NMOS distribution mirror, gain 5 to the four lanes and 4 to the replica
.subckt dist_mirror vdd vss iin rep_en itail0 itail1 itail2 itail3 itail_rep

* Mirror units are 8/1 so that vdsat stays near 0.12 V for the 0.30 V compliance at
* ss_cold, and four of them per output keep sigma(I) under 1%. A longer L matches
* better but the gate line then misses 100 ns settling at the lowest code.
* Each lane output has one unit more than the replica's (k = 5:4), which puts the lanes
* near 224 mV of overdrive when the replica sits at 200 mV. At the -10 dBm test level the
* pair fully steers and a square-law pair at 200 mV gives only +1.86 dBm, which left too
* little margin over +1 dBm at ff_hot with k = 1.
* Cascodes are 16/0.5 in moderate inversion, and vbnc comes from a diode fed by a copy
* of the input current (below), which holds the mirror drains at 0.21 to 0.24 V at every corner.

* input unit
XMCI iin vbnc xin vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBI xin iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* itail0, five units
XMC01 itail0 vbnc x0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC02 itail0 vbnc x0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC03 itail0 vbnc x0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC04 itail0 vbnc x0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB01 x0 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB02 x0 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB03 x0 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB04 x0 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC05 itail0 vbnc x0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB05 x0 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* itail1, five units
XMC11 itail1 vbnc x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC12 itail1 vbnc x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC13 itail1 vbnc x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC14 itail1 vbnc x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB11 x1 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB12 x1 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB13 x1 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB14 x1 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC15 itail1 vbnc x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB15 x1 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* itail2, five units
XMC21 itail2 vbnc x2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC22 itail2 vbnc x2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC23 itail2 vbnc x2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC24 itail2 vbnc x2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB21 x2 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB22 x2 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB23 x2 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB24 x2 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC25 itail2 vbnc x2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB25 x2 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* itail3, five units
XMC31 itail3 vbnc x3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC32 itail3 vbnc x3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC33 itail3 vbnc x3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC34 itail3 vbnc x3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB31 x3 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB32 x3 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB33 x3 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB34 x3 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC35 itail3 vbnc x3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB35 x3 iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* itail_rep, four units
XMCR1 rep_drain vbnc xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR2 rep_drain vbnc xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR3 rep_drain vbnc xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR4 rep_drain vbnc xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBR1 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR2 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR3 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR4 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica tail switch
* The switch sits above the replica's cascodes and its gate ramps, so the replica branch's
* mirror and cascode devices leave triode slowly and their channel charge reaches iin and the
* undecoupled vbnc as a small current rather than a kick.
* W/L = 80 in two devices: 7 mV of drop at ss_cold and 1.62 V
XMSW1 itail_rep rep_gate rep_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSW2 itail_rep rep_gate rep_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* current-starved gate driver
* The ramp currents come from a local PMOS and NMOS diode pair fed by a small copy of iin.
* Sources mirrored straight from iin and vcopy kicked those lines at every edge and moved the
* lanes by 1.5% for 20 ns.
XMEN rep_en_n rep_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP rep_en_n rep_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* about 0.14 uA at tt, 1/150 of the input unit
XMRM rep_bias_p iin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRQ rep_bias_p rep_bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRK rep_bias_n rep_bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRL rep_bias_n rep_bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up at the full 0.14 uA: 0.9 us from 10 to 90% at tt, inside the logic's 1.5 us pass wait
XMRP rep_up rep_bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRU rep_gate rep_en_n rep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD rep_gate rep_en_n rep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down at an eighth of that, 3.7 us at tt: nothing waits for the replica to turn off,
* and the slow ramp holds the lanes within 0.2%
XMRN rep_down rep_bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode bias
* vbnc follows the held code, not the reference. The code runs from 6.5 to 51.5 over the
* corners and crossings, and a diode fed from bias_ref put the lane cascodes in triode at
* ss, 125 C with low passives and left the mirror devices 8 mV from triode at ff, -40 C
* with high passives.
* vbnc also moves with every trial code, so it carries no decoupling and its diode runs at
* half the input current: with a quarter copy and 2.5 pF the mirror drains were still
* moving when the comparator fired, 0.18 mV of input at ss_cold.
* half-unit copy of the input, about 8 uA at tt
XMSC vcopy iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two 8/1 units a side, like the reference core units, which leaves the copy 0.38 V of drain at ss_cold
XMPD1 vcopy vcopy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD2 vcopy vcopy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO1 vbnc vcopy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO2 vbnc vcopy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode sized so that mirror and cascode margins come out alike at the worst corners
XMVN vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=2 ad=0.325 as=0.325 pd=2.82 ps=2.82

* wire load, about 250 um each across the five outputs
CWG iin vss 50f
CWC vbnc vss 50f
.ends
