# Design notes

Failures met while designing the blocks and the benches, each with its cause and fix. Every figure here is from a schematic simulation in ngspice. Figures in the block sections come from block-level decks run while sizing, which were not kept; figures in the whole-circuit section name the project bench that gave them.

## dist_mirror

**Overshoot and slow settling of the up-step at ff_hot.** A code step from 0 to 32 took 75 to 120 ns to settle to 0.5%, with overshoot. The cascodes' Cgs kicked vbnc on every step while the mirror devices sat close to triode at ff_hot. We added 2.5 pF of MOS decoupling on vbnc and raised the mirror devices' drain voltage (next note). The step then settled in 51 ns. The decoupling went again once vbnc had to follow the code (Comparator settling, below).

**Cascode margin at ss_cold.** With the lane tail at 0.371 V the cascodes had only 43 to 47 mV of Vds - Vdsat, whatever their width. That margin is set by vbnc less the cascode threshold. The vbnc diode in bias_ref went from 0.5/2 to 0.7/2 (same 4 uA at tt), which lowers vbnc, and the cascodes went to 16/0.5, which keeps the mirror devices' drains near 0.2 V.

**Down-step settling with long mirror devices.** With L of 1.25 um or more, the gate line settled in 110 to 150 ns after a step to the lowest code current, against the 150 ns that the search allows a bit. The mirror devices are 8/1 instead, which costs matching (sigma 0.79% per output instead of about 0.63%).

## bias_ref

**Model refused a long narrow PMOS.** A pfet of W = 0.42, L = 20 um stopped the ss model ("Pclm not positive"). The leakers use L of at most 12 um, two in series.

**Core held at zero by the cascode bias.** A high vbpc kept the core at zero current even with vbp pulled low. The start-up branch now pulls vbpc down too.

**Core hung at 0.8 uA at ss_cold.** The start-up device from vbp to the NMOS side clamped vbp to that node. It now pulls vbp to vss.

**vbpc sink too strong.** The vbpc current sink was five times too large, leaving vbpc at 0.25 V and the mirror sources with 0.5 V of Vsd. The sink is now a tenth of the core NMOS width.

**ready following vdd at low supply.** The detectors' pull-downs were dead below the PMOS threshold, so ready followed vdd from 0.7 to 1.2 V. nfet stacks gated by vdd are now the default pull-downs. Below about 0.56 V no kit transistor conducts enough and ready is undefined there.

**ready glitch during start-up.** ready pulsed at 1.06 V at ff_hot while the reference started. supply-good's pull-up now comes from a copy of the reference, and a gate capacitance delays reference-good.

**ready falling at 1.88 V at ss_cold.** An always-on stack outgrew the supply-good pull-up. That stack is now switched off once the supply is good.

**supply-good latched during start-up bursts.** At ss_hot_lowv, supply-good latched high at 0.88 V while reference-good sat at 0.35 V. reference-good now compares a stack with a 3-unit cascoded copy.

**Trip above 1.62 V.** supply-good tripped at 1.629 V at ss_cold with low resistors. The pull-up and the copy were resized, which brought the nominal die there to 1.586 V. That was judged on the nominal die alone (next note).

**ready held low on a supply at 1.62 V.** With the supply ramped over 100 us to 1.62 V and held there for 300 us, sample 25 at ss and at tt, -40 C, low passives never raised ready, so the part would never calibrate (ready_hold bench, signoff/niktailcal_ready.toml, 30 samples at each process, commit 647f1f5). The nominal dice rose at 1.589 and 1.590 V and the samples reached 1.627 V, with about 15 mV rms of spread. The spread came from MGN, then a 3.6/1 copy of vn. The core NMOS runs in moderate inversion, so a small offset of MGN, or of the core's MNA units, moved the pull-down by several percent, and MGP, at about 0.45 V of overdrive, turned that into trip. A 10 mV gate offset on each device in turn (exploration decks at ss, -40 C, low passives, not kept) moved the trip by 57 mV for MGN and 39 mV for one MNA unit, against 12 mV for MGP, or 10.0, 4.1 and 2.7 mV rms with the kit's mismatch. MGN now mirrors a long 2/8 diode fed by four cascoded core units, so the pull-down is set in strong inversion and the core pair drops out, and MGP went from 1.26/5.2 to 2.8/10.4, which lowers the trip by about 55 mV and with it the trip's share of any pull-down error. Two units into a 1/8 diode gave about 9.5 mV rms, and four units with MGP at 2.52/10.4 gave 1.556 V at ss and 7.0 mV rms over 100 samples (exploration decks). The chosen sizes give 1.532 V (ss), 1.537 V (tt) and 1.539 V (ff) on the nominal die and at most 1.549 V over the 60 samples, with none left low (ready_hold bench, `signoff run signoff/niktailcal_ready.toml` on commit fa4cbeb, schematic bias_ref). At sf, -40 C, low passives, a skewed corner outside the corner set, the nominal die trips at 1.594 V against 1.656 V before (exploration decks), so about one die in a thousand there, three sigma out, still needs more than 1.62 V. The search on a slow ramp now starts lower: on the 100 us ramp at ss_cold ready rises near 1.49 V and the search holds 46 where the 1 us ramp holds 46.5, and the lanes read +2.03 dBm at 46 against +2.08 dBm at 46.5 (the iip3_uncal deck with each code held, ss_cold), while the cold crossings with low passives hold the same code on both ramps and tt holds 22.5 on the 100 us ramp against 23.5 on the 1 us ramp, as it did before the change (powerup bench with `signoff sim` on the circuits of commits 647f1f5 and fa4cbeb, extracted trim_dac and replica). The pull-down branch adds about 2 uA at tt (90.5 against 88.8 uA on the 100 us ramp, powerup bench) and about 5% to the CPU time of a whole-circuit run, with the same time points and iterations (iip3_uncal at tt, 44.9 against 42.9 s of transient analysis).

## trim_dac

**Half cell too large.** A half cell of half width gave 0.645 LSB. Two unit sources in series give 0.54 to 0.55 LSB.

**LSB ratio off.** A DAC unit with a scaled width gave I_lsb 13% off the intended ratio. Every DAC unit is now a copy of the reference's core unit, and the ratio is set by device count (I_lsb = I/14).

**Base too large for the span.** The needed current over I_lsb spans 4.05 between ss_cold and ff_hot, so a base of 12 units left only half a code to spare. The base is 6 units. Because the cells steer, the full scale stays on: the DAC draws about 41 uA at tt against a budget of 22 uA, which the 300 uA supply row absorbs.

## strongarm

**Hysteresis from the output latch.** A NAND set-reset latch sat directly on the latch nodes; its load depended on the output state and gave more than 8 mV of hysteresis. Each latch node now drives its own inverter, which resets low every cycle, followed by a NOR latch.

**Output glitch at small inputs.** Both latch nodes dipped below a mid-rail inverter threshold together, and outp glitched low for about 0.4 ns. The inverters' threshold is skewed low.

**Offset.** The first cut (8/0.5 pair, 1/0.3 latch) had an offset sigma of 3.5 mV or more. The pair is 16/1 and the latch 4/0.5 (n) and 4/1 (p), for 1.41 mV over 20 seeds at tt.

**Kickback above the supply.** The kick reached 700 mV at ff_hot and took the inputs 0.6 V above vdd, which would forward-bias the sense mux's pfet junctions. The tail and the reset pfets are weak on purpose; the comparator then needs a reset phase of about 40 ns, and it gets 125 ns.

## Benches

**Comparisons in control blocks.** `if tdone < 5u` in a `.control` block failed with "ambiguous output redirect", because ngspice reads `<` and `>` there as redirections. The decks use `lt` and `gt`.

**Vectors after `linearize`.** `linearize` makes a new current plot, so the calibration flag measured on the transient was no longer found. The decks now test the flag first and linearize and write the record inside that branch.

**Floating mirror outputs in the drift bench.** With only one lane fixture on the whole circuit, the three unloaded outputs left singular nodes and the first operating point failed. Every bench now loads all four lane outputs.

