# niktailcal datasheet

niktailcal is a self-calibrating tail-bias generator for the four CTLE input pairs of a PAM4 receive path, in SKY130 (sky130A) at transistor level. At power-up it trims a replica of the lane pair until the replica runs at 200 mV of overdrive, and then sinks that current, scaled by 5:4, from the common sources of the four lane pairs. Lane IIP3 then stays at or above +1 dBm over process, a 1.62 to 1.98 V supply and -40 to 125 C.

The trim reads the pair's large-signal law. The replica's gates sit 100 mV apart around the lanes' 1.30 V common mode, and a square-law pair at 200 mV of overdrive splits its tail 2.877 to 1 there. Both replica drains carry identical 23-unit res_high_po strings with a tap 8 units down, so the high side's tap and the low side's drain sit at the same voltage exactly at a 23:8 split. A StrongARM comparator reads those two nodes, and a 6-bit successive-approximation search sets the DAC code. The search runs twice, the second time with the replica's gates and the comparator's inputs swapped, and the rounded mean of the two codes is held in half-LSB steps. This cancels the pair's offset, the load mismatch and the comparator's offset to first order.

## Block diagram

```
 vdd --+------------------+
       | bias_ref         |--vbp, vbpc--> trim_dac --iout--> dist_mirror ==> itail0..3 (lanes, 5 units each)
       | beta multiplier, |                  ^ code, half   own cascode bias
       | start-up, ready  |                  |                  +--> itail_rep (replica, 4 units)
       +--------+---------+                  |                  |
                | ready                      |                  v
                v                            |   vcalp --x-- replica pair, 23-unit strings, taps at 8
     clk --> sar_ctrl ---- code, half, swap -+   vcaln --x--      | tap/drain pairs, swapped by swap
                ^  cmp                                            v
                +------------------------------------------ strongarm <-- clk gated by cmp_en
```

| Block | Function |
|---|---|
| bias_ref | cascoded beta multiplier (K = 8, res_high_po) with start-up, supply-good and reference-good detectors; ready is high when both are good. A power-on reset detector with hysteresis and a stretched pulse clears the logic |
| trim_dac | 6-bit binary cascoded PMOS steering DAC on a base of 6 units, plus a half-LSB cell |
| dist_mirror | cascoded NMOS mirror, 5 units to each lane and 4 to the replica, with a cascode bias that follows its input current. The replica tail's switch has a ramped gate, slow while a code is held |
| replica | the lane's input pair (4 x 2/1 nfet_01v8 a side), swap switches, 23-unit load strings with taps at 8, sense mux |
| strongarm | StrongARM latch with a NOR set-reset output latch |
| sar_ctrl | search, restore and background pass logic in SystemVerilog, 583 sky130_fd_sc_hd cells after the flow |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 20 MHz calibration clock, needed while busy is high or done is low |
| vcalp, vcaln | input | calibration differential, VCM + 50 mV and VCM - 50 mV, needed while busy is high or done is low |
| talarm | input | temperature alarm; a rising edge after the power-on reset requests a background pass (asynchronous) |
| load | input | high when ready first rises: restore code_in and half_in instead of searching |
| code_in0 to code_in5, half_in | input | the code to restore with load |
| itail0 to itail3 | output | lane tail currents, sunk from the lane pairs' common sources |
| done | output | high once a valid code is held, and through every background pass |
| busy | output | high while a search or pass runs or is pending (the host must run clk) |
| range_err | output | the last search or pass ended at a rail of the code or at the pass's step cap |
| code0 to code5, half | output | the held code (half is the half-LSB cell) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 20 | | MHz |
| Lane input common mode (VCM) | | 1.30 | | V |
| Calibration differential vcalp - vcaln | | 100 | | mV |
| Calibration source resistance, each side | | 1 | | kohm |
| Supply ramp to 1.62 V | 1 | | 100 | us |

The lanes' tail nodes must stay at or above the mirror's compliance (0.30 V at ss_cold), which a lane pair at VCM = 1.30 V gives. Every figure below was taken with each output loaded by a resistively loaded pair like the lane CTLE (benches/lib/lane_ctle.sp), fed through 50 ohm with a 50 ohm shunt on each side.

## Calibration sequence

