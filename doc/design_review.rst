Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand (headroom, range, start-up, the logic's sequences and the CPU time
of the longest runs). A second reading of the plan against the specification added the
R-cases at the end. Each case below has its fix and the test or run that covers it.
Results quoted here name their run, and all of them come from schematic simulations.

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
     - iip3 and powerup at ss_cold in CI. Device margins: ``signoff sim signoff/niktailcal.toml margins --schematic --corner ss_cold`` (schematic,
       on the circuit of commit 8bd12b1, which the later commits keep) gives Vds - Vdsat of 0.411 V (high-current side) and 0.892 V on the replica pair, and
       0.851 V on the lane pair. The crossings run is not built yet (signoff/pending).
   * - DR-2
     - At -10 dBm per tone the two tones peak at sqrt(2) x 200 mV and fully steer the pair,
       so a square-law pair at exactly 200 mV reads +1.86 dBm, not +3.3 dBm.
     - risks iip3 and the spread
     - Budgets use the large-signal figure; the lane-to-replica ratio k is the lever. With
       k = 1 the typical run gave +0.96 dBm, so dist_mirror now has k = 5:4.
     - ``tests/test_iip3.py::test_square_law_pair_at_test_level`` (+1.86 dBm) and the iip3 rows:
       +1.63 dBm worst over the corners (ff_hot) and +1.92 dBm worst over ten mismatch
       samples, spread 0.48 dB (CI run of commit 04b7bb9).
   * - DR-3
     - The search keeps the largest code below target, so the residual always lies in
       [-1, 0) LSB, up to -0.5 dB of IIP3 at ff_hot.
     - risks iip3
     - Half-LSB cell dh; the logic holds (code1 + code2 + 1) / 2 in half-LSB steps.
     - The held code printed by iip3 and powerup (it ends in .5 when dh is set). The
       logic's self-checking bench over every target is not built yet (signoff/pending).
   * - DR-4
     - Six bits cannot cover a code span of 7 at an 8% LSB.
     - blocks iip3 at ss_cold
     - Beta multiplier in weak to moderate inversion; the needed code was measured at the
       corners and crossings before the DAC was sized, which gave c0 = 6 rather than 12.
     - The code printed by powerup and iip3 at every CI corner. Held codes 22.5 at tt, 46.5
       at ss_cold and 7.5 at ff_hot (iip3 bench, CI run of commit 04b7bb9), so 7.5 codes
       spare below and 16.5 above. The measured span of needed current over I_lsb was
       4.05 between ss_cold and ff_hot (block decks made while sizing, not kept). I_lsb is at most 7% of the least needed current, at ff_hot.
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
     - iip3_mismatch and the spread goal in CI. The model's first-search spread is not built
       yet (signoff/pending).
   * - DR-7
     - With VCM = 1.20 V the lane tail node at ss_cold sits at the mirror's compliance.
     - risks iip3 at ss_cold
     - VCM = 1.30 V; mirror compliance 0.30 V with 50 mV spare.
     - iip3 at ss_cold in CI. Mirror margins: the same margins command (also at ff_hot)
       gives 49 mV on the lane mirror devices and 125 mV
       on their cascodes at ss_cold, and 217 mV and 45 mV at ff_hot (lane tail at 0.52 V).
       vbnc follows the reference rather than the held code, so these two margins trade
       against each other (doc/design_notes.md).
   * - DR-8
     - Whole-circuit runs that power up and search would take the CI time past its aim.
     - risks the 30-minute aim
     - 1 us two-tone record, iip3_uncal and match with a code from the bench, slow ramp at
       tt only.
     - The CI time recorded in the README. A 1 us-ramp whole-circuit run at tt took 35 to 40
       CPU seconds alone (iip3 and powerup decks run by hand under /usr/bin/time, schematic). The 100 us-ramp powerup run took 8.2 minutes of
       wall time in the CI run of commit 04b7bb9 and sets its length.
   * - R-1
     - The iip3 row holds on the extracted core, but a schematic run of kind models judges
       it, and no run puts drawn trim_dac and replica into the whole circuit. A common
       wiring resistance in the tap sections of both strings would move the trip point
       without any check seeing it.
     - blocks the iip3 row's meaning
     - A configuration of kind analog that runs iip3 at the three corners on the whole
       circuit with extracted trim_dac and replica, to come with the layouts.
     - Not built yet: listed in signoff/pending with the layouts.
   * - R-2
     - The start-up figure read zero whenever the reference was flat before vdd reached
       1.62 V, which a reference stuck in its zero state also is.
     - hides a dead reference
     - startup counts a run as started only once ready is high and the reference current
       stays within 2% of its final value, and that final value is at least half of its
       tt value. Otherwise it prints 1000 us and fails.
     - startup at every corner with 1 us and 100 us ramps. CI run of commit 04b7bb9,
       schematic: worst 0.51 us at ss_cold on the 1 us ramp; 0 us on every 100 us ramp, each
       with the reference at 16.7 to 31.4 uA (DAC at code 32), above the 11 uA floor.
