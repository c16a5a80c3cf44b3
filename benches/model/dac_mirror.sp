niktailcal model block: reference, DAC and mirror at a few codes, with lane and replica loads
.include benches/lib/env.sp
.include benches/lib/lane_ctle.sp

Vdd vdd 0 {vdd}
Vlane vddl 0 {vdd}
Xenv vcm vcalp vcaln clk bench_env

* code lines through 1 kohm, a new code every 300 ns: 0 to 63 in steps of 9, then 32 with
* the half cell
Vb0 b0 0 pwl(0 0 300n 0 302n {vdd} 600n {vdd} 602n 0 900n 0 902n {vdd} 1200n {vdd} 1202n 0 1500n 0 1502n {vdd} 1800n {vdd} 1802n 0 2100n 0 2102n {vdd} 2400n {vdd} 2402n 0)
Vb1 b1 0 pwl(0 0 600n 0 602n {vdd} 1200n {vdd} 1202n 0 1800n 0 1802n {vdd} 2400n {vdd} 2402n 0)
Vb2 b2 0 pwl(0 0 1200n 0 1202n {vdd} 2400n {vdd} 2402n 0)
Vb3 b3 0 pwl(0 0 300n 0 302n {vdd} 600n {vdd} 602n 0 900n 0 902n {vdd} 1200n {vdd} 1202n 0 1500n 0 1502n {vdd} 1800n {vdd} 1802n 0 2100n 0 2102n {vdd} 2400n {vdd} 2402n 0)
Vb4 b4 0 pwl(0 0 600n 0 602n {vdd} 1200n {vdd} 1202n 0 1800n 0 1802n {vdd} 2400n {vdd} 2402n 0)
Vb5 b5 0 pwl(0 0 1200n 0 1202n {vdd})
Vbh bh 0 pwl(0 0 2400n 0 2402n {vdd})
Rb0 b0 d0 1k
Rb1 b1 d1 1k
Rb2 b2 d2 1k
Rb3 b3 d3 1k
Rb4 b4 d4 1k
Rb5 b5 d5 1k
Rbh bh dh 1k
Rswap swap 0 1k

Xref vdd 0 vbp vbpc ready por_n bias_ref
Xdac vdd 0 vbp vbpc d0 d1 d2 d3 d4 d5 dh iout trim_dac
Vdac iout iin 0
Xmirror vdd 0 iin vdd 0 vbp itail0 itail1 itail2 itail3 itail_rep dist_mirror

* lane loads and the replica, as in the whole circuit
Vs0 itail0 t0 0
Vs1 itail1 t1 0
Vs2 itail2 t2 0
Vs3 itail3 t3 0
Vrep itail_rep rtail 0
Xlane0 vddl 0 vcm vcm vcm t0 out0p out0n lane_ctle
Xlane1 vddl 0 vcm vcm vcm t1 out1p out1n lane_ctle
Xlane2 vddl 0 vcm vcm vcm t2 out2p out2n lane_ctle
Xlane3 vddl 0 vcm vcm vcm t3 out3p out3n lane_ctle
Xreplica vdd 0 vcalp vcaln swap rtail inp inn replica

* KLU, and Gear because trapezoidal steps ring on settled bias currents
.options klu method=gear

.control
set num_threads=1
save i(Vdac) i(Vs0) i(Vs1) i(Vs2) i(Vs3) i(Vrep) v(ready)
tran 1n 2.7u 0 5n
let ilane0 = -i(Vs0)
let ilane1 = -i(Vs1)
let ilane2 = -i(Vs2)
let ilane3 = -i(Vs3)
let irep = -i(Vrep)

* each code is read over the last 50 ns of its slot
let finish = 300n
foreach code 0 9 18 27 36 45 54 63 32h
  let start = finish - 50n
  meas tran idac avg i(Vdac) from=$&start to=$&finish
  meas tran lane0 avg ilane0 from=$&start to=$&finish
  meas tran lane1 avg ilane1 from=$&start to=$&finish
  meas tran lane2 avg ilane2 from=$&start to=$&finish
  meas tran lane3 avg ilane3 from=$&start to=$&finish
  meas tran rep avg irep from=$&start to=$&finish
  echo "idac_$code = $&idac"
  echo "ilane0_$code = $&lane0"
  echo "ilane1_$code = $&lane1"
  echo "ilane2_$code = $&lane2"
  echo "ilane3_$code = $&lane3"
  echo "irep_$code = $&rep"
  let finish = finish + 300n
end
meas tran ready_level find v(ready) at=2.65u
echo "ready_v = $&ready_level"
.endc
.end
