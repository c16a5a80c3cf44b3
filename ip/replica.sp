* replica pair with swap gates, load strings and sense mux
.subckt replica vdd vss vcalp vcaln swap tail inp inn

* swap complement, near-minimum inverter
XMINVP swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate steering, minimum switches with no DC current
* swap = 0 puts vcalp on side a
XMGAPN vcalp swap_b gate_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGAPP vcalp swap gate_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGANN vcaln swap gate_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGANP vcaln swap_b gate_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBNN vcaln swap_b gate_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGBNP vcaln swap gate_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBPN vcalp swap gate_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGBPP vcalp swap_b gate_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, same device as the lane pairs
XMA1 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load strings, 23 units of about 360 ohm, tap after unit 8
* Units are wide and long for matching. The unit value puts the tap drop near 0.15 V at the tt trip point.
XRA1 vdd ra1 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA4 ra3 ra4 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA5 ra4 ra5 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA6 ra5 ra6 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA7 ra6 ra7 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA8 ra7 tap_a vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA9 tap_a ra9 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA10 ra9 ra10 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA11 ra10 ra11 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA12 ra11 ra12 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA13 ra12 ra13 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA14 ra13 ra14 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA15 ra14 ra15 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA16 ra15 ra16 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA17 ra16 ra17 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA18 ra17 ra18 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA19 ra18 ra19 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA20 ra19 ra20 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA21 ra20 ra21 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA22 ra21 ra22 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRA23 ra22 drain_a vss sky130_fd_pr__res_high_po w=5.73 l=5.1

XRB1 vdd rb1 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB8 rb7 tap_b vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB9 tap_b rb9 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB11 rb10 rb11 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB12 rb11 rb12 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB13 rb12 rb13 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB14 rb13 rb14 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB15 rb14 rb15 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB16 rb15 rb16 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB17 rb16 rb17 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB18 rb17 rb18 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB19 rb18 rb19 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB20 rb19 rb20 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB21 rb20 rb21 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB22 rb21 rb22 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRB23 rb22 drain_b vss sky130_fd_pr__res_high_po w=5.73 l=5.1

* tap sense legs, 15 units each
* The comparator's kickback lands on both inputs alike only if both see the same source
* resistance, so the tap is read through the 15 units it lacks against a drain (23 in all).
XRSA1 tap_a rsa1 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA2 rsa1 rsa2 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA3 rsa2 rsa3 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA4 rsa3 rsa4 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA5 rsa4 rsa5 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA6 rsa5 rsa6 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA7 rsa6 rsa7 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA8 rsa7 rsa8 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA9 rsa8 rsa9 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA10 rsa9 rsa10 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA11 rsa10 rsa11 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA12 rsa11 rsa12 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA13 rsa12 rsa13 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA14 rsa13 rsa14 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSA15 rsa14 tap_a_s vss sky130_fd_pr__res_high_po w=5.73 l=5.1

XRSB1 tap_b rsb1 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB2 rsb1 rsb2 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB3 rsb2 rsb3 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB4 rsb3 rsb4 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB5 rsb4 rsb5 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB6 rsb5 rsb6 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB7 rsb6 rsb7 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB8 rsb7 rsb8 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB9 rsb8 rsb9 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB10 rsb9 rsb10 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB11 rsb10 rsb11 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB12 rsb11 rsb12 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB13 rsb12 rsb13 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB14 rsb13 rsb14 vss sky130_fd_pr__res_high_po w=5.73 l=5.1
XRSB15 rsb14 tap_b_s vss sky130_fd_pr__res_high_po w=5.73 l=5.1

* sense mux, minimum switches into the comparator gates
* inp always comes from side a and inn from side b
XMSATN tap_a_s swap_b inp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSATP tap_a_s swap inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSADN drain_a swap inp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSADP drain_a swap_b inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSBDN drain_b swap_b inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBDP drain_b swap inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSBTN tap_b_s swap inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBTP tap_b_s swap_b inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback reservoirs, about 0.55 pF of gate each
* They take the StrongARM's kick to a few tens of mV, and with 23 units behind each input
* (8.3 kohm) they settle within a few ns.
XMCKP vss inp vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCKN vss inn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends replica
