# niktailcal

niktailcal is a self-calibrating tail-bias generator for the four CTLE input pairs of a PAM4 receive path, in SKY130 at transistor level. At power-up it trims a replica of the lane pair until the pair runs at 200 mV of overdrive, then mirrors that current to the four lane tails, so that lane IIP3 stays at or above +1 dBm over process, a 1.62 to 1.98 V supply and -40 to 125 C.

The trim reads the pair's large-signal law directly. The bench holds the replica's gates 100 mV apart around the lanes' 1.30 V common mode, and a square-law pair at 200 mV of overdrive then splits its tail 2.877 to 1. Both replica drains hang from identical 23-unit res_high_po strings with a tap 8 units down, so the tap of the high-current side equals the drain of the low-current side exactly at a 23:8 split. A StrongARM comparator reads that pair of nodes and a 6-bit successive-approximation search sets the DAC code. The search runs twice, the second time with the gates and the comparator inputs swapped, and the rounded mean of the two codes is held in half-LSB steps, which cancels the pair's offset, the load mismatch and the comparator's offset to first order.

Once the code is held, the replica tail and the comparator are switched off. When the die temperature moves, the host raises talarm and a background pass runs while the lanes carry data: the replica is switched on again through a slow ramp, and the held code walks one half-LSB a step to the flip of each swap state and then to the rounded mean of the two flips. A supply dip keeps the code, because only the power-on reset in bias_ref clears it, and a pass checks the code when the supply is good again. A stored code can be restored at power-up through load, code_in and half_in instead of a search.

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

