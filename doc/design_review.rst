Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand (headroom, range, start-up, the logic's sequences and the CPU time
of the longest runs). A second reading of the plan against the specification added the
R-cases, and later work (the crossings, the drawn cells) added the cases after R-2. Each
case below has its fix and the test or run that covers it. Results quoted here name their
run and say whether they come from schematics or from the extracted trim_dac and replica.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - PMOS diode loads put the replica drains near 0.3 to 0.4 V at ss_cold, 1.62 V, so the
       pair runs in triode, and at tt its Vds is far from the lane's.
     - blocks iip3 at ss_cold
     - Identical 23-unit res_high_po strings with a tap at unit 8; the comparator reads the
       high side's tap against the low side's drain.
     - iip3 and powerup at ss_cold in CI, and the crossings run. Device margins from
       ``signoff sim signoff/niktailcal.toml margins --schematic`` and ``make crossings``
       (schematic margins deck, circuit of commit 90bc87f): Vds - Vdsat on the
       high-current side of the replica pair is 0.410 V at ss_cold and at least 0.336 V at
       every crossing (ff, -40 C, 1.62 V, passives high), and 0.80 V or more on the lane pair.
   * - DR-2
     - At -10 dBm per tone the two tones peak at sqrt(2) x 200 mV and fully steer the pair,
       so a square-law pair at exactly 200 mV reads +1.86 dBm, not +3.3 dBm.
     - risks iip3 and the spread
     - Budgets use the large-signal figure; the lane-to-replica ratio k is the lever. With
       k = 1 the typical run gave +0.96 dBm, so dist_mirror now has k = 5:4.
     - ``tests/test_iip3.py::test_square_law_pair_at_test_level`` (+1.86 dBm) and the iip3 rows:
       +1.78 dBm worst over the corners (ff_hot) and +1.87 dBm worst over ten mismatch
       samples, spread 0.45 dB (CI run of commit 3ae361a, extracted trim_dac and replica).
   * - DR-3
     - The search keeps the largest code below target, so the residual always lies in
       [-1, 0) LSB, up to -0.5 dB of IIP3 at ff_hot.
     - risks iip3
     - Half-LSB cell dh; the logic holds (code1 + code2 + 1) / 2 in half-LSB steps.
     - The held code printed by iip3 and powerup (it ends in .5 when dh is set), and the
       logic_bench row: the Verilator testbench (logic/tb/sar_ctrl_tb.sv) drives every
       target from 0 to 63 LSB in half-LSB steps with ten comparator offsets of both signs
       and checks the held code against (code1 + code2 + 1) / 2 of codes that it works
       out itself, 0 failures in 1366 runs (CI run of commit e2216bf). The planted fault
       tests/faults/held_mean_unrounded.patch, which drops the rounding term, fails all
       1366.
   * - DR-4
     - Six bits cannot cover a code span of 7 at an 8% LSB.
     - blocks iip3 at ss_cold
     - Beta multiplier in weak to moderate inversion; the needed code was measured at the
       corners and crossings before the DAC was sized, which gave c0 = 6 rather than 12.
     - The code printed by powerup and iip3 at every CI corner. Held codes 22.5 at tt, 46.5
       at ss_cold and 7.5 at ff_hot (iip3 bench, CI run of commit 04b7bb9), so 7.5 codes
       spare below and 16.5 above. The crossings run (``make crossings``, commit 90bc87f)
       holds 6.5 at ss, 125 C, 1.62 V with low passives and 51.5 at ff, -40 C, 1.62 V with
       high passives, so 6.5 codes spare below and 11.5 above. The measured span of needed
       current over I_lsb was 4.05 between ss_cold and ff_hot (block decks made while
       sizing, not kept). I_lsb is at most 7% of the least needed current, at ff_hot.
   * - DR-5
     - ready ignored the supply: on a 100 us ramp the search would finish below 1.62 V with
       the replica in triode.
     - blocks the function on slow ramps
     - ready is reference-good and supply-good; the logic waits 30 cycles after ready.
     - powerup with the 1 us ramp at every corner, the project row cal_time_slow_ramp (100 us
       ramp at tt), and startup with both ramps. On the 100 us ramp the search completes
       just before vdd reaches 1.62 V and holds 22.5, the same code as on the 1 us ramp.
   * - DR-6
     - Replica offset alone takes the IIP3 spread budget.
     - risks iip3_mismatch and the spread
     - Second search with gates and comparator inputs swapped; resistor loads instead of a
       PMOS mirror.
     - iip3_mismatch and the spread goal in CI, and ``make yield`` (doc/yield.md), which
       gives the first search's spread beside the held mean's. On commit 11824d3
       (model, 10,000 samples at tt, mismatch sizes from 30-sample block runs) the held
       mean gives a worst-lane IIP3 sigma of 0.063 dB, a spread of 0.48 dB and a least
       value of +1.75 dBm, and the first search alone a sigma of 0.283 dB, a spread of
       2.08 dB and a least value of +0.99 dBm.
   * - DR-7
     - With VCM = 1.20 V the lane tail node at ss_cold sits at the mirror's compliance.
     - risks iip3 at ss_cold
     - VCM = 1.30 V; mirror compliance 0.30 V with 50 mV spare.
     - iip3 at ss_cold in CI, the three crossing rows on ``mirror_margins`` (R-3) and the
       crossings run. Margins from ``make crossings`` (schematic margins deck, commit
       90bc87f): at least 68 mV on the lane cascodes (ss_cold) and 76 mV on the lane mirror
       devices (ff, 125 C, 1.62 V) over ss_cold and the three other crossings.
   * - DR-8
     - Whole-circuit runs that power up and search would take the CI time past its aim.
     - risks the 30-minute aim
     - 1 us two-tone record, iip3_uncal and match with a code from the bench, slow ramp at
       tt only.
     - The CI time recorded in the README: ``make test`` took 16.7 minutes on 8 cores in the
       CI run of commit 3ae361a, with the extracted trim_dac and replica. A 1 us-ramp
       whole-circuit run at tt took 49 CPU seconds (powerup) and 67 (iip3) alone
       (``signoff sim`` with the extracted cells under the shell's ``time``, once each,
       just before commit 38d426a).
   * - R-1
     - The iip3 row holds on the extracted core, but a schematic run of kind models judges
       it, and no run puts drawn trim_dac and replica into the whole circuit. A common
       wiring resistance in the tap sections of both strings would move the trip point
       without any check seeing it.
     - blocks the iip3 row's meaning
     - trim_dac and replica are drawn (layout/trim_dac.py, layout/replica.py), and every
       locked row now simulates their extracted netlists (``layout`` and
       ``parasitics = "c"`` in signoff/niktailcal.toml). signoff/niktailcal_drawn.toml
       holds their DRC, LVS and one row on each block alone.
     - Every locked row in CI, and the crossings run. Lane IIP3 on the extracted core
       against the schematic is in the table under Extracted core below. Wire resistance is
       not extracted (``parasitics = "c"``), so a common resistance in the tap sections is
       still not seen by a simulation. The string units and taps are checked by LVS and by
       the replica_trip_ratio row, whose planted fault (a tap one unit off) LVS catches.
   * - R-2
     - The start-up figure read zero whenever the reference was flat before vdd reached
       1.62 V, which a reference stuck in its zero state also is.
     - hides a dead reference
     - startup counts a run as started only once ready is high and the reference current
       stays within 2% of its final value, and that final value is at least half of its
       tt value. Otherwise it prints 1000 us and fails.
     - startup at every corner with 1 us and 100 us ramps. CI run of commit 3ae361a
       (extracted trim_dac): worst 0.26 us at tt on the 1 us ramp; 0 us on every 100 us
       ramp, each with the reference at 16.7 to 31.4 uA (DAC at code 32), above the 11 uA
       floor.
   * - R-3
     - At the passive crossings the lane cascodes of dist_mirror fell into triode (-42 mV
       of Vds - Vdsat at ss, 125 C, 1.62 V, low passives) and the lane mirror devices kept
       8 mV at ff, -40 C, 1.62 V, high passives, because vbnc followed the reference while
       the mirror carries the held code.
     - blocks iip3 at those crossings
     - dist_mirror biases its cascodes from a copy of its own input current (bias_ref lost
       its vbnc branch).
     - Project rows crossing_cascode_fast_hot_low_supply, crossing_cascode_slow_hot and
       crossing_mirror_fast_cold on benches/mirror_margins.sp in CI (the nearest points that
       the CI corners reach), and ``make crossings`` for the passive crossings themselves.
   * - R-4
     - The extraction adds capacitance on the tap and drain nodes, and a cascode bias that
       follows the code must settle after every trial code. A comparator input still moving
       when the comparator fires would bias every decision of the search.
     - risks iip3 at every corner
     - vbnc's diode runs at half the mirror input current with no decoupling. The input must
       lie within 0.1 mV of its settled value at every decision.
     - benches/settle.sp, outside the rows: the search at 20 MHz against the same search at
       5 MHz, where each trial code stands 500 ns. Extracted trim_dac and replica, commit
       90bc87f: worst 0.015 mV at ss_cold, 0.011 mV at tt and 0.056 mV at ff_hot (the first
       decision after the swap), with the same twelve decisions in both runs. The closest
       decision lies 0.166 mV from the trip point at ff_hot, 0.40 mV at tt and 1.14 mV at
       ss_cold. Before the fix the same bench gave 0.18 mV at ss_cold and 0.37 mV at ff_hot.

   * - R-5
     - The Swap state ended one cycle early (a copy of the Settle state's count, where the
       Idle cycle makes up the difference), so the first decision after the swap got 3
       cycles where the plan gives 4, and that decision is the slowest to settle (R-4).
     - risks iip3 at ff_hot
     - The Swap state ends at ``SwapCycles - 1``.
     - logic_bench, which checks the swap wait in every run. The settle bench at ff_hot
       after the fix (extracted trim_dac and replica, circuit of commit 70eab0d):
       0.045 mV of settling error against 0.056 mV before, closest decision 0.166 mV.
   * - R-6
     - A model that takes the mirror ratio k as a constant holds code 23 at tt where the
       circuit holds 22.5, because k falls with current (5.00 to 4.92 over the codes at tt,
       to 4.62 at ff_hot). A slip in the top level, which the block runs cannot see, must
       still show up as a model error.
     - risks model_iip3 and hides top-level faults
     - The model interpolates k over nine codes and takes the comparator's measured flip
       points in both swap states as its thresholds. The model bench runs its blocks and one whole-circuit
       iip3 at the same corner.
     - model_iip3 at every corner in CI: 0.004 dB at tt, 0.001 dB at ss_cold and 0.142 dB
       at ff_hot (CI run of commit e2216bf). At ff_hot one decision lies 0.17 mV from the
       trip point and the circuit holds 8 where the model holds 8.5. The planted fault
       tests/faults/code_lines_crossed.patch (code bits 4 and 5 crossed at the top level)
       fails model_iip3 at ss_cold with 1.63 dB. At tt and ff_hot the needed code does not
       reach the crossed bits, so it is not seen there.
   * - R-7
     - On a supply held at 1.62 V, ready stayed low in 2 of 60 samples (ss and tt, -40 C,
       low passives).
     - blocks calibration
     - MGN mirrors a strong-inversion diode, and MGP is wider.
     - The ready_hold rows in signoff/niktailcal_ready.toml.
   * - R-8
     - The datasheet's restore item had talarm raised with load; that edge comes while the
       power-on reset holds and is cleared, so no pass ran.
     - leaves a stale code
     - talarm raised once done rises.
     - recal bench (alarm after done).