1. The supply ramps up. The power-on reset in bias_ref holds the logic cleared until vdd passes its trip (0.92 to 1.13 V over the corners, rising above falling by about 60 mV) and for a stretch of 0.26 to 0.44 us after that (por bench, CI run of commit c726a6e). The replica tail is enabled from the end of the reset, so its switch ramps while the reference starts.
2. bias_ref starts, and ready rises once the reference is good and the supply is above the supply-good level. That level is highest at -40 C with low passives, where the nominal die raises ready at 1.539 V on a 100 us ramp (ff, and 1.537 V at tt and 1.532 V at ss), and 30 mismatch samples at each of ss and tt raise it at 1.549 V at most (ready_hold bench, schematic bias_ref, CI run of commit c726a6e).
3. sar_ctrl passes ready through two flops and waits 16 cycles (0.8 us) for the reference, DAC and mirror to settle. The DAC sits at code 32 meanwhile. If load is high at this point, the code takes code_in and half_in instead, done rises and no search runs (restore).
4. The first search runs from the MSB, five cycles a bit. A trial code is applied on a rising edge and stands for 125 ns, the comparator fires in the low half of the third cycle, and its answer passes two flops before the next trial code is applied.
5. swap rises, the logic waits 4 cycles, and the second search runs with the comparator's answer inverted.
6. The logic holds (code1 + code2 + 1) / 2 in half-LSB steps on code0 to code5 and half, raises done, lowers swap and busy, and turns the replica tail off (its switch gate falls over about 4 us). range_err rises if either search ended at code 0 or 63.

done rises 82 cycles (4.1 us) after ready. A calibration completes 4.21 to 4.24 us after the supply reaches 1.62 V on a 1 us ramp, reference start-up included. The comparator input and the code during a calibration at tt are shown below (powerup bench, 1 us supply ramp, extracted trim_dac and replica). The short spikes on the code are the skew between the code lines' buffers.

![calibration](calibration.png)

## Modes

| Mode | Entered by | Lanes see | Replica tail and comparator |
|---|---|---|---|
| power-up search | the power-on reset, then ready | the search's trial codes | on |
| restore | load high when ready first rises | code_in and half_in at once | off |
| held | the end of a search or a pass | the held code | off |
| background pass | a talarm rising edge, or ready returning with a valid code | the held code, moving one half-LSB a step | on |
| dip | ready low while a valid code is held | the held code, frozen | off |

Only the power-on reset clears the code. ready falling (a supply dip, or the reference leaving its good range) freezes the logic and keeps the code, and when ready returns a background pass checks the code. A search cut short by ready falling starts again from step 3 when ready returns.

### Background pass

A talarm rising edge sets a pending flag asynchronously, and busy rises at once, also when the clock is stopped. The host must then run clk and apply the calibration differential until busy falls. The flag passes two flops, the replica tail is turned on and the logic waits 120 cycles (6 us) for the replica to come up. While done is high the switch's gate ramps from a current taken from the reference, so its timing does not follow the code, and it pauses for 1.5 to 2 us where the replica starts to conduct, so that the lanes move by less than 0.2% as the replica turns on. It reaches 90% of the supply 3.2 to 3.7 us after rep_en rises and turns off over about 4 us at the end. The pass then walks the held code one half-LSB a step, five cycles a step, with the comparator fired once a step. In the swap-low state it walks in the direction that the first decision gives until the decision reverses, which marks that state's flip code (the highest half-LSB code that reads below target). It then sets swap, waits 4 cycles and does the same in the swap-high state from where it stands. Last, it walks one half-LSB a step to the rounded mean of the two flip codes, floor((f1 + f2 + 2) / 2) in half-LSB units, and holds it. done stays high throughout, because every code on the way lies within a few half-LSB steps of a valid code. An alarm that arrives during a search or a pass is kept and served when that ends.

The first decision of a pass comes in the cycle that starts at the 125th rising edge of clk after the talarm edge, and each half-LSB step takes 5 cycles (250 ns). A pass that would step past code 0 or 63.5, or that reaches 128 steps, ends at once with range_err high and holds the code it has. range_err clears at the next search or pass that ends normally.

