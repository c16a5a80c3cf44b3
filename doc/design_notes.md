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

## Whole circuit

**IIP3 margin at ff_hot with k = 1.** With the lanes at the replica's current the iip3 bench gave +1.40 dBm at tt, +1.64 dBm at ss_cold and +0.89 dBm at ff_hot. At -10 dBm per tone the pair fully steers, so a square-law pair at exactly 200 mV reads only +1.86 dBm, and the real device reads lower. We used the planned lever: each lane output of dist_mirror has five units against the replica's four (k = 5:4), which puts the lanes near 224 mV of overdrive. The same bench then gives +2.60, +2.93 and +1.96 dBm. The lane fixture's loads went from l = 17.4 to 14.5 um to keep the 0.15 V drop at the new current.

**Mirror devices near triode at ss_cold.** The margins bench (`signoff sim signoff/niktailcal.toml margins --schematic`) showed the mirror devices of dist_mirror at only 12 mV of Vds - Vdsat at ss_cold. vbnc's diode current follows the reference, while the mirror current follows the held code, which is highest at ss_cold, so vbnc came out low exactly where the mirror carries most. A 0.42/2 diode fixed ss_cold but left the cascodes at 0 mV at ff_hot. The diode is now 0.52/2, which leaves 49 mV on the mirror devices at ss_cold and 45 mV on the lane cascodes at ff_hot. A cascode bias that follows the mirror current would remove this trade.

**Trapezoidal ringing on settled currents.** The startup bench failed at ss_cold on the 1 us ramp although the reference had started: the sensed DAC current alternated between 16.27 and 17.18 uA on successive 10 ns steps, so the run never looked settled. That is trapezoidal integration ringing, not the circuit. The decks that measure settled bias currents (startup, powerup, linereg, match, drift) use Gear integration; the two-tone decks keep the trapezoidal rule.

**Unpowered copy loading the calibration inputs.** The drift bench keeps a second core unpowered while the first one calibrates. Its swap switches' junctions clamped vcalp and vcaln through their 1 kohm sources, and the first core calibrated to code 0.5. The copy now has its own calibration inputs.

**Negative calibration time on the slow ramp.** On the 100 us ramp at tt, ready rises near 1.51 V and the search finishes 2.5 us before vdd reaches 1.62 V, with the same code (22.5) as on the 1 us ramp. The powerup bench printed -2.47 us. A search that completes before 1.62 V now counts as complete at 1.62 V (0 us), and the deck says so in its log.

**Run time.** The first whole-circuit runs took 5.3 CPU minutes for 7 us. ngspice lowers trtol to 1 when XSPICE devices are present, and the matrix solve used Sparse 1.3. With `.options klu xtrtol=7`, and a 5 ns maximum step where no tone is recorded, the same powerup run takes 38 CPU seconds with identical figures (code 22.5, 3.68 us, 135.2 uA at tt). The two-tone record keeps a 1 ns step: 2 ns moved IIP3 by 0.014 dB.

**Code at ff_hot differs by one LSB between benches.** At ff_hot the iip3 bench holds 7.5 and the powerup bench 8.5. Applying the tones only after calibration did not change the iip3 bench's code, so the tones are not the cause. The two decks integrate differently (trapezoidal with a 1 ns step, Gear with 5 ns), and at ff_hot the replica moves the comparator input by only 0.4 mV per percent of tail current, so one decision lies within the comparator's resolution of a code boundary. The iip3 bench measured +1.96 dBm at 7.5, and a higher code gives more lane current and so a higher IIP3. The error model, when built, should carry the comparator's resolution at ff_hot.