Crossings
---------

Before the corners counted as closed, the shortest bench of each block and the two
whole-circuit benches were run once at the crossings of the specification's ranges:
slow and cold (the ss_cold corner itself), fast and hot at low supply, and passives
against transistors. ``make crossings`` runs them from crossings/niktailcal_crossings.toml,
which CI never reads, and writes build/crossings/summary.md. The figures below come from
that command on commit 90bc87f (4.6 minutes on 8 cores), with trim_dac and replica
extracted and the rest schematic. The margins deck runs on schematics because it reads
the replica's devices by name.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - Code
     - Lane IIP3
     - Calibration
     - Start-up, 1 us ramp
     - Least margin
   * - ss_cold: ss, 1.62 V, -40 C, passives high
     - 46.5
     - +2.09 dBm
     - 3.68 us
     - 0.20 us
     - 68 mV (lane cascode)
   * - ff_hot_lowv: ff, 1.62 V, 125 C, passives low
     - 7.5
     - +1.71 dBm
     - 3.60 us
     - 0.06 us
     - 76 mV (lane mirror)
   * - ss_hot_passives_low: ss, 1.62 V, 125 C, passives low
     - 6.5
     - +1.82 dBm
     - 3.69 us
     - 0.15 us
     - 85 mV (lane mirror)
   * - ff_cold_passives_high: ff, 1.62 V, -40 C, passives high
     - 51.5
     - +2.01 dBm
     - 3.63 us
     - 0.14 us
     - 100 mV (lane mirror)