**Carry glitch read as a switching peak.** In the clean-clone CI run of commit fa4cbeb, recal_switch_mismatch read 0.288% at tt sample 6, whose code held from 27 C is 24, so the pass's first step crosses the carry to 23.5. The code lines pass 31.5 for a fraction of a nanosecond on the way, and niktailcal/recal.py ended the turn-on window where the code settles, so the window took in the first point of that step's carry glitch. The window now ends 2 ns ahead of the first step, as the glitch windows begin. Sample 6 then reads 0.081% (its turn-off), and the glitch stays in glitch_pct (3.30%).

## replica and strongarm together

**Wrong decisions from kickback.** The first whole-circuit run at tt (stand-in reference and DAC) held code 12.5 where 32.5 was right, and decisions 20 mV from the trip point came out wrong. The StrongARM's evaluation kicked both inputs down by 250 to 300 mV, and the two inputs recovered at different rates because the tap is fed through 8 string units (2.9 kohm) and the opposite drain through 23 (8.3 kohm). The differential part of the kick reached 30 mV and reversed the input during the decision. We now read each tap through the 15 further units it lacks, so both comparator inputs see 23 units, and put about 0.55 pF of NMOS gate on each input. The kick is now about 130 mV and common to both inputs, and the same run holds 32.5 with every decision on the right side.

## Whole circuit

**IIP3 margin with k = 1.** With the lanes at the replica's current the iip3 bench gave +1.40 dBm at tt and +0.89 dBm at ff_hot, on runs that later turned out to apply the tones 6 dB low (next note). At -10 dBm per tone the pair fully steers, so a square-law pair at exactly 200 mV reads only +1.86 dBm, and the real device reads lower. We used the planned lever: each lane output of dist_mirror has five units against the replica's four (k = 5:4), which puts the lanes near 224 mV of overdrive. The lane fixture's loads went from l = 17.4 to 14.5 um to keep the 0.15 V drop at the new current. At the right level, k = 1 gives +0.96 dBm at tt (tt run of the iip3 deck with the fifth units removed, in a scratch copy) and k = 5:4 gives +1.97 dBm.

**Tones 6 dB low.** The two-tone decks put tone/2 on each side of the source, which the 50 ohm divider halves again, so each tone reached the shunt at -16 dBm instead of -10 dBm, and IIP3 read about 0.6 dB high. Each side now carries the full 141 mV, and the measurement takes the bench's level (--level-dbm) and fails when a tone arrives more than 0.5 dB away from it.

**Mirror devices near triode at ss_cold.** The margins bench (`signoff sim signoff/niktailcal.toml margins --schematic`) showed the mirror devices of dist_mirror at only 12 mV of Vds - Vdsat at ss_cold. vbnc's diode current follows the reference, while the mirror current follows the held code, which is highest at ss_cold, so vbnc came out low exactly where the mirror carries most. A 0.42/2 diode fixed ss_cold but left the cascodes at 0 mV at ff_hot. The diode went to 0.52/2, which left 49 mV on the mirror devices at ss_cold and 45 mV on the lane cascodes at ff_hot. The crossings run later showed this trade failing outright, and vbnc now follows the mirror current (next section).

**Trapezoidal ringing on settled currents.** The startup bench failed at ss_cold on the 1 us ramp although the reference had started: the sensed DAC current alternated between 16.27 and 17.18 uA on successive 10 ns steps, so the run never looked settled. That is trapezoidal integration ringing, not the circuit. The decks that measure settled bias currents (startup, powerup, linereg, match, drift) use Gear integration; the two-tone decks keep the trapezoidal rule.

**Unpowered copy loading the calibration inputs.** The drift bench keeps a second core unpowered while the first one calibrates. Its swap switches' junctions clamped vcalp and vcaln through their 1 kohm sources, and the first core calibrated to code 0.5. The copy now has its own calibration inputs.

**Held code read as 0.5 in the drift bench.** The deck read each code bit as its vector's last element through `length()` inside an index, which ngspice evaluated to nothing useful, so every bit read 0. The bits are now read with `meas ... find ... at=5.9u`, as in the other decks. A first try at the two hold runs with `meas ... avg par('...')` also failed, because `par()` does not work in a control-block meas. The deck measures `let` vectors instead.

**Operating points of the hold core.** The two drift operating points of the second core converged only through ngspice's transient fallback, which signoff flags. Each temperature now gets a 3 us transient of the powered core instead, read over its last 0.2 us.

**Negative calibration time on the slow ramp.** On the 100 us ramp at tt, ready rises near 1.51 V and the search finishes 2.5 us before vdd reaches 1.62 V, with the same code (22.5) as on the 1 us ramp. The powerup bench printed -2.47 us. A search that completes before 1.62 V now counts as complete at 1.62 V (0 us), and the deck says so in its log.

**Run time.** The first whole-circuit runs took 5.3 CPU minutes for 7 us. ngspice lowers trtol to 1 when XSPICE devices are present, and the matrix solve used Sparse 1.3. With `.options klu xtrtol=7`, and a 5 ns maximum step where no tone is recorded, the same powerup run takes 38 CPU seconds with identical figures (code 22.5, 3.68 us, 135.2 uA at tt). The two-tone record keeps a 1 ns step: 2 ns moved IIP3 by 0.014 dB. Switching the whole circuit's supply off during the drift bench's two hold runs, to save simulating it, made a tt drift run slower (566 s alone, same 19.24%), because the unpowered circuit under a running clock converges poorly; the drift deck keeps it powered.

**Code at ff_hot differs by one LSB between benches.** At ff_hot the iip3 bench holds 7.5 and the powerup bench 8.5. Applying the tones only after calibration did not change the iip3 bench's code, so the tones are not the cause. The two decks integrate differently (trapezoidal with a 1 ns step, Gear with 5 ns), and at ff_hot the replica moves the comparator input by only 0.4 mV per percent of tail current, so one decision lies within the comparator's resolution of a code boundary. The iip3 bench measured +1.63 dBm at 7.5, and a higher code gives more lane current and so a higher IIP3. The error model, when built, should carry the comparator's resolution at ff_hot.

## Crossings

**Cascode bias following the reference.** `make crossings` (schematic, on the circuit of commit cf63db2) gave -42 mV of Vds - Vdsat on the lane cascodes and -18 mV on the replica's cascode at ss, 125 C, 1.62 V with low passives, and 8 mV on the lane mirror devices at ff, -40 C, 1.62 V with high passives. vbnc came from a diode fed by seven reference units, but the mirror carries the held code, which runs from 6.5 to 51.5 over the corners and crossings, so the mirror drains moved from 0.13 to 0.41 V. dist_mirror now makes vbnc itself: a quarter-unit copy of its input current, turned by an 8/1 PMOS pair, feeds a 0.56/2 diode, and bias_ref lost its vbnc branch. The mirror drains stay at 0.21 to 0.24 V, and the least margin over the CI corners and crossings is 72 mV (lane mirror devices at ff, 125 C, 1.62 V). The held codes did not change, the tt supply current went from 135.2 to 139.2 uA (powerup at tt, schematic, before and after), and reference start-up at ss_cold on the 1 us ramp went from 0.51 to 0.19 us because vbp and vbpc lost the branch's load. Three project rows on benches/mirror_margins.sp keep the cases that the CI corners can reach.

**Rows on the margins deck.** margins.sp reads the replica's devices by name, and those names are gone once replica is simulated from its extracted netlist. The crossing rows use mirror_margins.sp, which probes only dist_mirror, a cell that is not drawn. margins.sp now needs `--schematic`.

## Layout

**Latch-up distance in the DAC source array.** The first DRC of trim_dac gave 102 Magic LU.3 errors (p-diffusion further than 15 um from an n-tap). The array had n-taps only in its outer ring. An n-tap strip now runs between every two unit rows, which took the row pitch from 9.2 to 9.7 um.

**Base on-switch gates left floating.** The first LVS of trim_dac found one net holding a single pfet gate that belongs on vss. The base cells' on-switch gates come down to the off-switch row's vss strap, and that strap started to the right of where the line lands. The strap now reaches the line.

**Unit offsets in nm.** The first replica layout came out a thousand times too large, because `DBox.from_ibox` does not scale by the database unit, so positions read from the unit cells were taken in nm. The script converts unit-cell boxes with `to_dtype(dbu)`.

