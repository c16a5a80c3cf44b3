* Code held from the bench: each line through 1 kohm into the core's kit buffers
* (cb0 to cb5 and cbh are 0 or 1), clock, swap, comparator and replica enables held low,
* done held high as with a held code.
.subckt bench_code vdd d0_l d1_l d2_l d3_l d4_l d5_l dh_l swap_l cmpen_l repen_l done_l
+ cb0=0 cb1=0 cb2=0 cb3=0 cb4=0 cb5=1 cbh=0
Bd0 s0 0 v={cb0 * v(vdd)}
Bd1 s1 0 v={cb1 * v(vdd)}
Bd2 s2 0 v={cb2 * v(vdd)}
Bd3 s3 0 v={cb3 * v(vdd)}
Bd4 s4 0 v={cb4 * v(vdd)}
Bd5 s5 0 v={cb5 * v(vdd)}
Bdh sh 0 v={cbh * v(vdd)}
Rd0 s0 d0_l 1k
Rd1 s1 d1_l 1k
Rd2 s2 d2_l 1k
Rd3 s3 d3_l 1k
Rd4 s4 d4_l 1k
Rd5 s5 d5_l 1k
Rdh sh dh_l 1k
Rswap swap_l 0 1k
Rcmpen cmpen_l 0 1k
Rrepen repen_l 0 1k
Bdone sdone 0 v={v(vdd)}
Rdone sdone done_l 1k
.ends