Every start-up on the 100 us ramp reads 0 us, the held codes agree between the powerup and
iip3 benches, the output matching without mismatch stays under 0.001%, and the supply
current runs from 145 to 170 uA. With the typical code held (iip3_uncal) the lanes give
-0.52 dBm at ss_cold and -0.83 dBm at ff, -40 C with high passives, which is the
uncalibrated spread that the calibration removes. The first run of the same command, on
the circuit of commit cf63db2, found the failing case R-3, which was mended before these
figures were taken.

Extracted core
--------------

Lane IIP3 with trim_dac and replica extracted (capacitance only), beside the same bench on
schematics. The CI corners come from the CI run of commit 3ae361a and the crossings from
``make crossings`` on commit 90bc87f. The schematic column comes from
``signoff sim crossings/niktailcal_crossings.toml iip3 --corner CORNER --schematic`` on
commit 3ae361a, whose circuit is that of 90bc87f.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Extracted
     - Schematic
     - Held code, extracted / schematic
   * - tt
     - +1.97 dBm
     - +1.97 dBm
     - 22.5 / 22.5
   * - ss_cold
     - +2.09 dBm
     - +2.09 dBm
     - 46.5 / 46.5
   * - ff_hot
     - +1.78 dBm
     - +1.64 dBm
     - 8 / 7.5
   * - ff, 125 C, 1.62 V, passives low
     - +1.71 dBm
     - +1.71 dBm
     - 7.5 / 7.5
   * - ss, 125 C, 1.62 V, passives low
     - +1.82 dBm
     - +1.82 dBm
     - 6.5 / 6.5
   * - ff, -40 C, 1.62 V, passives high
     - +2.01 dBm
     - +2.01 dBm
     - 51.5 / 51.5