A pass at ss_cold after a code held from 27 C is shown below (recal bench, CI run of commit c726a6e, extracted trim_dac and replica). The code walks up one half-LSB a step from 24.5 to the flips near 46.5 (46 steps in all) and holds 46.5, the code of a fresh power-up at -40 C. The short dip of the lane current near 16.4 us is the 31.5 to 32 step, where every code line switches and the skew between their buffers shows for about 10 ns. That excursion beyond the settled levels on either side of a step is the glitch figure, which the project holds to 0.5%. It reads 7.79% at ss_cold, 6.89% at ff_hot and up to 3.33% over the ten mismatch samples, against 0.27% at tt, where the pass crosses no carry (recal bench, CI run of commit c726a6e), so the lanes do feel the carry steps of a pass today (listed in signoff/pending).

The replica's turn-on is the same at every code. Its gate reaches 90% of the supply 3.16 to 3.73 us after rep_en rises at tt, ss_cold and ff_hot, at the searched code and with codes 6.5 and 51.5 held, well inside the 6 us that the pass waits, and the lanes move by at most 0.109% as it turns on or off (replica_switch bench with done high, extracted trim_dac and replica, CI run of commit c726a6e).

![background pass](recal_pass.png)

### Supply dips

A dip that stays above the power-on reset's trip keeps the code. ready falls once the supply drops below the supply-good level, the logic freezes, and the lanes keep the held code while the reference holds up. When ready returns, a background pass runs (if the clock runs). A dip below the trip clears the logic, and the part calibrates again as at power-up. A dip to 1.30 V leaves the lanes within 0.1% of their held current (dip bench, below).

### Host duties

- Run clk and apply the calibration differential on vcalp and vcaln whenever busy is high or done is low. clk may be stopped otherwise.
- Raise talarm before the die has cooled by 25 C since the last search or pass. Cooling is the failing direction, and the figures are in the section on background recalibration below.
- To restore a stored code at power-up, set code_in and half_in and drive load as a pulse: high from the start of the supply ramp, and low again once done has risen. If the stored code was held at another die temperature than the present one, raise talarm once done has risen after the restore, and the logic then serves it with a pass. A talarm edge while the power-on reset holds is not kept.
- Apply vcalp and vcaln only while vdd is up (power sequence, below).

## Electrical characteristics

Every figure comes from the CI run of commit c726a6e (`.ci/run` on a clean clone, which runs `make test`), read from its signoff report, spec/values.csv and run logs, unless the row names another run. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low). The mismatch runs use fixed seeds at tt. "Extracted" means that trim_dac and replica were simulated from their extracted layouts (capacitance only) while bias_ref, dist_mirror, strongarm and the kit's standard cells stayed schematic with estimated wire loads. "Model" figures come from niktailcal/model.py.

| Parameter | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|
| Lane tail current, each lane, after calibration | 60.0 (ff_hot) | 86.3 | 115.4 (ss_cold) | uA | model bench, from the block runs at the held code |
| Held code | 8.5 (ff_hot) | 23.5 | 46.5 (ss_cold) | LSB | iip3, extracted |
| Lane IIP3 after calibration, corners | +1.93 (ff_hot) | +2.14 | +2.09 (ss_cold) | dBm | iip3, extracted |
| Lane IIP3 after calibration, 10 mismatch samples, 4 lanes | +1.92 | | +2.19 | dBm | iip3, extracted |
| Lane IIP3 spread, corners and mismatch samples | | | 0.27 | dB | iip3, extracted |
| Lane IIP3 with the tt code held, corners | -0.52 (ss_cold) | +1.97 | +5.82 (ff_hot) | dBm | iip3_uncal, extracted |
| Calibration time after vdd reaches 1.62 V, 1 us ramp | 4.21 (ff_hot) | 4.24 | 4.23 (ss_cold) | us | powerup, extracted |
| Calibration time after vdd reaches 1.62 V, 100 us ramp | | 0 | | us | powerup at tt, extracted |
| Reference start-up after vdd reaches 1.62 V, 1 us ramp | 0.14 (ff_hot) | 0.27 | 0.27 (tt) | us | startup, extracted trim_dac |
| Supply current less the delivered outputs, code held, replica off | 79.1 (ss_cold) | 91.2 | 115.2 (ff_hot) | uA | powerup, extracted |
| Search logic power at 20 MHz, held (clock running) and searching | | 79.3 and 98.6 | | uW | flow bench, routed, tt Liberty |
| Worst lane from the mean of four, 30 mismatch samples | | | 1.44 | % | match at the searched code, extracted |
| Output change from 1.62 to 1.98 V, code frozen, -40 to 125 C | 0.001 (tt, 125 C) | 0.03 | 0.10 (ss_cold, -40 C) | % | linereg, extracted |
| Overdrive drift from 27 to 85 C, code frozen | 19.31 (ss_cold) | 19.43 | 19.43 (tt) | % | drift, extracted |
| Output current noise at the searched code, 10 kHz to 100 MHz, rms over DC (estimate from .noise) | 0.168 (ss_cold) | 0.180 | 0.197 (ff_hot) | % | noise, extracted |
| Residual overdrive at the held code | +0.32 (ss_cold) | +2.23 | +2.53 (ff_hot) | mV | model |