**Off-grid vias on the resistor heads.** The res_high_po heads are centred at +/-3.5475 um, half a 5 nm grid step, so vias centred on them were off grid and rounded to widths of 0.145 or 0.155 um, which both DRC decks refused. Every coordinate in layout/replica.py is snapped to 5 nm.

**Implant spacing between resistor rows.** The generator's guard rings carry p+ implant 0.125 um beyond the tap. At an 11.0 um row pitch the implant edges of the load and sense rows were 0.19 um apart, against 0.38 um. The sense row sits 11.2 um below the load row.

**vss joined only through the substrate.** LVS of replica reported the kickback capacitors' tie as reaching vss only through the substrate. vss now runs in metal 1 from the resistor rings through the switch and pair ties to both capacitor strips.

**Metal 1 spacing at the sense row.** The vss link to the switch tie ran 0.105 um from the dummy tie bar. It now continues the ring strap.

## Comparator settling

**Inputs read inside the clock edge.** The first settle bench read the comparator inputs where its clock crossed half the supply, and showed 0.21 mV between the 20 MHz and 5 MHz runs at tt (schematic, on the circuit of commit cf63db2). At that point the tail already conducts and the kickback has started, and where a time step falls inside the edge sets how much of it is seen. The inputs are now read where the clock starts to rise (10% of the supply), and the same run gives 0.017 mV.

**Cascode bias too slow for the search.** Once vbnc followed the mirror's input current, the settle bench (`signoff sim signoff/niktailcal.toml settle`, extracted trim_dac and replica, commit 38d426a) showed the comparator input still moving when the comparator fired: 0.18 mV from its settled value at ss_cold and 0.37 mV at ff_hot, against 0.1 mV. vbnc swings by up to 150 mV between trial codes, and its node held 2.5 pF of decoupling and a diode at a quarter of the input current, so it settled with a time constant of 50 to 60 ns against the 125 ns that a trial code stands before the comparator fires. Removing the decoupling alone left 0.16 mV at ff_hot. The diode now runs at half the input current (a 4/1 copy, two 8/1 PMOS units a side and a 1.12/2 diode, the same current density as before, so the bias point is unchanged) with no decoupling, and the bench gives 0.015 mV at ss_cold, 0.011 mV at tt and 0.056 mV at ff_hot (commit 90bc87f). A full-unit copy gave the same figures for twice the extra current. The extra copy current takes the tt supply current from 139 to 148 uA (powerup, CI run of commit cb225c3, extracted trim_dac and replica).


## Error model