The extraction moves nothing but one decision at ff_hot, where the closest decision lies
0.17 mV from the trip point (R-4) and the held code goes from 7.5 to 8. A higher code gives
more lane current, so that case reads higher. Wire resistance is not extracted, so these
figures say nothing about a common resistance in the tap sections (R-1).


Built core and background recalibration
---------------------------------------

The landed core (trim_dac and replica drawn) was read as a whole by one reviewer with no
part in it, who ran four single-corner benches (the D-cases). The plan for the background
recalibration and the supply dips was then reviewed by reading (the B-cases). Each case
below has its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D-1
     - A supply dip to 1.30 V cleared the code: ready fell at 1.35 V at ss_cold, and with the
       clock stopped the lanes stayed at 13.2 uA instead of 115.4 uA. With the clock
       running they swept through code 32 and the trial codes for 3.7 us.
     - blocks the lanes after a dip
     - A power-on reset in bias_ref alone clears the code. ready low freezes the logic and
       keeps the code, and ready returning with a valid code starts a background pass.
     - The dip bench (benches/dip.sp) with its project rows at every CI corner: a dip to 1.30 V
       with the clock running and with it stopped keeps the code, and the lanes are back
       within 10% 1 us after vdd returns above 1.62 V. CI run of commit fbccd48: the code
       is unchanged at every corner in both cases, and the worst lane is 0.080% from its held
       current (ss_cold, clock running).
   * - D-2
     - With the code held from a power-up at 27 C the lanes read -0.28 dBm at tt and -40 C
       and -0.31 dBm at ss and -40 C; from 125 C, -1.77 dBm at ss and -40 C. Cooling after
       calibration is the failing direction.
     - blocks the temperature range in use
     - A background pass on a temperature alarm (talarm), while the lanes carry data. The
       datasheet states the failing direction.
     - The recal bench (benches/recal.sp): a code held at 27 C is restored at the corner's
       temperature and a pass runs on talarm. Its rows judge the after-pass IIP3, the code
       against a fresh power-up, the pass time, the step and the switching peak at every CI
       corner and over ten mismatch samples. CI run of commit fbccd48 (extracted trim_dac
       and replica): with the code from 27 C frozen the lanes read -0.32 dBm at ss_cold and
       the pass takes them to +2.07 dBm; the worst after-pass IIP3 is +1.92 dBm (ff_hot) and
       +1.94 dBm over the samples, the code lies within 0.5 LSB of a fresh power-up's, the
       longest pass takes 18.4 us (ss_cold, 46 steps).
   * - D-3
     - The noise and match benches ran code 32 at every corner, where the held codes are
       22.5 (tt), 46.5 (ss_cold) and 8.5 (ff_hot).
     - misstates two figures
     - Both benches now hold the code that a search in the same deck holds.
     - The noise and match benches search in the same deck and print the held code; the rows
       noise (stretch) and output_match judge that code. CI run of commit fbccd48: noise 0.169% at
       ss_cold (code 46.5), 0.182% at tt (22.5) and 0.198% at ff_hot (8.5), against 0.185%,
       0.169% and 0.144% at code 32 before; output_match 1.77% worst over 30 samples, whose
       searches held 21.5 to 25.
   * - D-4
     - With vdd off, vcalp and vcaln reach the p+ diffusions of the replica's PMOS swap
       switches, whose n-well is vdd, and forward-bias into it through the 1 kohm sources.
     - reliability, power sequence
     - The datasheet states the power sequence, and the current through the wells in that
       case is measured.
     - benches/unpowered.sp, a run with vdd held at 0 V and the calibration inputs applied
       through 1 kohm (no row). With the calibration inputs at their normal levels, 676 uA
       leaves through the vdd pin at tt (378 uA from vcalp and 298 uA from vcaln), 534 uA at
       ss_cold and 905 uA at ff_hot (``signoff sim signoff/niktailcal.toml unpowered``,
       schematic, run when the bench was added in commit 12d8afe; the replica and its swap
       switches have not changed since). The datasheet states the power sequence.
   * - D-5
     - The comparator's pair drains rise about 0.65 V above vdd at the clock edge, which
       forward-biases the reset pfets' drain junctions.
     - reliability
     - Release the drain reset after the tail turns on, or add node capacitance, then draw
       the comparator so that its nodes carry their real load.
     - Open. strongarm is unchanged and still schematic; it stays in signoff/pending
       (strongarm_drain_overshoot) until the comparator is mended and drawn.
   * - B-1
     - A pass that stopped at the first split decision left the offset in (the first-search
       spread), and on nominal devices the code toggled until the step cap.
     - risks recal_iip3 over mismatch
     - The pass walks until each swap state's decision flips and holds the rounded mean of
       the two flip codes; the step cap is an error (range_err).
     - logic_bench (the Verilator testbench follows 611 passes over targets, restored codes and
       seeded offsets and noise, and checks each held code against the rounded mean of the
       flip codes it works out itself), the planted fault
       tests/faults/pass_whole_lsb_step.patch, which logic_bench catches, and the recal rows
       over ten mismatch samples. CI run of commit fbccd48: logic_bench 0 failures,
       the fault fails it, and over the ten samples the pass lands on the fresh code or half an
       LSB above it, with after-pass IIP3 from +1.94 to +2.12 dBm.
   * - B-2
     - A hard switch in the replica's branch would move about 10% of every lane's current for
       5 to 10 ns at each pass's start and end.
     - disturbs the lanes
     - A drain-side NMOS switch in dist_mirror whose gate ramps over about 1 us from a
       current-starved driver.
     - The project rows replica_switch_on and replica_switch_off (benches/replica_switch.sp,
       core at code 22.5, done high) and recal_switch at every CI corner and over the mismatch
       run. CI run of commit fbccd48: replica_switch
       0.12% on and 0.08% off at ss_cold (0.068% and 0.062% at tt), recal_switch 0.12% worst
       over the corners and 0.093% over the samples. The first switch, with a 1.2 us turn-on
       in every mode, moved the lanes 0.33% at ss_cold.
   * - B-3
     - A power-on reset set by one device threshold spreads from 0.86 to 1.15 V and meets the
       1.30 V dip level at ss_cold; a runt reset could clear some flops and not others.
     - risks the dip rows
     - Trip between 0.9 and 1.2 V at every corner, crossing and sample, with hysteresis and a
       stretched pulse that clears the code and the valid flag together.
     - The por bench's rows (por_trip_rise, por_trip_fall, at every CI corner and over 30
       mismatch samples), ``make crossings`` for the crossings, and the dip bench's rows for a
       dip below the trip (a clean search within 5 us) and one ending at the trip (never
       another code with done high). CI run of commit fbccd48: rising trip 1.055 V at tt,
       1.125 V at ss_cold and 0.977 V at ff_hot, falling 0.988, 1.055 and 0.923 V; over 30
       samples 1.031 to 1.076 V rising and 0.969 to 1.005 V falling. The passive crossings
       gave 0.974 and 0.925 V (ff, 125 C, 1.62 V), 1.171 and 1.099 V (ss, 125 C, low
       passives) and 0.989 and 0.932 V (ff, -40 C, high passives) in
       ``signoff sim crossings/niktailcal_crossings.toml por`` on commit 12d8afe, whose
       detector is that of this release. The dip to 0.80 V gave a clean search at every corner, complete 4.03 to
       4.46 us after vdd was back at 1.62 V on the first power-up's code, and the dip ending
       20 mV above the sampled trip reset the logic and searched cleanly at every corner.
   * - B-4
     - A host that stopped the clock after done would never see an alarm pass its
       synchroniser, so no pass would run.
     - loses an alarm
     - talarm's edge sets a pending flag asynchronously and busy rises from it; the host runs
       the clock and the calibration differential while busy is high.
     - logic_bench (alarms at every state and at six offsets within a cycle, one-cycle pulses,
       a held level, a second alarm during a pass, and an alarm with the clock stopped, which
       must raise busy at once and run its pass once the clock restarts), and the dip bench's
       stopped-clock case.
   * - B-5
     - At the 31.5 to 32 step every code bit changes, so a late comparator output resolved
       differently in each flop could load any mix of bits and hold it with done high.
     - risks a wrong held code
     - The comparator's output passes two flops before any state uses it, and the code
       moves one cycle after its decision is registered.
     - logic_bench, whose comparator model changes its decision inside the sampling window
       and checks that every code change of a pass is one half-LSB and that no code holds a
       mix of bits.