| Cell | Files | Function |
|---|---|---|
| bias_ref | ip/bias_ref.sp | cascoded beta multiplier (K = 8, res_high_po), start-up, cascode bias, supply-good and reference-good detectors, ready, power-on reset with hysteresis and a stretched pulse |
| trim_dac | ip/trim_dac.sp, layout/trim_dac.py | 6-bit binary cascoded PMOS steering DAC on a base of 6 units, plus a half-LSB cell |
| replica | ip/replica.sp, layout/replica.py | replica pair (the lane's 4 x 2/1 nfet_01v8), swap gates, 23-unit load strings with taps at 8, sense mux |
| strongarm | ip/strongarm.sp | StrongARM latch with NOR set-reset output latch |
| dist_mirror | ip/dist_mirror.sp | cascoded NMOS mirror, 5 units to each lane and 4 to the replica (k = 5:4), with a cascode bias that follows its input current, and the replica tail's switch with a ramped gate |
| niktailcal | ip/niktailcal.sp | top level: the blocks, the clock buffer, kit cells between the logic and the analog, the logic in d_cosim |
| sar_ctrl | logic/sar_ctrl.sv | power-up search, restore, background pass on an alarm or after a dip, run in ngspice through d_cosim and Verilator |

bias_ref.sp and trim_dac.sp are typed out by the scripts in ip/gen/ (`make netlists`) because their unit cells repeat, so edit the scripts. The other cells are plain SPICE files, edited directly.

## Layout

trim_dac and replica, the two cells whose matching sets the trim, are drawn by one klayout.db script each, which places unit devices from the kit's Magic generators. `make layout` builds build/layout/trim_dac.gds and build/layout/replica.gds, and `make layout-png` redraws the pictures in doc/. Every locked row simulates the two cells from their extracted netlists (capacitance only), and signoff/niktailcal_drawn.toml checks their DRC, LVS and one row on each block alone.

Sizes come from signoff/niktailcal_drawn.toml in the CI run of commit cb225c3 (5535 and 8791 um2).

| Cell | Size | Matching |
|---|---|---|
| trim_dac | 75.9 x 72.9 um | 71 unit sources (8/1) in a 3 x 25 array, every binary group, the base and the half cell centred on the array's centre, a ring of dummy units, n-tap strips between rows; cascodes, switches and inverters in one slice per group below the array |
| replica | 362.5 x 24.3 um | pair as ABBA over BAAB with end dummies; both load strings interdigitated unit by unit in one row with both taps at the same place, the sense legs in a second row under the taps; switches in mirrored columns; kickback capacitors mirrored about the centre line |

![trim_dac](doc/trim_dac_layout.png)

![replica](doc/replica_layout.png)

The replica is one long strip because its 76 resistor units sit in two rows, one pattern a string. Folding the strings into more rows would make it squarer.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 20 MHz, needed while busy is high or done is low |
| vcalp, vcaln | input | VCM + 50 mV and VCM - 50 mV, VCM = 1.30 V, needed while busy is high or done is low |
| talarm | input | temperature alarm; a rising edge after the power-on reset requests a background pass (asynchronous) |
| load, code_in0 to code_in5, half_in | input | restore a stored code when ready first rises, instead of a search |
| itail0 to itail3 | output | lane tail currents, sunk from the lane pairs' common sources |
| done | output | high once a valid code is held, and through a background pass |
| busy | output | high while a search or pass runs or is pending |
| range_err | output | the last search or pass ended at a rail or at the pass's step cap |
| code0 to code5, half | output | the held code |

## Results

The figures below come from the clean-clone run of .ci/run (`make test`) on commit c726a6e, whose table `signoff run` writes to build/signoff/niktailcal/spec/table.md. trim_dac and replica are simulated from their extracted netlists (capacitance only) in every bench that holds them, while bias_ref, dist_mirror, strongarm and the kit's standard cells stay schematic with estimated wire loads. signoff's table reads "met on the schematic" for every analog row, because every bench also holds cells that are simulated from their schematics. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low), and the mismatch runs use fixed seeds at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lane IIP3 after calibration, tt | at least +1 dBm | +2.14 dBm | tt | met, extracted core |
| Lane IIP3 after calibration, every corner | at least +1 dBm | +1.93 dBm | ff_hot | met, extracted core |
| Lane IIP3 after calibration, 10 mismatch samples | at least +1 dBm | +1.92 dBm | tt sample 3 | met, extracted core |
| IIP3 spread over corners and mismatch | at most 2.0 dB | 0.27 dB | tt sample 3 to tt sample 2 | met, extracted core |
| Lane IIP3 with the tt code held, no calibration | (reported) | -0.52 to +5.82 dBm | ss_cold to ff_hot | stretch, missed at ss_cold |
| Calibration time after vdd reaches 1.62 V, 1 us ramp | at most 5 us | 4.24 us | tt | met, extracted core |
| Calibration time, 100 us ramp (project row) | at most 5 us | 0 us | tt | met, extracted core |
| Supply current less the delivered outputs, replica tail off | at most 300 uA | 91.2 uA | tt | met, extracted core |
| Worst output from the mean of four, 30 mismatch samples, at the searched code | at most 3% | 1.44% | tt sample 25 | met, extracted core |
| Output change from 1.62 to 1.98 V, code frozen | at most 4% | 0.10% | ss_cold, -40 C | met, extracted core |
| Reference start-up after 1.62 V, 1 us and 100 us ramps | at most 5 us | 0.27 us | tt, 1 us | met, extracted trim_dac |
| Model lane IIP3 against the transistors | at most 0.5 dB | 0.012 dB | ff_hot | met, model against extracted core |
| Search logic, self-checking bench | 0 failures | 0 | | met, RTL |
| Search logic, reset test in Icarus | 0 unknown outputs | 0 | | met, RTL |
| Search logic through the sky130_fd_sc_hd flow | 0 violations | 0 | | met, routed |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 4.748 ns | | met, routed |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.211 ns | | met, routed |
| Cascode margins at the crossings that the corners reach (three project rows) | at least 50 mV | 112 mV | ff_hot at -40 C | met, extracted core |
| Lane IIP3 after a background pass, code held at 27 C (project rows) | at least +1 dBm | +1.93 dBm | ff_hot; +1.95 dBm over 10 samples | met, extracted core |
| Held code after the pass against a fresh power-up (project rows) | at most 0.5 LSB | 0.5 LSB | samples 3 and 8; 0 at every corner | met, extracted core |
| talarm to the end of the pass (project rows) | at most 50 us | 18.4 us | ss_cold | met, extracted core |
| Largest lane current step during a pass (project rows) | at most 5% | 3.84% | ff_hot | met, extracted core |
| Lane current peak while the replica tail turns on or off, recal (project rows) | at most 0.2% | 0.109% | ff_hot; 0.113% over 10 samples | met, extracted core |
| Largest lane excursion beyond the settled levels at a pass step (project rows) | at most 0.5% | 7.79% | ss_cold; 3.33% over 10 samples | missed, listed |
| Same as the recal peak, core at the searched code (replica_switch, on and off) | at most 0.2% | 0.093% (on), 0.109% (off) | ff_hot | met, extracted core |
| Same, codes 6.5 and 51.5 held (project rows) | at most 0.2% | 0.082% (on), 0.101% (off) | ff_hot, code 6.5 | met, extracted core |
| Comparator pair drains above vdd, comparator bench (project row) | at most 0.3 V | 0.143 V | ff_hot | met, schematic strongarm |
| Comparator resolve time at 0.5 mV, and wrong decisions (project rows) | at most 10 ns, 0 | 4.26 ns, 0 | ss_cold | met, schematic strongarm |
| Code change after a dip to 1.30 V, clock running and stopped (project rows) | 0 | 0 | every corner | met, extracted core |
| Lane error 1 us after vdd is back above 1.62 V (project rows) | at most 10% | 0.0096% | tt, clock running | met, extracted core |
| Fresh search after a dip below the power-on trip (project rows) | within 5 us, same code | 4.03 us, code unchanged | ss_cold | met, extracted core |
| Dip ending at the trip, another code held with done high (project row) | 0 | 0 | every corner | met, extracted core |
| Power-on reset trip, rising and falling, corners and 30 samples (project rows) | 0.9 to 1.2 V | 0.923 to 1.125 V; samples 0.971 to 1.073 V | ff_hot falling to ss_cold rising | met, schematic bias_ref |
| ready on a supply held at 1.62 V after a 100 us ramp, ss, tt and ff at -40 C with low passives (signoff/niktailcal_ready.toml) | 0 samples low | 0 of 60 samples; ready rises at 1.549 V at most | tt sample 27 | met, schematic bias_ref |
| Overdrive drift from 27 to 85 C, code frozen | at most 25% (stretch) | 19.4% | tt | met, extracted core |
| Output current noise at the searched code, 10 kHz to 100 MHz, estimate from .noise | at most 0.1% (stretch) | 0.197% | ff_hot | missed, extracted core |