The held code at ff_hot is 8.5 in both the iip3 and the powerup bench, with one decision 0.24 mV from the trip point (settle bench), so it can move by half an LSB with the netlist. The supply current at ss_cold and ff_hot comes from the powerup run logs, and the specification states it at tt only. Add the search logic's power to the supply current while its clock runs (about 44 uA at 1.8 V when held); with the clock stopped it draws only leakage.

## Background recalibration

Each corner's recal bench powers up at 27 C, restores that code at the corner's temperature through load, runs a two-tone with the code frozen, raises talarm, and runs the two-tone again after the pass. A fresh power-up at the corner's temperature gives the code that the pass must reach. The lanes sit at their common mode during the pass, so that the current figures show the bias itself.

| Corner | Code at 27 C | IIP3, code frozen | Code after the pass | Fresh code | IIP3 after the pass | talarm to end of pass | Largest step | Switching peak |
|---|---|---|---|---|---|---|---|---|
| tt | 23.5 | +2.13 dBm | 23.5 | 23.5 | +2.13 dBm | 7.4 us | 1.90% | 0.089% |
| ss_cold | 24.5 | -0.32 dBm | 46.5 | 46.5 | +2.07 dBm | 18.4 us | 1.77% | 0.076% |
| ff_hot | 20.5 | +5.30 dBm | 8.5 | 8.5 | +1.93 dBm | 13.4 us | 3.84% | 0.109% |
| tt, 10 mismatch samples | 21 to 24.5 | +1.90 to +2.17 dBm | | | +1.95 to +2.17 dBm | 7.6 to 11.4 us | 2.79% | 0.113% |

The after-pass code lies within half an LSB of the fresh power-up's in every run, and exactly on it at every corner and in eight of the ten samples. In two samples the pass holds half an LSB above the search, because the pass rounds the mean of two half-LSB flips where the search rounds two whole-LSB codes. The frozen-code figures show the failing direction: a code held from 27 C leaves -0.32 dBm at -40 C (ss), while heating to 125 C (ff) raises the IIP3. The switching peak is the largest lane current change from rep_en rising to the first step and from rep_en falling to the end of the record, and the step is the largest change of a lane's settled current from one step to the next. The largest step is a half-LSB at the lowest code. At ff_hot the walk goes down from 20.5 to 8.5, where a half-LSB is about 3.6% of the lane current.

### When to raise talarm

A held code keeps the lane tails where the last search or pass left them, so the lanes lose IIP3 as the die cools. `make talarm` powers up at a hold temperature, restores that code at a colder die temperature and measures the lanes with the code frozen, at 1.62 V (the low end of the supply) for tt, ss and ff. doc/talarm.md holds its table.

| Process, 1.62 V | Code held from 27 C | Code held from 125 C |
|---|---|---|
| tt | about 29 C (+1.08 dBm after 27 C, +0.40 dBm after 47 C) | about 37 C (+1.25 dBm after 25 C, +0.72 dBm after 50 C) |
| ss | about 27 C (+1.01 dBm after 27 C, +0.34 dBm after 47 C) | about 33 C (+1.16 dBm after 25 C, +0.64 dBm after 50 C) |
| ff | about 30 C (+1.11 dBm after 27 C, +0.42 dBm after 47 C) | about 33 C (+1.17 dBm after 25 C, +0.65 dBm after 50 C) |

The table gives the largest fall in die temperature that keeps every lane at +1 dBm or above, interpolated linearly between the two measured falls beside it (worst lane, `make talarm` on the recal deck of commit cfaef80, extracted trim_dac and replica). Every measured fall of 25 or 27 C keeps +1.01 dBm or more.