Background recalibration as built, and CI cost
----------------------------------------------

The landed core with its background pass (commit 817077b) was read as a designer reads it,
with the pass records of a clean-clone CI run (the E-cases). The plan for cheaper benches and
for mending the blocks was then reviewed by reading (the F-cases). Each case below has its fix
and the test or run that covers it. Here they gained their rows, and the section below
records how D-5, E-2 and F-2 were closed and where E-1, F-1 and F-4 stand.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E-1
     - At every pass step where several code lines switch (15.5 to 16, 23.5 to 24, 31.5 to
       32, and back) the kit buffers switch with skew, the DAC's current passes through an
       unintended code for a few ns, and the lanes follow for about 10 ns. The step row
       judges settled currents, so it does not see this.
     - disturbs the lanes
     - Keep the DAC's switching out of the lanes (next piece of work). niktailcal/recal.py
       measures the largest excursion of any lane beyond the settled levels on either side
       of each step, and the rows recal_glitch and recal_glitch_mismatch hold it to 0.5%.
     - The recal bench's pass record, every CI corner and the mismatch run; tests in
       tests/test_recal.py (a clean staircase reads 0, a known 10 ns dip or lift reads its
       height). CI run of commit cfaef80: 0.22% at tt,
       7.71% at ss_cold (31.5 to 32) and 6.81% at ff_hot (16 to 15.5), up to 3.20% over
       the samples (sample 3). Both rows are listed in signoff/pending.
   * - E-2
     - The charge that the replica's branch releases as it turns on does not scale with the
       code, so relative to the lane current the disturbance grows at low codes, which the
       switching rows (code 22.5 and the code held from 27 C) did not reach.
     - disturbs the lanes
     - The replica_switch rows run at the code that a search in the same deck holds and,
       through ``hold_code``, at 6.5 and 51.5, the ends of the range that the crossings hold.
       The cancellation or the ramp is sized for the low end in the next piece of work.
     - replica_switch_on, replica_switch_off and the rows ``*_code_ends`` at every CI corner.
       CI run of commit cfaef80: at the searched codes
       (22.5, 46.5 and 8.5) at most 0.093% on and 0.062% off; at code 6.5 0.168%, 0.236%
       and 0.103% on (tt, ss_cold, ff_hot), so replica_switch_on_code_ends misses at ss_cold
       and is listed; at 51.5 at most 0.089%.
   * - E-3
     - The clean-clone CI run took 280 CPU-minutes (44 minutes on 8 cores), where CI's
       limit is 120 minutes and a later machine may have 2 cores.
     - CI cannot land on 2 cores
     - At most 120 CPU-minutes of simulation and no run over 4 minutes, every row, corner,
       sample and fault unchanged. The whole-circuit decks now stop once their figures are
       read, stop the clock where no row judges it, and restore a held code through load
       where a record needs a fresh transient; each changed deck was shown equal before and
       after (design notes, CI cost).
     - doc/ci_cost.md, written by ``make cost`` from the run folders of each CI run. The
       clean-clone CI run of commit 3c2c229 took 234.8 CPU-minutes (35.0 minutes on 8 cores),
       and its longest run 9.47 minutes (the powerup bench's 100 us ramp; recal at ss_cold
       and ff_hot up to 8.4). The same decks took 199.1 CPU-minutes, longest 7.71, in the
       run of commit cfaef80, since wall times move with the machine's load. The budget is not met, because about 100 runs each search at
       power-up and the searches are left as they were (one decision at ff_hot lies
       0.24 mV from the trip and follows any change of the time steps); it stays listed
       (ci_time), and the attempts are in the design notes (CI cost).
   * - E-4
     - The datasheet asked the host to raise talarm "when the die temperature has moved",
       which an integrator cannot turn into a threshold.
     - blocks the temperature range in use
     - ``make talarm`` runs the recal deck's frozen-code IIP3 with codes held from 27 C and
       125 C at 0, -20 and -40 C (and at 100, 75 and 50 C for the code from 125 C), for tt,
       ss and ff at 1.62 V, and the datasheet's host duties state the largest fall.
     - doc/talarm.md (``make talarm``, 27 runs on the recal deck of commit cfaef80, extracted
       trim_dac and replica): with a code held from 27 C the lanes keep +1 dBm for a fall of
       about 27 C (ss), 29 C (tt) and 30 C (ff), with one held from 125 C for about 33 to
       37 C, interpolated between measured falls. The datasheet asks the host to raise talarm
       before a fall of 25 C, where every measured point keeps +1.01 dBm or more.
   * - F-1
     - A filter on the lanes' gate line hangs its capacitor on iin, where the replica's
       mirror units sit, so a trial step arrives in two parts and about 7% of it is still
       missing at the decision at ss_cold.
     - risks the held code
     - E-1 is mended at the DAC, so that nothing loads iin; a filter stays only where the
       settle bench shows its slow part below 0.05 LSB at the decision.
     - Open until the next piece of work, with the settle bench at ss_cold and ff_hot and the
       recal code rows.
   * - F-2
     - The switch's ramp currents are copied from iin, so at code 6.5 the turn-on and
       turn-off take about twice as long, the old bench's fixed windows cut the ramps short,
       and the pass's 6 us wait is shorter than the turn-on.
     - risks a decision on a replica still turning on
     - The replica_switch bench places each edge from the measured gate crossing
       (``stop when``), a ramp that does not finish within 20 us prints no figure, and the
       bench prints the turn-on time beside the 6 us wait (``switch_turn_on_us``,
       ``pass_wait_us``). The ramp or the wait is sized in the next piece of work.
     - The replica_switch rows at every CI corner and code. CI run of commit cfaef80:
       ``switch_turn_on_us`` 3.87 us at tt (22.5), 2.26 us at ss_cold (46.5) and 6.51 us at
       ff_hot (8.5), 6.63, 5.32 and 7.08 us at code 6.5 and 2.14 to 2.81 us at 51.5, against
       the 6 us wait. Every ramp finished inside its window. The waits longer than 6 us stay
       listed with replica_switch_on_code_ends.
   * - F-3
     - A pass recorded at a coarser step limit would under-resolve a 10 ns glitch.
     - misstates a figure
     - The pass keeps its 2 ns limit, and the recal deck's before-and-after table carries the
       glitch and switching figures against a run at 0.5 ns.
     - The design notes' recal table: at tt, ss_cold, ff_hot and sample 3 (the largest glitch
       of ten) the new deck reads the old deck's glitch and switching figures exactly. With
       the pass at 0.5 ns the glitch reads 0.25, 6.01, 6.91 and 3.45%, against 0.22, 7.71,
       6.81 and 3.20% at 2 ns, so the figure is not converged at 2 ns to better than about
       1.7 points.
   * - F-4
     - The logic changes every code bit in one event through one bridge, so matched code-line
       drivers would be judged without the skew of real flops.
     - hides E-1's cause
     - A register of identical kit flops clocked from one buffer between the logic and the
       code-line drivers (next piece of work).
     - Open until the next piece of work, with the glitch rows on that core.
   * - F-5
     - sar_ctrl restores code_in whenever load is high when ready first rises after a power-on
       reset, so a host that leaves load high through a deep dip gets the stored code back
       with done high and no pass.
     - risks a stale code after a dip
     - The datasheet states the protocol: load is a pulse that the host drops once done
       rises, and a host that restores at another temperature than the stored code's raises
       talarm once done has risen after the restore. A talarm edge while the power-on reset
       holds is not kept. Every deck that restores drives load as a window closed before any
       dip.
     - The dip bench's case E, a dip to 0.80 V with load held high and code_in 4 LSB above the
       searched code. CI run of commit 5af37f1: at every corner the stored code came back
       with done high, no search and no pass, 0.009 to 0.079 us after vdd was back at
       1.62 V. Before the supply-good mend of R-7 a pass followed at tt, because ready fell
       once more after the dip (CI run of commit cfaef80).

