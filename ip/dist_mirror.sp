* cascoded NMOS distribution mirror, gain 5 to the four lanes and 4 to the replica
.subckt dist_mirror vdd vss iin rep_en rep_slow vbp itail0 itail1 itail2 itail3 itail_rep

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
XMCR1 rep_drain vbnc_rep xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR2 rep_drain vbnc_rep xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR3 rep_drain vbnc_rep xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR4 rep_drain vbnc_rep xR vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBR1 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR2 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR3 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR4 xR iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica tail switch
* The switch sits above the replica's cascodes and its gate ramps, so the replica branch's
* mirror and cascode devices leave triode slowly. Their gate charge still comes out as the
* replica turns on (about 15 fC into iin), which moved the lanes by 0.8% at a 1 us ramp.
* W/L = 80 in two devices: 7 mV of drop at ss_cold and 1.62 V
XMSW1 itail_rep rep_gate rep_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSW2 itail_rep rep_gate rep_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* charge cancellation on iin
* rep_cancel falls from vdd as the switch gate passes 0.55 to 0.9 V, and XMCC takes back
* from iin roughly the charge that the replica's mirror units release there. XRCS spreads
* the fall over the same span of gate voltage as that release; without it the edge came late
* and steep and overshot the release by 0.3% at code 6.5. The pull-up draws about 3.6 uA
* while the replica is on.
XMCD rep_cancel rep_gate cancel_src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCD vdd rep_cancel vss sky130_fd_pr__res_high_po w=0.35 l=500
XRCS cancel_src vss vss sky130_fd_pr__res_high_po w=0.35 l=50
* gate and overlap, about 15 fC over the swing at tt
XMCC iin rep_cancel iin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Miller capacitor, about 50 fF
* XMCD's gain across XCM holds the switch gate near the replica's turn-on for about 2 us,
* so the release and its cancellation both run slowly there while the rest of the ramp
* stays quick.
XCM rep_gate rep_cancel sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* about 0.2 pF, so the charge that rep_up shares into the gate at the rep_en edge moves
* rep_cancel by 2 mV instead of 8 mV
XMCX vss rep_cancel vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current-starved gate driver
* The ramp currents come from a local NMOS and PMOS diode pair fed from the reference line
* vbp. Sources mirrored straight from iin and vcopy kicked those lines at every edge and
* moved the lanes by 1.5% for 20 ns, so vbp sees only XMRR's gate. Copied from iin, the ramp
* took 6.6 us at code 6.5, beyond the pass's wait; from vbp it no longer follows the code.
* XMRR is as wide as a core unit, which tracks the reference over the corners, where a
* 0.42 um device gave its largest current at ss_cold.
XMEN rep_en_n rep_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP rep_en_n rep_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* about 0.3 uA at tt, half a core unit
XMRR rep_bias_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL rep_bias_n rep_bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRM rep_bias_p rep_bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRQ rep_bias_p rep_bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up
* rep_slow is high while a code is held, so a background pass turns the replica on with
* the slow source alone while the lanes carry data, in about 3.5 us. During the power-up
* search the fast source joins it, about 20 times as strong: the replica must be at full
* current within about 1 us of the end of the power-on reset.
* fast, about 0.4 us through XCM's plateau
XMRP rep_fast rep_bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRF rep_up rep_slow rep_fast vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slow
XMRS rep_up rep_bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRU rep_gate rep_en_n rep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRD rep_gate rep_en_n rep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down
* Nothing waits for the replica to turn off, so the gate falls in about 4 us. A pull-down four
* times as fast moved the lanes 0.28% as the gate passed the replica's turn-on. It still
* clears the gate, which vdd's ramp couples up through XCM, within 3 us of the supply ramp.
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
* The replica's cascodes have their own copy of vbnc at the same current density (half the
* current into half the diode), because their gate charge moves as the replica switches.
XMPO3 vbnc_rep vcopy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMVR vbnc_rep vbnc_rep vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7

* wire load, about 250 um each across the five outputs
CWG iin vss 50f
CWC vbnc vss 50f
.ends