The host must therefore raise talarm before the die has cooled by 25 C since the last search or pass, a little inside the 27 C that ss allows after a calibration at 27 C. Warming raises the IIP3 and needs no alarm for it.

## Supply dips and power-on reset

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Code change after a dip to 1.30 V, clock running | 0 | 0 | 0 | 0 |
| Worst lane 1 us after vdd is back above 1.62 V, clock running | 0.010% | 0.007% | 0.005% | 10% |
| Code change after a dip to 1.30 V, clock stopped | 0 | 0 | 0 | 0 |
| Worst lane 1 us after vdd is back above 1.62 V, clock stopped | 0.0002% | 0.0003% | 0.0009% | 10% |
| Dip to 0.80 V: calibration complete after vdd is back at 1.62 V | 3.96 us | 4.03 us | 3.98 us | 5 us |
| Dip to 0.80 V: code against the first power-up's | 0 | 0 | 0 | 0.5 LSB |
| Trip sampled on the 0.25 V/us fall of the deep dip | 0.941 V | 1.001 V | 0.886 V | |
| Dip ending 20 mV above that trip: another code held with done high | 0 (reset and clean search) | 0 (reset and clean search) | 0 (reset and clean search) | 0 |
| Power-on reset trip, rising (por bench) | 1.055 V | 1.125 V | 0.977 V | 0.9 to 1.2 V |
| Power-on reset trip, falling (por bench) | 0.988 V | 1.055 V | 0.923 V | 0.9 to 1.2 V |
| Power-on reset stretch after the rising trip | 0.34 us | 0.44 us | 0.26 us | |

Every figure above comes from the dip and por benches in the CI run of commit c726a6e (extracted trim_dac and replica, schematic bias_ref). Over 30 mismatch samples at tt the rising trip lies between 1.033 and 1.073 V and the falling one between 0.971 and 1.002 V, with 60 to 71 mV of hysteresis. The detector draws about 3 uA. The dip bench runs one transient at each corner: a power-up, a dip to 1.30 V with the clock running, the same with the clock stopped, a slow dip to 0.80 V, and a dip whose bottom lies 20 mV above the trip sampled in the slow dip. Every dip falls in 1 us, stays 1 us and rises in 1 us. The trip sampled on the slow dip's 0.25 V/us fall reads 37 to 54 mV below the static trip of the por bench, so the last dip reached the static trip at every corner and ended in a reset and a clean search, never in another code.

A restore follows load's level, not its edge. The dip bench's last case holds load high through a slow dip to 0.80 V, with code_in 4 LSB above the corner's searched code (27.5, 50.5 and 12.5). At every corner the power-on reset clears the logic and the logic restores code_in again as soon as ready rises, with done high and no search: done rose 0.009 us (tt), 0.079 us (ss_cold) and 0.033 us (ff_hot) after vdd was back at 1.62 V, and no pass followed (dip bench, CI run of commit c726a6e). A host that leaves load high through a deep dip therefore gets its stored code back whatever the die temperature is now, which is why load must be a pulse.

## Calibrated against uncalibrated IIP3

With the code held at its tt value (iip3_uncal bench), lane IIP3 runs from -0.52 dBm at ss_cold to +5.82 dBm at ff_hot, a spread of 6.34 dB. Calibration takes the spread over the corners and ten mismatch samples to 0.27 dB (CI run of commit c726a6e).

![IIP3 per corner](iip3_corners.png)

The held code per corner, from the whole circuit and from the error model, is below. The DAC covers codes 0 to 63.5, and the crossings of the supply, temperature and passive ranges (`make crossings`) need 6.5 to 51.5.

![held code](held_code.png)

## Error model and yield

niktailcal/model.py predicts the held code, the residual overdrive and the lane IIP3 from block simulations at the same corner: the replica's sense voltage against tail current in both swap states with the comparator's measured flip points, trim_dac and dist_mirror at nine codes, and the lane pair's DC transfer at the predicted tail current, through which it runs the same two-tone at -10 dBm and the same IIP3 measurement as the iip3 bench. The model bench (`model`) compares it with one whole-circuit iip3 run at each corner.