The held codes are 23.5 at tt, 46.5 at ss_cold and 8.5 at ff_hot, and the error model predicts the same three. With the code frozen from a power-up at 27 C, the lanes read +2.13 dBm at tt, -0.32 dBm at ss_cold (-40 C) and +5.30 dBm at ff_hot (125 C) at the corners' temperatures (recal bench, printed only), and the background pass brings them back to +1.93 to +2.13 dBm. The supply current at tt is 91.2 uA once the code is held, because the replica tail and the comparator are then off; the search logic's own power, which the Verilated logic does not draw in the analog benches, is 79.3 uW held (clock running) and 98.6 uW searching at 20 MHz (flow bench, routed, tt Liberty), about 44 and 55 uA at 1.8 V, and nothing with the clock stopped. The drawn cells pass DRC and LVS in signoff/niktailcal_drawn.toml (SIGNOFF PASS in the same run), with their block rows at every corner: the DAC's ratio of the currents at codes 46 and 17.5 lies within 0.21% of the device-count ratio (limit 1%), and the replica trips within 0.02% of the 23:8 branch ratio (limit 1%). signoff/niktailcal_ready.toml holds bias_ref alone on a supply that ramps over 100 us to 1.62 V and stays there for 300 us, at -40 C with low passives, where the supply-good level is highest: the nominal die raises ready at 1.532 V (ss), 1.537 V (tt) and 1.539 V (ff), and 30 mismatch samples at each of ss and tt raise it at 1.523 to 1.549 V, none staying low (SIGNOFF PASS in the same run). signoff/niktailcal.toml ended SIGNOFF OPEN in the same run: every row that missed stands in signoff/pending (the glitch rows and the stretch rows), and everything else passed. All five planted faults are caught: a lane of dist_mirror with one unit missing fails iip3 (+0.94 dBm at ss_cold; +1.04 dBm at ff_hot), code bits 4 and 5 crossed at the top level fail model_iip3 at ss_cold (1.63 dB), the held mean without its rounding term and a pass that steps a whole LSB fail logic_bench (1810 and 1684 failures), and a replica tap wired one unit off fails LVS. 

The datasheet, doc/datasheet.md, gives the electrical characteristics over the corners, the calibration sequence and the yield. `make yield` runs the error model over 10,000 mismatch samples and writes doc/yield.md.

`make crossings` runs each block's shortest bench, iip3, powerup, settle and noise at the CI corners and at the crossings of the supply, temperature and passive ranges, outside CI. On commit f55ca2b, with trim_dac and replica extracted, the least lane IIP3 was +1.82 dBm (ss, 125 C, 1.62 V, passives low), the held codes ran from 6.5 to 51.5, every calibration finished within 4.24 us, and the closest decision of a search lay 0.236 mV from the trip (ff_hot). doc/design_review.rst has the table.

Everything not met or not built yet is listed in signoff/pending, which CI prints.

## Using it

