# Mismatch yield of the calibration (model)

The error model was run on 10,000 mismatch samples at tt (seed 1), with the nominal blocks simulated at tt and the mismatch sizes below. Each sample draws a replica trip error, a comparator offset, the DAC's unit errors, the mirror's output errors and the comparator's decision noise on every decision, runs both searches as sar_ctrl does, and reads each lane's IIP3 from the lane pair's simulated DC transfer at its own tail current. Lane pairs are taken as nominal. The nominal model holds code 23.5 and gives +2.14 dBm.

It was run as `python3 -m niktailcal.yield_sweep` on commit f5e83bc (dirty).

## Mismatch sizes

| Term | Sigma | Source run (30 fixed-seed samples at tt unless noted) |
|---|---|---|
| Replica trip, part that changes sign with swap | 4.181% | `signoff sim signoff/niktailcal.toml model_trip --corner tt --samples 30 -j 2 --out build/yield/model_trip` |
| Replica trip, part that stays with swap | 0.178% | `signoff sim signoff/niktailcal.toml model_trip --corner tt --samples 30 -j 2 --out build/yield/model_trip` |
| Comparator offset | 1.736 mV | `signoff sim signoff/niktailcal.toml model_comparator --corner tt --samples 30 -j 2 --out build/yield/model_comparator` |
| DAC unit cell | 3.238% | `signoff sim signoff/niktailcal_drawn.toml dac_block --corner tt --samples 30 -j 2 --out build/yield/dac_block`, from the spread of the code 46 over code 17.5 ratio |
| Lane output of the mirror | 0.576% | `signoff sim signoff/niktailcal.toml match --corner tt --samples 30 -j 2 --out build/yield/match`, from the mean worst-of-four distance |
| Replica output of the mirror | 0.644% | the lane figure for four units against five |
| Noise at the comparator's input nodes, each decision (estimate from .noise) | 0.277 mV | `signoff sim signoff/niktailcal.toml model --corner tt --samples 0 -j 2 --out build/yield/model` |
| StrongARM's own input-referred noise, each decision (estimate from .noise) | 0.213 mV | `signoff sim signoff/niktailcal.toml model --corner tt --samples 0 -j 2 --out build/yield/model` |
| Decision noise drawn, root-sum-square of the two | 0.349 mV | |

Both noise terms are estimates from .noise, since ngspice's devices are silent in transient. The StrongARM's own term is its input pair's density read through the integration window that a transient of the comparator gives.

## Results

IIP3 is the worst of the four lanes in each sample. Yield counts the samples whose four lanes all reach +1 dBm, and spread is the maximum less the minimum. The first search alone holds (code1 + code1 + 1) / 2, the same centring without the swapped search.

| Held code from | Mean (dBm) | Sigma (dB) | Min | 0.1% | 1% | 50% | 99% | Max | Spread (dB) | Yield |
|---|---|---|---|---|---|---|---|---|---|---|
| both searches | +2.02 | 0.056 | +1.82 | +1.85 | +1.89 | +2.02 | +2.15 | +2.21 | 0.40 | 100.00% |
| first search alone | +2.03 | 0.245 | +1.00 | +1.26 | +1.44 | +2.04 | +2.61 | +3.08 | 2.08 | 100.00% |

| Held code from | Mean | Sigma (LSB) | Min | Max |
|---|---|---|---|---|
| both searches | 23.02 | 0.344 | 22 | 24 |
| first search alone | 23.04 | 1.434 | 17.5 | 29.5 |

The histogram of the worst-lane IIP3, in 0.02 dB bins, is in yield_histogram.csv beside this file.