| Corner | Code, model / circuit | IIP3, model / circuit | Error | Residual overdrive (model) | Closest decision (model) | Decision noise, estimate |
|---|---|---|---|---|---|---|
| tt | 23.5 / 23.5 | +2.139 / +2.140 dBm | 0.001 dB | +2.23 mV | 0.065 mV | 0.35 mV |
| ss_cold | 46.5 / 46.5 | +2.087 / +2.086 dBm | 0.001 dB | +0.32 mV | 1.13 mV | 0.37 mV |
| ff_hot | 8.5 / 8.5 | +1.921 / +1.933 dBm | 0.012 dB | +2.53 mV | 0.79 mV | 0.37 mV |

The table comes from the CI run of commit c726a6e. The model's agreement limit is 0.5 dB at every corner. The decision noise column includes the StrongARM's own noise. The comparator's kick now moves the trip that it applies by +0.63% at tt and +1.41% at ff_hot in both swap states, which the model takes from its trip deck. At tt the search then holds 23.5, with +2.23 mV of residual overdrive where the old comparator left 22.5 and -0.81 mV. The decision noise is the root-sum-square of the noise at the comparator's input nodes and the StrongARM's own input-referred noise, both estimates from .noise, because ngspice's devices are silent in transient. The StrongARM's own part is its input pair's density read through the integration window that a transient of the comparator gives (B. Razavi, "The StrongARM Latch", IEEE Solid-State Circuits Magazine, 2015, the section on noise). At tt the closest decision lies within that noise.

`make yield` runs the model over 10,000 mismatch samples at tt (seed 1). The mismatch sizes come from 30-sample block runs, and doc/yield.md lists them with their commands.

| Held code from | Mean | Sigma | Min | 0.1% | Max | Spread | Yield at +1 dBm | Code sigma |
|---|---|---|---|---|---|---|---|---|
| both searches (the product) | +2.02 dBm | 0.056 dB | +1.82 dBm | +1.85 dBm | +2.21 dBm | 0.40 dB | 100.00% | 0.34 LSB |
| first search alone | +2.03 dBm | 0.245 dB | +1.00 dBm | +1.26 dBm | +3.08 dBm | 2.08 dB | 100.00% | 1.43 LSB |