Mended comparator and replica switch
------------------------------------

The comparator's drains, the replica switch and the carry glitch were taken up together.
The comparator and the switch are mended in the circuit. The carry glitch is not: the one
design that reduced it (a code register with complement lines and a redrawn trim_dac) cut it
to about a third but tripled the CPU time of every whole-circuit run, so it was left out, and
its rows stay listed.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Id
     - Now
     - Fix
     - Covered by
   * - D-5
     - Closed on the schematic with estimated wire loads. The pair drains peak 0.110 V
       (tt), 0.095 V (ss_cold) and 0.143 V (ff_hot) above vdd (CI run of commit f5e83bc),
       against 0.634, 0.486 and 0.721 V before.
     - A 3/2 NMOS gate on each drain and 0.42/0.5 drain reset pfets (were 0.42/2), which
       recharge the drains in about 25 ns. The input pair went from 16/1 to 24/1 for the
       offset, which now reads 1.74 mV over 30 samples (2.61 mV before, fixture at a
       0.25 ns step).
     - benches/comparator.sp in the calibration fixture and the rows
       comparator_drain_overshoot (at most 0.3 V), comparator_resolve (at most 10 ns at
       0.5 mV, 4.26 ns at ss_cold) and comparator_decisions at every CI corner. The row on
       the extracted comparator comes when strongarm is drawn.
   * - E-1
     - Open. 7.79% at ss_cold, 6.89% at ff_hot and up to 3.95% over the samples against
       0.5% (CI run of commit f5e83bc).
       A register with complement lines, a dump sink and equal line loads in trim_dac gave
       2.61% and 2.75% on the recal bench (extracted redrawn trim_dac), at three times the
       CPU time.
     - Not in the circuit. The attempts and the next candidates are in the design notes
       (Carry glitch).
     - recal_glitch and recal_glitch_mismatch, listed in signoff/pending.
   * - E-2
     - Closed. The switching rows hold at codes 6.5, the searched code and 51.5 at every CI
       corner, at most 0.093% on and 0.109% off (ff_hot, CI run of commit f5e83bc), against
       0.236% at ss_cold and code 6.5 before. The recal bench reads at most 0.109%, and
       0.114% over the mismatch run.
     - The switch's ramp bias comes from the reference (vbp), and a 50 fF Miller capacitor
       holds its gate on a plateau where the replica turns on, so its release and the
       cancellation run slowly there.
     - replica_switch_on, replica_switch_off and the ``*_code_ends`` rows.
   * - F-1
     - Nothing loads iin: no filter was added, and the switch driver's bias device left
       iin. The settling error at the decision fell from 0.174 to 0.025 mV at ff_hot and
       from 0.206 to 0.146 mV at ss_cold (settle bench, table below).
     - No filter on the lanes' gate line.
     - The settle bench in ``make crossings``.
   * - F-2
     - Closed. The switch gate reaches 90% 3.16 to 3.73 us after rep_en at every corner and
       code (CI run of commit f5e83bc), against the 6 us that the pass waits (6.5 to 7.1 us
       at the low codes before).
     - As E-2. The ramp no longer follows the code.
     - ``switch_turn_on_us`` beside ``pass_wait_us`` in the replica_switch bench.
   * - F-4
     - Open with E-1. The register was built in the attempt above, and the iip3 bench with
       every block schematic took 405 s at tt against 150 s without it.
     - Not in the circuit.
     - The glitch rows, once a register is in the core.

