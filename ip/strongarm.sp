* StrongARM comparator with set-reset output latch
.subckt strongarm vdd vss clk inp inn outp outn

* clocked tail
* Kept weak so that its slow edge limits the kickback into the high-impedance inputs.
XMTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, area set by offset
XMINP node_a inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMINN node_b inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cross-coupled latch, long for matching
XMLNA latch_a latch_b node_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLNB latch_b latch_a node_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPA latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPB latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair drain capacitance
* The clock edge and the pair's channel forming as the tail turns on push charge onto the
* drains, which lifted them 0.5 to 0.7 V above vdd with 15 fF on each. These gates (about 55 fF
* with the wire) hold the lift to about 0.15 V at every corner. The longer integration before the
* latch fires also shrinks the latch's share of the offset.
XMCA vss node_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCB vss node_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset to vdd while clk is low
* The latch reset is kept slow, as the tail is, to limit the kickback. The drain reset is
* stronger so that it recharges the drain capacitance in about 25 ns, and it is short, which
* also keeps its channel charge off the drains at the clock edge. The reset phase lasts at
* least 125 ns.
XMRLA latch_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRLB latch_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRNA node_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRNB node_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch buffers
* The latch nodes drive only these inverters, whose outputs reset low every cycle, because a load that
* depends on the output state gives hysteresis. The low threshold keeps the common dip of both latch
* nodes from asserting both inputs of the set-reset latch.
XMBPA set_a latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBNA set_a latch_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPB set_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBNB set_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR set-reset latch, set_a high sets outp
* small gates, sized for a 5 fF standard-cell load
XMSPA1 stack_a set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPA2 outp outn stack_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNA1 outp set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSNA2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSPB1 stack_b set_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPB2 outn outp stack_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNB1 outn set_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSNB2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire load
* The pair's drain and tail routes span its 24 um devices, and the rest stay inside the cell.
Cw_tail tail vss 3f
Cw_a node_a vss 5f
Cw_b node_b vss 5f
Cw_latch_a latch_a vss 3f
Cw_latch_b latch_b vss 3f
Cw_set_a set_a vss 2f
Cw_set_b set_b vss 2f
Cw_outp outp vss 2f
Cw_outn outn vss 2f

.ends strongarm