The figures are the worst of four lanes in each sample, from `make yield` on the circuit and benches of commit f5e83bc (the sweep's record says "dirty" because documents were being edited beside it). The mended comparator's offset is 1.74 mV over the 30 samples of its fixture (2.61 mV for the old comparator at the fixture's 0.25 ns step), and its kick moves the trip by +0.63% at tt in both swap states, which the nominal model carries, so the nominal code is 23.5. The swapped second search cuts the code spread by a factor of 4.2, because it cancels the replica pair's and the comparator's offsets, which dominate (a 4.2% trip sigma and 1.7 mV). The lane pairs themselves are taken as nominal in this sweep, while the transistor mismatch run (iip3_mismatch) holds them too.

![yield](yield_histogram.png)

## Search logic

The search logic is the same RTL (logic/sar_ctrl.sv) in the analog benches (through d_cosim and Verilator), in its own testbenches and in the flow. The results below come from the same CI run as the electrical characteristics.

| Check | Result |
|---|---|
| Self-checking Verilator testbench (1956 runs, 611 passes followed): every search target in half-LSB steps with ten comparator offsets, ready falling at 18 points of a search, restores and passes to nine targets, talarm at 24 points and six offsets within a cycle, pulses and held levels, a second alarm during a pass, alarms with the clock stopped, ready low during a pass and while held, power-on resets at ten points, both rails and the 128-step cap, and 200 runs with seeded offset and noise whose decisions settle inside the sampling window | 0 failures |
| Icarus reset test: power-on with ready low, searches, restores and passes, outputs checked for unknown or floating values at every clock edge | 0 unknown outputs |
| OpenROAD flow, sky130_fd_sc_hd: routed DRC, KLayout DRC of the GDS, antenna and unrouted nets | 0 violations |
| Worst setup slack, ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5% derate, routed parasitics | 4.748 ns |
| Worst hold slack, same corners and derate | 0.211 ns |
| Power at 20 MHz, tt Liberty at 1.80 V, register activity from an RTL run | 79.3 uW held (clock only), 98.6 uW searching |
| Cells and area | 583 cells and 188 tap cells, core 15146 um2 |

## Layout

trim_dac and replica are drawn; the other blocks are schematics. The sizes are those of the built GDS in the CI run of commit cb225c3 (signoff/niktailcal_drawn.toml), whose drawing scripts have not changed since.

| Cell | Size | Matching |
|---|---|---|
| trim_dac | 75.9 x 72.9 um | 71 unit sources in a 3 x 25 array, every group centred, dummy ring |
| replica | 362.5 x 24.3 um | pair as ABBA over BAAB with end dummies, load strings interdigitated unit by unit, both taps at the same place |

![trim_dac](trim_dac_layout.png)

![replica](replica_layout.png)

## Power sequence

vcalp and vcaln reach the p+ diffusions of the replica's PMOS swap switches, whose n-well is vdd. With vdd held at 0 V and the calibration inputs at their normal levels through 1 kohm, those junctions conduct, and the current leaves through the vdd pin into whatever holds the supply: 676 uA at tt, of which 378 uA comes from vcalp and 298 uA from vcaln, 534 uA at ss_cold and 905 uA at ff_hot (`signoff sim signoff/niktailcal.toml unpowered`, schematic, run when the bench was added in commit 12d8afe) (unpowered bench, schematic). The calibration inputs must therefore stay at or below vdd + 0.3 V at all times. Apply them after vdd and remove them before it, and feed each niktailcal from its own calibration source, so that an unpowered instance cannot load a powered one.

## Known limits

- With the code frozen the overdrive rises with temperature, by about 19% from 27 to 85 C, so cooling after a search or a pass is the failing direction: a code held from 27 C leaves the lanes at -0.32 dBm at ss and -40 C (recal bench). The host must raise talarm before the die has cooled by 25 C (host duties).
- The calibration differential must be applied on vcalp and vcaln, and the clock must run, whenever busy is high or done is low.
- At ff_hot one decision lies about 0.24 mV from the trip point, inside the decision noise estimate, so the held code there can move by half an LSB with the bench and the netlist. It moved from 8 to 8.5 with the mended comparator, and the iip3 bench now measures +1.93 dBm there (+1.78 dBm at 8 before, extracted core).
- Output current noise is 0.17 to 0.20% rms of the DC current from 10 kHz to 100 MHz (estimate from .noise), above the specification's 0.1% stretch target. The mirror's devices give about half to two thirds of the noise power, mostly thermal channel noise, and bias_ref and trim_dac the rest.
- Without calibration the lanes would reach only -0.52 dBm at ss_cold with the tt code, so the IP must not be used with a fixed code.
- Only trim_dac and replica are drawn and extracted, and then for capacitance only. bias_ref, dist_mirror, strongarm and the kit's standard cells are simulated from their schematics with estimated wire loads, so the comparator's drain rise (at most 0.14 V above vdd, comparator bench) is a schematic figure.
- The flow's Liberty files stop at 1.60 and 1.95 V and at -40 and 100 C, and both timing corners use the flow's nominal extraction.
- ready is undefined below a supply of about 0.56 V, where no kit transistor conducts enough.
- At the carry steps of a background pass (15.5 to 16, 23.5 to 24, 31.5 to 32) several code lines switch, and the skew between their kit buffers takes the lanes outside the band between their settled levels for about 10 ns, by up to 7.79% (ss_cold) against the 0.5% of the glitch rows, which are listed in signoff/pending. A code register with complement lines into a redrawn trim_dac brought it to about 2.7% but tripled the simulation time of the whole circuit, and it is not in this release (design notes, Carry glitch).
- The search logic draws about 44 uA at 1.8 V while its clock runs (flow bench, tt Liberty), which the analog benches do not see because the logic runs in d_cosim. A host that stops clk while busy is low and done is high saves it.
- The dip bench drives the logic's kit buffers from its bridge at the nominal supply, so the buffers' inputs sit above their own supply during a dip.
- The comparator's kick into the replica's sense nodes shifts the trip by about +0.6% of the tail current in both swap states (trip deck at tt, schematic strongarm), so the swapped search does not cancel it. It moved the code held at tt from 22.5 to 23.5, which raised the lane IIP3 there.

The plots are generated by doc/plots.py (`make datasheet-plots`) from the signoff run's spec/values.csv and run folders and from doc/yield_histogram.csv. The layout pictures are generated by layout/png.py (`make layout-png`).