The comparator change moves the held code at tt. Its kick into the replica's sense nodes
shifts the trip by +0.63% of the tail current in both swap states (+0.23% before, trip deck
at tt), which the swapped search does not cancel, and two decisions that lie 0.39 mV from
the trip reverse: tt now holds 23.5 where it held 22.5. The same deck gives +1.41% at ff_hot
and +0.03% at ss_cold. At ff_hot the flip then fell outside the deck's ramp of 1% either side
of the DC trip, and the model bench stopped in the first CI run of the change (commit
f55ca2b); the ramp now spans 2% either side at the same 0.2% a decision. At ss_cold the iip3 bench's search
under the trapezoidal rule at a 1 ns step limit decided two 1.09 mV inputs wrongly (45.5);
the search now runs under gear, as the other whole-circuit searches do, and holds 46.5.

Margins after the mends
~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` now runs the settle and noise benches too, and the margins bench prints
the lane-to-replica current ratio (five lane units over four replica units, read during the
search). Before: the command on the circuit of commit 8ad85cb. After: the same command on
commit f55ca2b. trim_dac and replica are extracted, the other blocks schematic, and the
margins bench runs on schematics. Each cell gives before / after.

.. list-table::
   :header-rows: 1
   :widths: 22 13 15 15 13 12 10

   * - Corner
     - Held code
     - Lane IIP3 (dBm)
     - Closest decision (mV)
     - Settling error (mV)
     - Noise (%)
     - Lane to replica
   * - tt
     - 22.5 / 23.5
     - 1.968 / 2.139
     - 0.393 / 0.393
     - 0.081 / 0.069
     - 0.182 / 0.181
     - 1.250 / 1.250
   * - ss_cold
     - 46.5 / 46.5
     - 2.085 / 2.086
     - 1.093 / 1.094
     - 0.206 / 0.146
     - 0.169 / 0.169
     - 1.247 / 1.247
   * - ff_hot
     - 8 / 8.5
     - 1.776 / 1.946
     - 0.235 / 0.236
     - 0.174 / 0.025
     - 0.198 / 0.198
     - 1.252 / 1.252
   * - ff, 125 C, 1.62 V
     - 7.5 / 8
     - 1.706 / 1.858
     - 0.546 / 0.545
     - 0.025 / 0.026
     - 0.200 / 0.199
     - 1.252 / 1.252
   * - ss, 125 C, passives low
     - 6.5 / 6.5
     - 1.816 / 1.818
     - 1.165 / 1.166
     - 0.058 / 0.031
     - 0.204 / 0.204
     - 1.244 / 1.244
   * - ff, -40 C, passives high
     - 51.5 / 51.5
     - 2.008 / 2.010
     - 0.590 / 0.591
     - 0.307 / 0.295
     - 0.167 / 0.167
     - 1.253 / 1.253

The held code is the iip3 bench's, and the noise is taken at the code that the noise bench's
own search holds (23.5 at tt after the change). The closest decision is the settle bench's
smallest comparator input over the twelve decisions of both searches, and the settling error
its largest difference between the input at the 20 MHz clock and at 5 MHz, with the same
twelve trial codes in every run. The settling error above 0.1 mV at ss_cold and at ff,
-40 C with high passives comes from the first decisions of a search, 9 to 30 mV from the
trip; the decisions within 2 mV of the trip settle to within 0.026 mV. Every calibration
finished within 4.24 us of the supply reaching 1.62 V, and every device margin kept at least
68 mV (the lane cascodes at ss_cold), unchanged by the mends.