Figures in this section come from runs of the model bench and its block decks while they were built, between commits 3a0c92d and 6b18e31, with trim_dac and replica extracted and the rest schematic (the circuits in that range differ only in the logic's swap wait). Those runs were not kept.

**DAC operating points too slow.** Each operating point of the reference, DAC and mirror took about 2.3 s of gmin stepping, and a DC sweep of a decoded code voltage took 380 s. benches/model/dac_mirror.sp runs one transient from the operating point instead, stepping the code lines every 300 ns. It takes 5.5 s and agrees with the operating points within 0.01%.

**Constant mirror ratio.** A constant k put the tt model at code 23 against the transistors' 22.5 (0.058 dB). The lane ratio falls with current, from 5.00 to 4.92 over the codes at tt and from 5.00 to 4.62 at ff_hot The model interpolates k against the DAC current over 9 codes, and the tt error is 0.004 dB.

**Comparator output glitches near trip.** For inputs within about 0.1 mV the StrongARM's output pulses to vdd and falls back, so a first-crossing measure found false flips. The model's decks read each decision 40 ns after its firing edge, as the logic does on the next rising edge.

**Trip that the swap does not cancel.** On a slow ramp of the tail current the comparator flips 0.2% (swap low) and 0.4% (swap high) above the DC trip point at tt. Up and down ramps agree within one step, so this is not hysteresis. The model takes the measured flip points as its thresholds and reports the part that the swap does not cancel (0.24 mV at tt).

**Replica sweep time.** A 0.1 uA DC step of the replica's tail took 16 s. The trip deck steps 0.5 uA and the model interpolates with a cubic spline.

**ngspice control names.** A file name built as `sense_swap$state.txt` and `$&trip0` read after `reset` both failed, because `$&` reads only vectors of the current plot. The trip deck writes each swap state in its own block, and a measure that shared its name with the node ready was renamed.

**Comparator noise window set by a fixed drop.** The first estimate of the StrongARM's own noise ended its integration window when the latch nodes' common mode fell a fixed step below vdd. Between steps of 10 and 100 mV the pair's gm integral moved by 20% (tt, transient of the comparator on the extracted replica), because the clock edge couples the latch nodes about 95 mV above vdd and the pair's drains 0.5 to 0.7 V above it. The window now ends where the cross-coupled nfets' gate-source voltage reaches their own threshold, which is where their drain current starts.

**Noise of the fixture's drain loads.** With plain 1 kohm drain loads on the lone pair that gives the StrongARM's input-referred density, the density at 10 MHz read 15.9 instead of 12.8 nV/rtHz. The gain back to the input is only gm R, so the loads' own noise shows up almost in full. The loads carry `noisy=0` and the tail is a noiseless bench current source.

**Comparator transient time.** A 2 ps maximum step over a 420 ns run took 81 s. The deck fires the comparator twice from 100 ns with a 20 ps maximum step and takes about 6 s. Against a 4 ps step, the gm integral moved 0.2%, the pair's mean current 3% and the noise about 1%.

**Comparator clock from ideal sources in the model decks.** The trip, offset and StrongARM noise decks first drove the kit's clock gate straight from ideal sources. The clock now comes through 50 ohm and the gate enable through 1 kohm, as in the other benches. The model bench gave the same figures at all three corners before and after (commit 061cf86).

**Yield record marked dirty by itself.** `make yield` read the commit after writing doc/yield.md, so once that file was tracked every record read "(dirty)". The sweep now reads the commit before it runs (commit 11824d3).

## Search logic

**Swap wait one cycle short.** The logic bench (`signoff sim signoff/niktailcal.toml logic`, RTL of commit 3a0c92d) failed every one of its 1366 runs on one check: the last firing of the first search and the first firing of the second lay 6 cycles apart, against 3 for the bit plus the 4-cycle swap wait. The Swap state ended at `count == SwapCycles - 2`, copied from the Settle state, where the Idle cycle makes up the difference. It now ends at `SwapCycles - 1`, so the first decision after the swap gets 50 ns more and calibration takes 50 ns longer. The settle bench at ff_hot (extracted trim_dac and replica, circuit of commit 70eab0d) then gave 0.045 mV of settling error, against 0.056 mV before, with the same closest decision of 0.166 mV.

**Lint in the Verilator bench.** Verilator's -Wall stopped the bench build on an initialised clock that a process also drives, on the bench's timescale against none in the RTL, on delays taken from an array, and on ready sampled on the clock in the bench while the RTL uses it as an asynchronous reset. The clock is set in an initial block, the build passes `--timescale 1ns/1ps` and `--no-sched-zero-delay`, and the one ready declaration carries a lint_off.

**Post-done window too short.** A trial change of the logic that restarts the search after done, holding code 32, passed 20 runs of the bench, because its 16-cycle window after done ended before the next comparator firing. The window is now 80 cycles, longer than a whole calibration.

**Reset check too strict.** The reset test first checked the outputs 1 ns after ready fell, which asks for an asynchronous reset of the outputs that the logic does not have (ready passes a two-flop synchroniser first). The check now runs on falling clock edges once a rising edge has seen ready low.

## Flow

**Unconstrained ready input.** The first flow run warned that ready had no input delay and so only a max-delay bound. ready now has an input delay of 0 on clk and a 5 ns `set_max_delay -ignore_clock_latency` with a hold false path, since it only clears the two synchroniser flops.

**SDC names that match nothing.** OpenSTA only warns when an SDC names a missing port, and the path then goes untimed with optimistic slack. The timing sessions of logic/flow/run.py therefore fail on any warning.

**Unannotated drivers.** The routed block has 8 drivers without parasitics (flow bench, CI run of commit 0e1440e): unused half-adder outputs, the clock tree's dummy loads and the tie cells' unused outputs, none of which drives a load. The script accepts an unannotated driver only when it has no load.

## Power-on reset

Figures in this section come from benches/por.sp (`signoff sim signoff/niktailcal.toml por`, schematic bias_ref, slow supply ramps up and down) and from scratch decks run while the detector was sized, which were not kept.

**Trip spread.** A trip set by a resistor-divided supply against a device threshold moves with that threshold by the same relative amount over process and temperature, which leaves no room in the 0.9 to 1.2 V window once mismatch is added. The sense stack (0.42/16 nfet_01v8, two 0.42/8 in series) now runs near its zero-temperature-coefficient point at about 0.8 V of gate, from a tap at 0.768 of vdd. The rising trip then lies between 0.977 V (ff_hot) and 1.171 V (ss, 125 C, low passives) over the corners and crossings.

**No hysteresis.** A divider segment shorted by an NMOS from the output had a loop gain below one: 1.073 V rising and 1.068 V falling at tt. A second gain stage with a half-strength stack, switched in by the first stage's decision, gives 49 to 72 mV.

**Long device out of the model's range.** A 0.42/20 nfet failed the operating point at ss at -40 C and at 125 C. Two 0.42/8 devices in series replace it.

**Stretch that lasted 3.5 us.** The stretch capacitor was charged through a PMOS switch, which had no gate drive near the trip, and the stretch read 3.47 us at tt on the slow ramp. A plain resistor charges it now (0.26 to 0.48 us over the corners).

**por_n high at 0.7 to 0.85 V.** A PMOS first inverter after the hold capacitor let por_n rise between 0.67 and 0.85 V at ss_cold. A resistor pull-up replaces it.

**Falling level set by the discharge device.** A 4/0.5 device that emptied the stretch capacitor set the falling level by its own threshold, and the hysteresis fell to 3 mV at ff, 125 C, 1.62 V. It now copies the second stage, and the capacitor is emptied only once the detector has switched.

## Replica tail switch

Figures come from benches/replica_switch.sp (`signoff sim signoff/niktailcal.toml replica_switch`, core at code 22.5, four lane loads) unless another bench is named.

**Driver kick.** Ramp currents mirrored straight from iin and vcopy kicked those lines at every edge of rep_en and moved the lanes by 1.5% for 20 ns (tt). The driver now runs from its own PMOS and NMOS diode pair, fed by a 1/150 copy of the input unit.

**Channel charge at turn-on.** With a 1 us linear gate ramp the lanes moved 0.83% at tt as the replica turned on: iin moved 0.54 mV and vbnc 13.6 mV, from the gate charge of the replica's cascode and mirror units as they left triode. A separate vbnc copy for the replica's cascodes took vbnc's step to 1.3 mV, a MOS capacitor on iin that a node driven from the switch gate pulls down takes back most of the mirror units' charge (0.24%), and a 1.2 us ramp gave 0.195% at tt but 0.330% at ss_cold, where the cancellation falls short. A ramp four times slower meets the row but leaves the replica short of full current 2.3 us after rep_en, while the power-up search fires its first decision about 1 us after the power-on reset ends. The switch driver therefore has two pull-up sources: the fast one joins only while done is low (the power-up search), and a background pass, with done high, turns the replica on at about a quarter of the rate. The logic's pass wait went from 30 to 120 cycles to cover the slow turn-on.

**Turn-off.** Nothing waits for the replica to turn off, so the pull-down runs at 0.02 uA and the switch gate falls in about 4 us, which held the lanes within 0.1%. The powerup deck stops 11 us after the supply ramp, so that its supply-current window follows the turn-off.

**A cancellation capacitor on the replica tail.** Taking the cancellation from itail_rep instead of the switch gate mistimed it and moved the lanes 2.1%.

## Supply dips

**Step in a B source.** A `u()` of time in a B source that timed the dips stopped the dip deck with "timestep too small". A PWL window replaces it.

**The at-trip dip.** The trip sampled on the dip deck's 0.25 V/us fall reads 37 to 54 mV below the static trip of the por bench (CI run of commit fbccd48), so the dip that ends 20 mV above the sampled trip resets the logic at every corner. It ends in a clean search each time, which the row allows.

## Search logic, background pass

Figures come from the logic bench (`signoff sim signoff/niktailcal.toml logic`) on the RTL of the commit named, or from the whole-circuit benches named.

**Stub rejected by the flow's reader.** `always_ff @(posedge clk or negedge ready or negedge por_n)` with `if (!ready || !por_n)` failed in yosys-slang ("condition cannot be matched to any signal from the event list"). The synchroniser now has one combined clear, `ready && por_n`.

**Stimuli on a clock edge.** Dropping ready or por_n on a falling edge raced the bench's falling-edge checks, which saw the input change before the RTL's asynchronous clear acted, and gave about 1955 false failures of "busy low while ready is low". Stimuli now change away from clock edges.

**Step cap and the end of a pass on one edge.** A pass from restored code 0 to a target of 58.5 LSB at an offset of -5/4 LSB needs 129 steps. It takes its 128th step and turns the replica off on the same edge. The bench's step check now accepts a step on the edge that ends a pass.

**No rounding ties.** With equal and opposite offsets in the bench's comparator model, the two flip codes of a pass always summed to an odd number, so a pass that rounded its mean down was caught only by the pass model. A skew between the swap states in the comparator model now makes ties.

**Wait after ready.** With the replica enabled from the end of the power-on reset, the wait after ready went from 30 cycles to 12. The settle bench at ss_cold (`signoff sim signoff/niktailcal.toml settle --corner ss_cold`, extracted trim_dac and replica, commit 45d0155 with the first power-on reset and switch) then gave 0.182 mV of settling error at the first decision, against the 0.1 mV aim. At 16 cycles it gives 0.058 mV, and done rises 82 cycles after ready.

**Benches that ended before done.** The two flops on the comparator's output take a search bit from 3 to 5 cycles, so done rose at 5.13 us at tt on the 1 us ramp, after the iip3 deck's tones had started at 5 us, and the model bench read no code. The whole-circuit decks (iip3, linereg, drift, settle) now start their records 2 us later.

## Flow

**Power from an RTL VCD.** OpenSTA's read_vcd matched only 26 of the 2114 pins of the routed block to the RTL VCD, mostly ports, and the rest took the default activity (249 uW). `set_power_activity -density` counts per library time unit, so rates per second read 51.8 mW. logic/flow/activity.py now gives each register, matched by instance name, its toggle rate per clock period from the RTL run.

## Recal, noise and match benches

Figures in this section come from `signoff sim signoff/niktailcal.toml BENCH` runs while the benches were built, on the circuits between commits fd45208 and e8ee61c (trim_dac and replica extracted, the rest schematic). Those runs were not kept.

**The comparator's clock gate lost its enable.** The first host clock fixture redrew the bench clock through a dac_bridge, with the same 1 ns edges about 3 ns later. The kit's dlclkp_1 in niktailcal_core then dropped its latched enable at every closing edge at ff and 27 C, the comparator never fired, and the power-up held 32 (searches of 63 and 0), where the powerup bench holds 20.5. The fixture now gates the bench's own clock with a latched enable, so that the clock edges keep their timing against the logic.

**Braces in a B source.** `u(time - {a + b})` was read as `time - a + b`, so a stop trigger fired at 4.0 us instead of 4.2 us. The decks write `- {a} - b`.

**Vectors die with their plot.** Codes measured in one transient were gone in the next, and a `.csparam` named talarm clashed with the node talarm, so `$&talarm` gave a whole vector. The decks keep codes in variables with `set`, and the parameter was renamed.

**Sparse solver on the search.** The noise deck's search transient ran for more than 4 minutes at tt under `.options sparse`, which .noise needs. The transient now runs under `option klu`, and the deck switches to `option sparse` before the reset and the noise analysis.

**Step limit against IIP3 accuracy.** In the iip3_uncal deck at tt a 1 ns step limit gives +1.970 dBm, 5 ns reads 0.12 dB low, 2 ns 0.014 dB low and 0.5 ns 0.003 dB high. The recal deck uses 2 ns, which reads 0.01 dB below 1 ns there and saves a third of its CPU time.

**The power-up taken for the pass.** The replica is on from the end of the power-on reset until the search ends, so niktailcal/recal.py first found the power-up's stretch of rep_en and took it for the pass. It now takes the last turn-on.

**Match waiting for the turn-off.** Averaging the lanes 5 to 5.5 us after done, when the replica had turned off, cost about 2 CPU minutes a sample. The turn-off moves every lane alike by less than 0.1% through the shared gate lines (replica_switch bench), so the lanes are now read 1 to 1.5 us after done.

**An equal rewrite failed the flow's DRC.** The end of a search or pass (serve a pending alarm, or hold the code and power the replica down) is written out six times in sar_ctrl.sv. Folding it into one task gave a design that yosys proved equal to the old one (122 equivalence cells, `equiv_induct`) and that passed the logic bench with 0 failures, but the flow bench then reported 8 KLayout DRC violations on the routed GDS (`signoff sim signoff/niktailcal.toml flow`, against 0 before). The routed result depends on the synthesised netlist's details, so the RTL stays as the CI run of commit fbccd48 checked it, and the fold waits for a look at those violations.
## CI cost

The whole-circuit benches were made cheaper with their figures held. Each changed deck was run before and after at tt, ss_cold, ff_hot and, where its rows have samples, at mismatch sample 1 (`signoff sim signoff/niktailcal.toml BENCH`, trim_dac and replica extracted, the rest schematic). The old decks ran from a copy of commit 817077b with the same build. The rule was codes equal, lane IIP3 within 0.02 dB, currents and ratios within 0.05%, and times within 10 ns; a deck that moved a figure more kept its old form. The machine ran 8 to 10 simulations on 8 cores at the time, so wall times per run read up to 30% high and vary by as much. Where a table gives CPU seconds, they come from `/usr/bin/time` on a copy of the run folder.

The clean-clone CI run of commit cfaef80 cost 199.1 CPU-minutes (doc/ci_cost.md), against 280 in the clean-clone run of commit 817077b, and `make test` took 30.3 minutes on 8 cores. Per bench, from the run folders of both runs:

| Bench | CPU-min before | CPU-min after | Longest run before (min) | Longest run after (min) |
|---|---|---|---|---|
| recal, 10 samples | 52.1 | 35.2 | 6.3 | 4.03 |
| match, 30 samples | 37.7 | 26.1 | 1.6 | 1.02 |
| drift | 23.6 | 7.0 | 9.1 | 2.36 |
| recal, corners | 20.4 | 14.2 | 8.6 | 5.81 |
| dip | 20.1 | 9.8 | 7.3 | 3.67 |
| iip3, 10 samples | 18.7 | 19.3 | 2.0 | 2.35 |
| linereg | 18.1 | 8.4 | 2.6 | 1.19 |
| powerup | 17.9 | 11.1 | 11.8 | 7.71 |
| model | 9.7 | 7.6 | 4.7 | 2.56 |
| noise | 9.5 | 7.6 | 3.3 | 2.97 |
| iip3, corners | 8.3 | 6.4 | 4.3 | 2.32 |
| the rest and the faults | about 33 | 46.4 | | |

match and noise did not change, so their rows show how much a run's wall time moves with the load on the machine (match 37.7 and 26.1). The final clean-clone run, of commit 3c2c229 with the same decks, cost 234.8 CPU-minutes and its longest run took 9.47 minutes (doc/ci_cost.md), with match at 32.1 and the recal samples at 46.1. The rest now holds the replica_switch bench at three codes (9 runs, 4.7 CPU-minutes) and counts the flow's two threads.

Almost every whole-circuit run searches at power-up, and a search costs 40 to 60 s of CPU at every corner (about 4,200 accepted points at about 6 Newton iterations each) plus about 11 s of start-up. The search can only get cheaper by changing its integration before the code is read, and at ff_hot one decision lies 0.24 mV from the trip. So every lever below leaves the search's transient as it was and works on what follows it. match (30 searches) and noise were left unchanged for that reason.

**iip3.** The held part under the trapezoidal rule converged badly: at ff_hot the 2 us between done and the tones took 51 s (11 Newton iterations a point) and the tones 46 s (18 a point), against 56 s for the whole search. The deck now searches as before to a fixed 5.6 us, reads the code, and runs the record in a second transient under Gear, from a power-up that restores the searched code through load. The model bench runs the same deck and reads its record times from it.

| Run | Code old / new | done_us old / new | Lane IIP3 old / new (dBm) | CPU s old / new |
|---|---|---|---|---|
| tt | 22.5 / 22.5 | 5.12821 / 5.12821 | +1.9699 / +1.9685 | 100 / 86 |
| ss_cold | 46.5 / 46.5 | 5.22854 / 5.22854 | +2.0873 / +2.0850 | 110 / 121 |
| ff_hot | 8 / 8 | 4.97814 / 4.97814 | +1.7750 / +1.7760 | 168 / 120 |
| tt sample 1 | 21.5 / 21.5 | 5.12821 / 5.12821 | +2.0437 / +2.0442 | |
| tt sample 2 | 23 / 23 | 5.12821 / 5.12821 | +2.0131 / +2.0122 | |

| model bench | iip3_error_db old / new | transistor_iip3_dbm old / new |
|---|---|---|
| tt | 0.0038 / 0.0025 | +1.9699 / +1.9686 |
| ss_cold | 0.0003 / 0.0020 | +2.0873 / +2.0850 |
| ff_hot | 0.1463 / 0.1452 | +1.7750 / +1.7760 |

**A stop trigger moved the ff_hot code.** The first cheaper iip3 deck stopped the search with `stop when` triggers at done, gated the clock through the host clock fixture and recorded in a second transient. At ff_hot it held 8.5 where the old deck holds 8. Each of its changes alone (the triggers, the restore lines through 1 kohm, the tones' delay, the host clock) still gave 8 in a probe run to 5.1 us, so the time steps of the search, not any one element, decide that code. The deck now has no trigger and no clock gate. `option method=gear` before `resume` changed nothing either (the same 94,112 iterations), because a resumed transient keeps its method.

**The planted crossing and the restore.** The first record run restored the code read from the DAC's code lines. With code bits 4 and 5 crossed at the top level (tests/faults/code_lines_crossed.patch) that is not the logic's code, so the record run held another code, the deck printed no figure, and in the clean-clone CI run of commit 391b5d0 the model bench failed at tt and ff_hot instead of missing its row, which does not count as a catch. The record run now restores the logic's own lines, ahead of the kit buffers, and the fault fails model_iip3 at ss_cold with 1.635 dB (`signoff sim` of the model bench on a patched copy), as before.

**drift.** The second core, unpowered through the search, tripled the cost of every Newton iteration, and each of the two hold runs powered the searching core up again under a free-running clock, which is where "Dynamic gmin stepping failed" came from. The deck now searches once at 27 C, stops 100 ns after done, and restores the code through load (a window closing at 2.4 us) in two runs at 27 C and 85 C with the clock stopped after done. Lane 0 gets its 100 mV with `alter` after the search. A run prints nothing unless the search finished, the restored code equals the searched one and the replica's switch gate has fallen below 10% at least 1 us before the reading.

| Corner (row at 27 C) | Code | Overdrive 27 C (V) | Overdrive 85 C (V) | vov_drift_pct | CPU min |
|---|---|---|---|---|---|
| tt | 22.5 / 22.5 | 0.216694 / 0.216695 | 0.258392 / 0.258392 | 19.2428 / 19.2423 | 7.2 / 2.2 |
| ss_cold | 24.5 / 24.5 | 0.215951 / 0.215951 | 0.257651 / 0.257651 | 19.3099 / 19.3099 | 6.1 / 2.0 |
| ff_hot | 20.5 / 20.5 | 0.220464 / 0.220464 | 0.263113 / 0.263113 | 19.3451 / 19.3451 | 7.0 / 2.1 |

**linereg.** The host clock fixture stops the clock after done, and the bench clock's pulse source is then parked with `alter @v.xenv.vclk[pulse]`, because a gated pulse source still cuts the time step at each of its corners. The deck now also refuses a record that ends before its windows (the old deck printed `delta_pct = 0` then).

| Corner, temperature | delta_pct | done (us) | CPU min |
|---|---|---|---|
| ss_cold, -40 C | 0.0973179 / 0.0973179 | 5.228751 / 5.228751 | 1.22 / 0.75 |
| tt, 27 C | 0.0727023 / 0.0726302 | 5.128442 / 5.128442 | 1.67 / 0.95 |
| ff_hot, 125 C | 0.0200522 / 0.0200188 | 5.028242 / 5.028242 | 1.53 / 0.93 |

**powerup.** The clock stops after done and starts again 1.5 us before the end, so the supply current is still averaged over its last 1 us with the clock running. The 100 us ramp runs at a 25 ns step limit, which saved only 8 to 11%, because the clock's edges set the steps there (about 1,760 cycles before done at about 30 points each). That run still takes about 10 minutes. A host clock that starts only near the power-on trip would bring it under 4 minutes, but that changes the row's stimulus, so it stays as it is.

| Run | Code | cal_time_us | idd_ua | done (us) | CPU min |
|---|---|---|---|---|---|
| tt, 1 us ramp | 22.5 / 22.5 | 4.2304 / 4.2304 | 88.2798 / 88.2798 | 5.128442 / 5.128442 | 2.18 / 1.65 |
| ss_cold, 1 us | 46.5 / 46.5 | 4.22874 / 4.22874 | 77.5114 / 77.5114 | 5.228737 / 5.228737 | 1.27 / 1.45 |
| ff_hot, 1 us | 8.5 / 8.5 | 4.21475 / 4.21475 | 125.976 / 125.984 | 5.028252 / 5.028252 | 1.83 / 1.73 |
| tt, 100 us ramp | 22.5 / 22.5 | 0 / 0 | 88.2847 / 88.2847 | 88.07824 / 88.07824 | 11.05 / 9.93 |

The ss_cold line reads slower only because of the load at the time. Run side by side, the two decks took 88.8 and 58.7 s of analysis there.

**dip.** The deck runs two transients instead of one of 45.5 us. The first powers up, searches and dips to 1.30 V with the clock running (A), exactly as before up to A's reading. Its clock then stops, and it dips to 0.80 V (C) and to 20 mV above C's trip (D), and ends 100 ns after D's search. The second restores the searched code through load, in a window that closes at 2 us, dips to 1.30 V with the clock stopped (B) and then below the trip with load held high (E, below). The bench clock is now a few bursts of whole periods on the old clock's phase, because the edges of a gated pulse source still cut the time step, and the calibration differential no longer comes from bench_env, whose idle clock did the same. The second run uses a 20 ns step limit, since it judges settled lane currents and logic states. B now starts from the restored searched code rather than from the code that the pass after A left (23 at tt, 46.5 and 8.5). At ff_hot the old B was read while the replica was still turning off after that pass (its ramp at code 8.5 is about 6.8 us), which gave 0.0080%. The new deck refuses B's figures unless the switch gate is below 10% of the supply before B.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | 22.5 / 22.5 | 46.5 / 46.5 | 8.5 / 8.5 |
| code_change_running, code_change_stopped | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
| lane_error_running_pct | 0.00582 / 0.00582 | 0.0796 / 0.0796 | 0.00315 / 0.00315 |
| lane_error_stopped_pct | 0.000721 / 0.000696 | 0.000347 / 0.000347 | 0.00805 / 0.00142 |
| por_recal_time_us | 4.4585 / 4.4584 | 4.0789 / 4.0789 | 4.0334 / 4.0335 |
| por_recal_code_change | 0 / 0 | 0 / 0 | 0 / 0 |
| dip_bottom_v | 0.96146 / 0.96132 | 1.02088 / 1.02075 | 0.90558 / 0.90558 |
| trip_dip_reset, trip_dip_bad_code | 1, 0 / 1, 0 | 1, 0 / 1, 0 | 1, 0 / 1, 0 |
| CPU min | 6.33 / 4.60 | 5.38 / 3.60 | 5.53 / 4.75 |

The dip bench stays above 4 minutes a run at ff_hot. Its rows need three whole searches (at power-up, after C and after D) and A's 10 us with the clock running, and only the first of those could be left as it was.

**replica_switch.** The bench holds the code that a search in the same deck holds, or `hold_code` from the bench (6.5 and 51.5 for the rows at the ends of the code range). The search and the switching share one core: the deck wires the search logic to niktailcal_core as the top level does, and a line selector hands the code lines, done and rep_en to the bench once the code is held. An unpowered second core raised one run from 18 to 90 s. rep_en's fall is placed once the switch gate has passed 90% (`stop when`, then `alter` and `resume`), and a ramp that does not finish within 20 us prints no lane figure. The old bench's 7 us between edges and 6 us after the fall no longer hold the whole ramp at code 6.5.

| Run | on % | off % | ramp on (us) | ramp off (us) | CPU s |
|---|---|---|---|---|---|
| tt, 22.5 | 0.06775 / 0.06777 | 0.06208 / 0.06211 | 3.6291 / 3.6289 | 3.8794 / 3.8794 | 41 / 18 |
| ss_cold, 22.5 | 0.12259 / 0.12262 | 0.08208 / 0.08204 | 2.9768 / 2.9767 | 4.1674 / 4.1675 | 48 / 18 |
| ff_hot, 22.5 | 0.03713 / 0.03715 | 0.03561 / 0.03565 | 4.1320 / 4.1320 | 4.2030 / 4.2031 | 54 / 22 |

**match and noise.** match already stops 1.5 us after done with the clock stopped, and 40 of its 55 s of analysis is the search. Leaving noise's held core out of the search needs `.if`, which stops ngspice on the kit's models (next note). Powering the held core through the search gave equal figures but a slower search (102.8 s against 95.2 s). Both decks are unchanged.

**`.if` and the kit's models.** Any `.if` block in a deck made ngspice report "Undefined parameter [rrdl]" and exit, because models_resistors.spice uses parameters that signoff's header defines after it. The decks use alterparam and reset, or `alter`, instead.

**held_over that never fired.** `u(v(held_end) - 1m) * u(time - v(held_end))`, the recal deck's stop trigger after done, is zero for any held_end in microseconds, so the power-ups ran on to their 8 us end (1,615 extra points, about 8 s a run). The trigger is now `u(time - v(held_end))`, as in match and noise.

**Triggers and flags between transients.** A `stop when` on a node that is not saved printed "no such node" at every time point, so every trigger node is saved. A soundness flag made with `let` died with the search's plot, so no figure was printed after the restore runs; it is kept with `set`. Re-arming done_seen with held_end at 1 s stopped the run at once, because done was already high; it is disarmed with 0.5 ms. The first falling crossing of the switch gate through 10% comes during power-up, so the drift deck's guard measures it with `td` set to the restore.

**recal.** Everything up to the end of the pass is the old transient: stopping the clock before the alarm held every code but moved the glitch figure at tt from 0.22% to 0.30%, through sub-nanosecond shifts of the pass's time steps. The power-ups now end 100 ns after done (the trigger above). Three cycles after busy falls, the bench clock's pulse source is parked until 200 ns before the second burst; the host's gate already holds the part's clock low then, so only the steps that the idle source forced go. The second burst starts on a clock edge, because a record that ended 1 to 2 ns into the tones read 0.065% of switching at ff_hot instead of 0.034%, and twotone.txt now holds the two bursts alone on a 0.25 ns grid, because niktailcal.iip3 resamples at the record's median step and read 0.013 to 0.019 dB apart when the steps outside the bursts changed. The pass keeps its 2 ns limit: 10 ns cut its points by 24% but cost 16% more CPU and moved the IIP3 by about 0.4 dB. A restore run for the second burst would cost about 3,000 points against the 1,200 it saves, so the burst stays in the pass's transient.

| Figure | tt | ss_cold | ff_hot | sample 1 |
|---|---|---|---|---|
| code_27c | 22.5 / 22.5 | 24.5 / 24.5 | 20.5 / 20.5 | 21.5 / 21.5 |
| code_fresh | 22.5 / 22.5 | 46.5 / 46.5 | 8.5 / 8.5 | 21.5 / 21.5 |
| code_after, code_error_lsb | 23, 0.5 / 23, 0.5 | 46.5, 0 / 46.5, 0 | 8.5, 0 / 8.5, 0 | 21.5, 0 / 21.5, 0 |
| pass_time_us | 7.62763 / 7.62763 | 18.3779 / 18.3779 | 13.3774 / 13.3774 | 11.3776 / 11.3776 |
| iip3_frozen_dbm | +1.9540 / +1.9555 | -0.3236 / -0.3199 | +5.2981 / +5.3014 | +1.9984 / +1.9952 |
| iip3_dbm | +2.0322 / +2.0330 | +2.0686 / +2.0717 | +1.9230 / +1.9245 | +1.9981 / +1.9953 |
| pass_steps | 3 / 3 | 46 / 46 | 26 / 26 | 18 / 18 |
| step_pct | 1.5731 / 1.5731 | 1.7738 / 1.7738 | 3.8404 / 3.8412 | 2.1368 / 2.1368 |
| switch_pct | 0.0677 / 0.0677 | 0.1195 / 0.1195 | 0.0340 / 0.0340 | 0.0584 / 0.0584 |
| glitch_pct | 0.2224 / 0.2224 | 7.7099 / 7.7099 | 6.8134 / 6.8134 | 1.7161 / 1.7161 |
| CPU s | 292 / 230 | 432 / 378 | 495 / 337 | 561 / 247 |

The old sample 1 ran while about 11 simulations shared the 8 cores, so its time reads high. The time points are the steadier measure: the restore run fell from 17,759 to 16,376 at tt, 28,250 to 26,864 at ss_cold and 24,593 to 23,120 at ff_hot, and each power-up from 5,769 to about 4,150. The ten samples of the new deck took 35.2 CPU-minutes (longest 4.2), against 52.1 in the CI run of commit fbccd48.

The glitch and switching figures against the old deck with the pass at a 0.5 ns step limit (sample 3 has the largest glitch of the new deck's ten):

| Run | glitch_pct 2 ns old / new / 0.5 ns | switch_pct 2 ns old / new / 0.5 ns |
|---|---|---|
| tt | 0.2224 / 0.2224 / 0.2517 | 0.0677 / 0.0677 / 0.0677 |
| ss_cold | 7.7099 / 7.7099 / 6.0113 | 0.1195 / 0.1195 / 0.1197 |
| ff_hot | 6.8134 / 6.8134 / 6.9103 | 0.0340 / 0.0340 / 0.0340 |
| sample 3 | 3.1972 / 3.1972 / 3.4511 | 0.0783 / 0.0783 / 0.0717 |

At 0.5 ns the sample-3 pass takes another route (14 steps in 10.38 us against 16 in 10.88 us). The glitch figure is not converged at 2 ns: the same pass reads 7.71% at ss_cold against 6.01% at 0.5 ns, and 0.22% against 0.30% at tt after sub-nanosecond shifts of the steps. It is a figure of a few points on a 10 ns event, so its row is judged at the pass's 2 ns limit and both readings are kept here.

**A control vector set before a transient.** The first trial of the parked clock ran to 70 us, because a vector made with `let` before the restore run was not visible after its stop, so the clock never restarted and the pass never ended. The deck defines it after the stop; `.csparam` values are visible from every plot.

**An altered source places no time point.** A PULSE or PWL source altered in a paused transient sets no breakpoint until another breakpoint is hit, so it cannot force a point at its new corner. The clock's own edges can, which is why the parked clock restarts on a period boundary.

**ready fell again after a deep dip.** About 0.37 us after vdd was back above 1.62 V from 0.80 V, supply-good dropped for about 35 ns at tt while reference-good was still rising, so ready fell once more (dip bench at tt, schematic bias_ref, before commit fa4cbeb). That restarted the wait after ready, which is why the fresh search after that dip ended 4.46 us after vdd returned at tt against 4.03 to 4.08 us at ss_cold and ff_hot, and after a restore with load still high it started a background pass. Qualifying supply-good with a settled reference-good in bias_ref was the fix in view. The supply-good detector that keeps ready high at 1.62 V (bias_ref notes) no longer drops: after the same dip at tt ready rises once, the restore runs with no pass, and the fresh search ends 3.96 us after vdd returns (dip bench with `signoff sim`, circuit of commit fa4cbeb, schematic bias_ref).

**The replica switch at low codes.** With code 6.5 held, the turn-on moves the lanes 0.236% at ss_cold against 0.2%, and the switch gate reaches 90% 6.6 us (tt) and 7.1 us (ff_hot) after rep_en, and 6.5 us at ff_hot's own searched code 8.5, beyond the pass's 6 us wait. The ramp currents follow iin, which is 0.44 of its tt value at code 6.5. The switch and the wait are sized in the next piece of work; the circuit is unchanged here and the row is listed in signoff/pending.

## Comparator drains and offset

Figures come from benches/comparator.sp (`signoff sim signoff/niktailcal.toml comparator`, schematic strongarm in its calibration fixture, 0.5 mV of input, nine decisions) and the offset fixture benches/model/strongarm_offset.sp over 30 samples at tt.

**Drains above the supply.** At the clock edge node_a and node_b rose 0.634 V (tt), 0.486 V (ss_cold) and 0.721 V (ff_hot) above vdd, which forward-biases the reset pfets' drain junctions. Short reset pfets alone (0.42/0.15) still gave +0.457 V at tt, because most of the lift is the pair's channel forming on about 15 fF of floating drain. Each drain now carries a 3/2 NMOS gate (about 50 fF with the wire), and the drain reset pfets went from 0.42/2 to 0.42/0.5: 0.110, 0.095 and 0.143 V. The resolve time at 0.5 mV went from 3.24 to 4.26 ns at ss_cold.

**Drain capacitance with the weak reset.** With the capacitors and the old 0.42/2 drain reset, the inputs were still 52 mV off their sources 50 ns after the firing edge at tt (13 mV before), because the reset took about 45 ns to recharge the drains. The 0.42/0.5 reset recharges them in about 25 ns and leaves 8.0 mV at 50 ns and 0.13 mV at the next decision.

**A delayed drain reset.** Releasing 1/0.15 drain reset pfets through two long-channel inverters, with no added capacitance, held the drains to 0.10 V at ff_hot, but the kickback peak on the inputs rose to 223 mV and the trip shift in the circuit was no smaller. It was not kept.

**Offset.** The committed fixture stepped at up to 2 ns, which mis-steps the longer evaluation once the drains carry capacitance: with 4/2 capacitors 18 of 30 samples decided erratically along the ramp (2.80 mV). The fixture now steps at 0.25 ns, where the old comparator reads 2.61 mV (2.71 mV at 2 ns). The capacitors alone gave 1.98 mV, longer latch nfets (4/1) gave nothing, and the 24/1 pair with the capacitors and the short drain reset gives 1.74 mV.

**The trip moves with the kick.** The comparator's kick into the replica's sense nodes shifts the tail current at which it flips against the replica from +0.23% to +0.63% of the DC trip, with the same sign in both swap states, so the swapped search does not cancel it (benches/model/trip.sp at tt). Two decisions at tt lie 0.39 mV from the trip, and they now reverse: the tt search holds 23.5 where it held 22.5, and the lanes read +2.14 dBm against +1.97 dBm (iip3 bench). The 16/1 pair with the capacitors gives +0.43% and moves the code to 23, so the larger pair was kept for its offset. The error model sees the same shift (comparator_common_error_mv 0.46 against 0.24) and holds 23.5 too.

**The trip deck's ramp.** The model's trip deck ramps the tail 1% either side of the DC trip and reads where the comparator flips. With the new comparator the flip lies +1.41% above the DC trip at ff_hot, so it never flipped, and the model bench stopped at ff_hot in the CI run of commit f55ca2b, which also left the planted fault code_lines_crossed with nothing to catch. The ramp now spans 2% either side over twice the time, at the same 0.2% a decision, and the model bench at ff_hot holds 8.5 like the circuit (0.024 dB, 159 s).

**Trapezoidal steps and the new drains.** Under the trapezoidal rule at the iip3 bench's 1 ns step limit the search at ss_cold decided two inputs of 1.09 mV wrongly and held 45.5. At 0.2 and 0.5 ns, and under gear at 1 ns, it holds 46.5. The iip3 search now runs under gear at the same cost (160 to 180 s a corner), as every other whole-circuit search does.

## Replica switch at every code

Figures come from benches/replica_switch.sp at the searched code and with codes 6.5 and 51.5 held, extracted trim_dac and replica.

**Ramp currents from iin.** The ramp currents were copied from iin, so at code 6.5 the switch gate reached 90% 6.63 us (tt), 5.32 us (ss_cold) and 7.08 us (ff_hot) after rep_en, beyond the pass's 6 us wait, and the turn-on moved the lanes 0.236% at ss_cold. The ramp bias now comes from the reference through a 4/1 PMOS on vbp into the local diode pair, so nothing of the driver hangs on iin. A 0.42 um wide device on vbp gave its largest current at ss_cold (narrow-width effect), and the 4 um device tracks the core units.

**A linear ramp from the reference.** With the code-independent ramp, the lane step at code 6.5 grows as the ramp shortens: 0.59% at a 2.3 us turn-on and 0.31% at 4.1 us (ss_cold). No linear ramp meets both the 6 us wait and 0.2%. A 50 fF MIM capacitor from rep_gate to rep_cancel now holds the gate on a Miller plateau for 1.5 to 2 us where the replica turns on, so its release and the cancellation both run slowly there, and the rest of the ramp is quick. The gate reaches 90% in 3.2 to 3.7 us at every corner and code.

**Cancellation timing.** A stronger cancellation driver (0.84/1) moved the rep_cancel edge earlier but made it steep, and the cancellation overshot the release (0.33%, ss_cold, 6.5). XMCD is 4/0.5 with about 45 kohm of res_high_po in its source, so rep_cancel falls over the same span of gate voltage as the release (0.17%), and with the plateau 0.08%.

**Kick at the rep_en edge.** With the Miller capacitor, rep_up's charge sharing into the gate reached iin through rep_cancel and gave a 0.1% spike within 20 ns of rep_en. A slower enable inverter made it 0.126%. A 5/5 NMOS gate on rep_cancel (about 0.2 pF) cuts the kick from about 8 mV to 2 mV there.

**Turn-off.** A faster pull-down moved the lanes 0.28% (0.42/2) and 0.154% at ff_hot (0.42/6). It stays 0.42/8, a fall of about 4 us.

## Output noise

**Where the noise comes from.** A .noise breakdown at the held code (a deck equal to the noise bench within 0.1%) gives the mirror 51 to 67% of the output noise power, mostly thermal channel noise: its flicker noise is 11 to 17% of the total, bias_ref gives 18 to 31% and trim_dac about 11%. With the mirror's noise removed tt would still read about 0.118%.

**Attempts.** Capacitors of 2 and 5 pF on the mirror drains (x0 to x3) raised the noise to 0.222% and 0.271% at tt, because the cascodes lose their source degeneration. 5 pF on each lane output gave 0.161% and loads the lane tail at the second harmonic. Units of 16/2 gave 0.144% at tt, but the settle error at ff_hot rose to 0.466 mV. Units of 11.2/1.4 gave 0.159% and kept the settling, but they double the charge that the replica's units release when it switches (0.245% at ss_cold, code 6.5). Source degeneration needs headroom that the lane cascodes at ss_cold and 1.62 V do not have (68 mV of margin). The mirror is unchanged for noise, and the stretch row stays listed at 0.169 to 0.198%.

## Carry glitch

The figures below come from a working copy of the circuit of commit 8ad85cb with the changes named, not from the landed circuit. Scratch figures come from a deck of niktailcal_core with four lane loads that steps the code across 15.5 to 16, 23.5 to 24 and 31.5 to 32 and back on a running clock, measured as niktailcal/recal.py measures the pass (schematic trim_dac). Recal figures come from the recal bench with trim_dac redrawn and extracted.

**Register and equal loads.** A register of kit flops (two dfxtp_1 a bit, one for the line and one for its inverse, clocked on the falling edge of clk from one clkinv_4) fed true and complement lines into trim_dac, whose local inverters were removed, with dummy switch gates so that every line carried 32 gates. With buf_2 drivers the scratch deck still read 7.57% at ss_cold, one-sided and recovering with the mirror's time constant. The short switches' current depends on their drain, so a cell's cascode node sat 62 mV lower while it dumped to vss than while it fed iout, and each cell that turned on took that charge from iout.

**A dump sink.** Dumping into an 8/1 NMOS diode like the mirror's input unit, instead of vss, holds the cascode node within 1 mV across the switch and gave 1.77% in the scratch deck.

**Dummies on vdd.** Dummy gates with source and drain on vdd form their channels 1.1 V below vdd while the real switches hardly invert, so the lines with many dummies rose late. With the dummies on the sink and clkbuf_4 drivers the scratch deck read 0.52% at ss_cold.

**Non-inverting drivers.** Through buf_2 or clkbuf_4 a rising line comes 25 ps (ff_hot) to 120 ps (ss_cold) after a falling one, so the output gates' charge reaches iout in two parts. clkinv_2 drivers fed from the flop that holds the inverse bring the split to 58, 11 and 22 ps (tt, ss_cold, ff_hot). On the recal bench this design read 2.61% at ss_cold and 2.75% at ff_hot, with the held codes, the step figures and the lane IIP3 after the pass unchanged, and the redrawn trim_dac (133.2 by 77.6 um, common-centroid array unchanged) passed DRC and LVS with its block row within 0.21%.

**Why it is not in the circuit.** With the register, the complement lines and the larger extracted DAC, every whole-circuit run took about three times its CPU time (iip3 at tt 564 s against 166 s, recal at ss_cold 20 minutes), which CI's cost budget cannot carry, and the row was still missed. With every block schematic the iip3 bench at tt took 405 s against 150 s for the landed circuit, both searching to 22.5, so the cost comes from the register and the DAC's added devices rather than from the larger extraction. Two causes remain: the rising and falling lines still cross apart on the extracted DAC (a dip of 2.6% about 2 ns after the edge at ss_cold), and at ff_hot every half-LSB step reads 0.44 to 0.50% because one output switch's gate charge is left uncancelled at each step. The complement lines also move the lanes before the true lines cross half the supply, so the recal record's turn-on window, which ends at the first change of the true lines, read 0.438% of switching at ff_hot. A series 1 kohm and 1 pF on the DAC side of iout gave 0.55% with buf_2 drivers (scratch, ideal R and C), and is a capacitor that the search must settle through (F-1). The next candidates are charge cancellation within each bit, so that a half-LSB step leaves no net charge on iout, and a latch per bit whose two lines cross together.

**The replica after a restore.** The power-on reset turns the replica on, and with the new fast pull-up its gate is fully up by the time a restore ends the wait, so after the restore it falls over about 3.5 us. The drift deck reads the lanes only once the replica's gate has been down for 1 us, and its reading 1.5 us after the restore found the gate still up at every corner, so the drift row printed nothing in the CI run of commit f55ca2b. The deck now reads 6 us after the restore (gate down 3.1 to 4.0 us after it), and gives 19.43, 19.31 and 19.35% at tt, ss_cold and ff_hot against 19.24 to 19.35% before. The iip3 record, which starts 1.8 us after its restore, and the recal bench's frozen-code record, 3.7 us after its restore at ss_cold, now hold the end of that turn-off, which moves the lanes by less than 0.11% (replica_switch rows).

**CI cost after the mends.** The clean-clone CI run of commit f5e83bc took 253.2 CPU-minutes (37.5 minutes on 8 cores, longest run 10.39 minutes for the powerup bench's 100 us ramp), against 234.8 in the run of commit 3c2c229. The iip3 mismatch runs grew most (25.8 against 20.5 CPU-minutes), where the search now runs under gear, and the model bench's trip deck runs twice as long with its wider ramp (8.0 against 7.5). The comparator bench adds 0.4. The figures are wall times on a loaded machine, which moved by up to 30% between runs of the same decks before.