The project needs the `signoff` command of this machine, which runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make sim     # whole circuit calibrating at tt: code, calibration time and lane IIP3
make test    # IIP3 measurement tests, then signoff run on every configuration in signoff/
```

Besides signoff, the checks use ngspice, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME, with the sky130A PDK in $PDK_ROOT. Python needs the packages in requirements.txt.

| Target | What it does |
|---|---|
| `make layout` | builds the two drawn cells (Magic and KLayout's Python module) |
| `make flow` | runs sar_ctrl through the OpenROAD flow as the flow bench does, about 4 minutes |
| `make yield` | the error model's mismatch-yield sweep, 10,000 samples at tt, about 30 minutes on two jobs; writes doc/yield.md |
| `make datasheet-plots` | redraws the datasheet's plots from the last signoff run and doc/yield_histogram.csv |
| `make crossings` | the CI corners and the crossings, 54 runs, about 17 minutes with six jobs (`--jobs`, four by default) |
| `make talarm` | frozen-code lane IIP3 after the die cools, codes held from 27 C and 125 C, tt, ss and ff at 1.62 V, 27 runs; writes doc/talarm.md |
| `make cost` | CPU time of the last `signoff run`, bench by bench, from its run folders; writes doc/ci_cost.md |

`make test` is what CI runs (.ci/run installs what it needs first, and prints the cost record at the end). In the clean-clone CI run of commit 5af37f1 on this machine (8 cores) `make test` took 70.1 minutes, and its simulations cost 476.2 CPU-minutes with the longest run at 17.58 minutes (doc/ci_cost.md, from `make cost` on that run's folders), over the budget of 120 CPU-minutes and 4 minutes a run. The run of f417e28, with the same circuit and decks, took 63.2 minutes and 423.0 CPU-minutes; most benches took longer in the later run (the recal and match mismatch runs 17% and 19%), a few as long or less (the planted-fault runs), and the spread was not looked into further. The run of c726a6e, with the same circuit and decks, took 65.8 minutes and 433.4 CPU-minutes, the run of f5e83bc took 37.5 minutes and 253.2 CPU-minutes, and that of 3c2c229 35.0 minutes and 234.8 CPU-minutes. Most of the difference is the machine, whose speed changes from one session to the next: the iip3 bench at tt on the circuit of commit b53f7de took 229 s of CPU on the machine of the c726a6e run, against a mean of 156 s for an iip3 run in the run of f5e83bc. The supply-good branch that c726a6e's parent added to bias_ref costs about 5% of a whole-circuit run: the same bench took 242 s on the new circuit, and the iip3_uncal deck at tt takes the same time points and iterations on both circuits with 5% more analysis time. Almost every whole-circuit run searches at power-up, for 40 to 60 s of CPU, and those searches are left as they were, so signoff/pending still lists the budget (ci_time). The longest runs are the powerup bench's 100 us ramp and the recal runs at ss_cold and ff_hot.

The IIP3 measurement (niktailcal/iip3.py) is product code: it reads the bench's two-tone record, takes a coherent single-bin DFT at the tones and the IM3 sidebands, and returns P_IIP3 = P_s + (P_out - P_IM,out) / 2 for the worse sideband, with P_s the power of one tone in the 100 ohm differential shunt. It fails when a tone arrives more than 0.5 dB from the level that the bench states (-10 dBm).

The error model (niktailcal/model.py) is product code too. Its bench, niktailcal/model_bench.py, simulates the replica with the comparator's flip points, the DAC and mirror at nine codes, and the lane pair's DC transfer at the predicted tail current, all at the corner under test, and then runs the iip3 deck once on the whole circuit. The model runs the same -10 dBm two-tone through the lane's DC transfer and measures it with niktailcal/iip3.py. tests/test_model.py holds its known answers.

The recal bench's step, glitch and switching figures come from niktailcal/recal.py, which reads the bench's record of the code, rep_en and the four lane currents through a pass, with its tests in tests/test_recal.py.

The search logic's testbench and reset test are in logic/tb/, and its flow (config.mk, constraint.sdc, run.py, and the activity reader activity.py with power_tb.sv for the power figures) in logic/flow/.

## Documents

doc/datasheet.md is the datasheet. doc/design_review.rst holds the review of the plan and what covers each case. doc/design_notes.md keeps the design failures met on the way, with their causes and fixes. doc/talarm.md (`make talarm`) holds the frozen-code IIP3 behind the host's talarm threshold, and doc/ci_cost.md (`make cost`) the CPU time of the CI run named in it. Both are generated; edit their scripts.
