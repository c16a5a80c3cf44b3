* CTLE lane stand-in: input pair, loads and tail route
.subckt lane_ctle vddl vss vcm srcp srcn tail outp outn

* source and termination, plain R
* The 50 ohm series and shunt halve the tone on srcp/srcn at the gates.
RSP srcp gp 50
RTP gp vcm 50
RSN srcn gn 50
RTN gn vcm 50

* input pair, replica device
XMP1 outn gp cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 outn gp cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 outn gp cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 outn gp cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 outp gn cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 outp gn cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 outp gn cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 outp gn cs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, 0.15 V at 42 uA (tt, k = 5:4)
XRP vddl outn vss sky130_fd_pr__res_high_po w=1.41 l=14.5
XRN vddl outp vss sky130_fd_pr__res_high_po w=1.41 l=14.5

* next stage, estimated
COP outp vss 20f
CON outn vss 20f

* tail route, 0.5 mm of metal 2 at 1 um width, estimated
* At 0.125 ohm/sq that is 63 ohm, and area plus fringe to substrate give about 50 fF.
CTA tail vss 25f
RTL tail cs 63
CTB cs vss 25f
.ends
