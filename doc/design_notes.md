# Design notes

Failures met while designing the blocks and the benches, each with its cause and fix. Figures are from schematic simulations in ngspice unless a note says otherwise.

## dist_mirror

**Overshoot and slow settling of the up-step at ff_hot.** A code step from 0 to 32 took 75 to 120 ns to settle to 0.5%, with overshoot. The cascodes' Cgs kicked vbnc on every step while the mirror devices sat close to triode at ff_hot. We added 2.5 pF of MOS decoupling on vbnc and raised the mirror devices' drain voltage (next note). The step now settles in 51 ns.

**Cascode margin at ss_cold.** With the lane tail at 0.371 V the cascodes had only 43 to 47 mV of Vds - Vdsat, whatever their width. That margin is set by vbnc less the cascode threshold. The vbnc diode in bias_ref went from 0.5/2 to 0.7/2 (same 4 uA at tt), which lowers vbnc, and the cascodes went to 16/0.5, which keeps the mirror devices' drains near 0.2 V.

**Down-step settling with long mirror devices.** With L of 1.25 um or more, the gate line settled in 110 to 150 ns after a step to the lowest code current, against the 150 ns that the search allows a bit. The mirror devices are 8/1 instead, which costs matching (sigma 0.79% per output instead of about 0.63%).

## Benches

**Comparisons in control blocks.** `if tdone < 5u` in a `.control` block failed with "ambiguous output redirect", because ngspice reads `<` and `>` there as redirections. The decks use `lt` and `gt`.

**Vectors after `linearize`.** `linearize` makes a new current plot, so the calibration flag measured on the transient was no longer found. The decks now test the flag first and linearize and write the record inside that branch.

**Floating mirror outputs in the drift bench.** With only one lane fixture on the whole circuit, the three unloaded outputs left singular nodes and the first operating point failed. Every bench now loads all four lane outputs.

## replica and strongarm together

**Wrong decisions from kickback.** The first whole-circuit run at tt (stand-in reference and DAC) held code 12.5 where 32.5 was right, and decisions 20 mV from the trip point came out wrong. The StrongARM's evaluation kicked both inputs down by 250 to 300 mV, and the two inputs recovered at different rates because the tap is fed through 8 string units (2.9 kohm) and the opposite drain through 23 (8.3 kohm). The differential part of the kick reached 30 mV and reversed the input during the decision. We now read each tap through the 15 further units it lacks, so both comparator inputs see 23 units, and put about 0.55 pF of NMOS gate on each input. The kick is now about 130 mV and common to both inputs, and the same run holds 32.5 with every decision on the right side.
