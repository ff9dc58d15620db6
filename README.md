# tacrx

tacrx is a 5.725 to 5.825 GHz direct-conversion receiver front end on IHP SG13G2, for the Wi-Fi radio of a wireless microcontroller. It converts a 50 ohm RF input to differential I and Q baseband with at least 18 dB of conversion gain, from a 2.3 to 2.7 V supply shared with a CPU, over -40 to 85 C. Every block is hand-written SPICE on npn13G2, rsil, rppd and cap_cmim, with lumped coils of Q = 12.

A cascode LNA with inductive emitter degeneration drives two Gilbert-cell mixers. Each mixer input pair takes the single-ended LNA output on one base and holds the other at AC ground, so the pair itself is the balun. The LO arrives at twice the RF (11.45 to 11.65 GHz) and a master-slave CML divide-by-2 makes the four quadrature phases, so no polyphase filter is needed and no LO energy lies in the receive band.

```
                       vdd 2.3-2.7 V
 rfin -pad-Cb-Lb-+ tacrx_lna +--> tacrx_mixgm I --+            +--> tacrx_bbload I --> bbip, bbin
                  Le cascode +--> tacrx_mixgm Q --+ tacrx_core +--> tacrx_bbload Q --> bbqp, bbqn
 lop, lon ---------- tacrx_loin ------------------+ div2, EF,
                                                    I and Q quads
 iref -------------- tacrx_bias --> bias lines to every block
```

## 1. Results

Most figures below come from one run, named CI-f83e088 in the table: `.ci/run` on a clean clone of commit f83e088, whose `signoff run signoff/tacrx.toml` ran whole on the schematic netlists with estimated pad and wire loads (nothing is drawn or extracted yet). Rows that the later changes to the vcas drop, the supply deck and the divider deck moved name their own runs: sim-f9b5f14 is `signoff sim signoff/tacrx.toml lna op --corner tt,ss_cold,ff_hot` on commit f9b5f14, sim-6eb22a7 is `signoff sim signoff/tacrx.toml supply --corner tt --at lo_emf=0.3` on commit 6eb22a7, sim-split is `signoff sim signoff/tacrx.toml div --corner tt,ss_cold,ff_hot --at lo_emf=0.3 --at split=1e-3` on commit 6eb22a7, mismatch-afa7822 is `make mismatch` on commit afa7822, and sim-5a399c9 is `signoff sim signoff/tacrx.toml op --corner ff_hot --at vdd=2.7 --at temp=-40` on commit 5a399c9. The rsil device that commit 8195bbf added to the bias block changed the draw of every later device, so the mismatch rows of mismatch-afa7822 are new samples, not those of CI-f83e088. Each row is held at tt, ss_cold (2.3 V, -40 C, slow devices) and ff_hot (2.7 V, 85 C, fast devices) unless it says otherwise. Rows marked "own" are the project's additions: most run at the weaker reading of the LO level (0.3 V open-circuit per side), one holds a crossing of the ranges and two the divider start from a small split.

| Row | Limit | tt | Worst corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| function_tt, conversion gain at tt | >= 18 dB | 24.61 dB | tt (tt only) | schematic | met | CI-f83e088 |
| conv_gain | >= 18 dB | 24.61 dB | 23.15 dB, ff_hot, 11.65 GHz | schematic | met | CI-f83e088 |
| s11 | <= -9 dB | -33.2 dB | -16.9 dB, ff_hot | schematic | met | sim-f9b5f14 |
| lna_nf | <= 4.5 dB | 1.93 dB | 2.06 dB, ff_hot | schematic | met | sim-f9b5f14 |
| lna_stability, mu from 1 to 30 GHz | >= 1 | 1.130 | 1.107, ss_cold | schematic | met | sim-f9b5f14 |
| iq_gain | <= 0.4 dB | 0.003 dB | 0.005 dB, ff_hot | schematic | met | CI-f83e088 |
| iq_phase | <= 3.7 deg | 0.013 deg | 0.020 deg, ff_hot | schematic | met | CI-f83e088 |
| iq_gain_mismatch, 10 samples | <= 0.4 dB | 0.209 dB | tt only | schematic | met | mismatch-afa7822 |
| iq_phase_mismatch, 10 samples | <= 3.7 deg | 1.38 deg | tt only | schematic | met | mismatch-afa7822 |
| psrr | >= 40 dB | 92.9 dB | 89.6 dB, ss_cold | schematic | met | CI-f83e088 |
| psrr_mismatch, 10 samples | >= 40 dB | 48.9 dB | tt only | schematic | met | mismatch-afa7822 |
| power | <= 70 mW | 48.5 mW | tt only | schematic | met | CI-f83e088 |
| hbt_vce at 2.7 V | <= 1.5 V | 1.348 V | 1.414 V, ss_cold | schematic | met | sim-f9b5f14 |
| hbt_vce_fast_cold (own), 2.7 V, fast devices and passives at -40 C | <= 1.5 V | | 1.407 V (ff_hot only) | schematic | met | sim-5a399c9 |
| divider_range, both LO ends and levels | 1.9999 to 2.0001 | 2.0000 | 2.0000 at every corner | schematic | met | CI-f83e088 |
| model_agreement | <= 0.5 dB | | | | pending, model not built | |
| nf_cascade (stretch) | estimate | | | | pending, model not built | |
| iip2 (stretch) | >= 30 dBm | | | | pending, model not built | |
| offset_i (stretch), sigma of 10 samples | <= 1 mV | 3.19 mV | tt only | schematic | missed | mismatch-afa7822 |
| offset_q (stretch), sigma of 10 samples | <= 1 mV | 1.22 mV | tt only | schematic | missed | mismatch-afa7822 |
| conv_gain_lo_low (own) | >= 18 dB | 24.36 dB | 22.75 dB, ff_hot | schematic | met | CI-f83e088 |
| iq_gain_lo_low (own) | <= 0.4 dB | 0.004 dB | 0.007 dB, ff_hot | schematic | met | CI-f83e088 |
| iq_phase_lo_low (own) | <= 3.7 deg | 0.017 deg | 0.026 deg, ff_hot | schematic | met | CI-f83e088 |
| iq_gain_mismatch_lo_low (own), 10 samples | <= 0.4 dB | 0.211 dB | tt only | schematic | met | mismatch-afa7822 |
| iq_phase_mismatch_lo_low (own), 10 samples | <= 3.7 deg | 1.31 deg | tt only | schematic | met | mismatch-afa7822 |
| psrr_lo_low (own) | >= 40 dB | 92.0 dB | 88.9 dB, ss_cold | schematic | met | CI-f83e088 |
| psrr_mismatch_lo_low (own), 10 samples | >= 40 dB | 46.3 dB | tt only | schematic | met | sim-6eb22a7, mismatch-afa7822 |
| divider_start_split (own), 1 mV start, LO periods | <= 3 | 0.17 | 0.62, ss_cold | schematic | met | sim-split |
| divider_range_split (own), 1 mV start | 1.9999 to 2.0001 | 2.0000 | 2.0000 at every corner | schematic | met | sim-split |

Commits 55d64cb to 559f94f, made after this run, strengthened the quad drive, doubled the quad devices and enlarged the baseband load resistors for the offset rows. On 559f94f `signoff sim signoff/tacrx.toml rx --corner tt --samples 10 --at flo=11.65e9` gave 0.54 mV (offset_i) and 0.97 mV (offset_q), both met, and the rows that the change can move stayed inside their limits. The tacrx_core note, section 5, gives those runs, and the table above stays that of run CI-f83e088 until the next clean-clone run.

The rx bench also prints the gain of each path, the LNA collector current and the least Vce of the mixer and core devices over its window. Run CI-f83e088 printed the values below at 11.45 GHz (11.65 GHz differs by less than 0.2 dB and 2 mV).

| Corner | Gain I | Gain Q | LNA current | Least Vce, mixer and core |
|---|---|---|---|---|
| tt | 24.73 dB | 24.74 dB | 5.07 mA | 0.505 V |
| ss_cold | 25.78 dB | 25.78 dB | 4.69 mA | 0.542 V |
| ff_hot | 23.18 dB | 23.18 dB | 6.03 mA | 0.429 V |

The least Vce stays above the floors of 0.45 V at -40 C and 0.35 V at 85 C. The rx run at 10 dB more drive (`make compression`, -40 dBm, tt, 11.45 GHz) was made on the working tree just before commit 55de341, whose circuit equals that of f83e088, and its raw file was read with `python3 -m tacrx.measure rx`. It gave 24.717 dB against 24.734 dB at -50 dBm, a change of 0.017 dB.

The bias and mixgm decks are design benches with no row. `signoff run` lists them as not run, and `make bench BENCH=bias` runs them.

The noise figure of the LNA comes from .noise on transistors. ngspice has no periodic noise analysis, so no noise figure of the clocked mixer is given yet; the cascaded figure will be a model estimate.

Every open item, with its reason, is in `signoff/pending`, which CI prints.

## 2. Use

The nominal receiver at the typical corner, at both ends of the LO range and both LO levels, with no mismatch samples (four rx runs side by side, about a minute of wall time):

    make sim

The rx and supply rows under mismatch at tt (the 10-sample runs of both LO levels, with their nominal runs):

    make mismatch

The tests and every sign-off configuration, as CI runs them:

    make test

`make bench BENCH=lna CORNER=ss_cold` runs one bench at one corner, `make tables` regenerates the device tables, `make compression` the compression run and `make crossings` the block benches at the crossings of the ranges (outside CI). `JOBS` sets the cores that a target may use (4 by default).

The project needs the sign-off command `signoff`, installed on the machine with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the model and the remaining planted faults land, the verdict of the receiver is SIGNOFF OPEN, with every failed item on the pending list.

## 3. Run time

The times below were taken on this machine (AMD EPYC, 8 cores, with other jobs running) with `time`. The rx and supply runs were `ngspice -b` in a run folder that `signoff sim` had written at tt, 11.45 GHz and 0.6 V LO, with signoff's own ngspice set-up (one thread), an rx and a supply run side by side. Each figure is the range of two such pairs (four for the supply run after the change). "Before" is the deck of commit ace0aaa (gear, 2 ps steps, 10 ns settling, rx saving every node), "after" the deck of commit e0ea04a (trapezoidal, 3 ps steps for rx and 4 ps for supply, 5 ns settling for rx and 10 ns for supply, rx saving 45 vectors).

| Run | CPU | Wall |
|---|---|---|
| rx, one run at tt, before (raw file 75.8 MB) | 62 to 63 s | 63 s |
| rx, one run at tt, after (raw file 3.5 MB) | 41 s | 41 s |
| supply, one run at tt, before | 63 to 65 s | 63 to 65 s |
| supply, one run at tt, after | 47 to 51 s | 47 to 51 s |
| div, one run at tt | 35 s | 37 s |
| op, one run at tt | 8 s | 8 s |
| `make sim`, two rx runs side by side | 82 s | 41 s |
| `make crossings`, 42 runs on 3 cores | 19.3 min | 6 min 37 s |
| `make mismatch`, 46 runs on 3 cores, run mismatch-afa7822 | 31.1 min | 10 min 46 s |
| whole `.ci/run`, run CI-f83e088, before | 90.6 min | 12 min 1 s |
| whole `.ci/run` after these changes | not yet measured | not yet measured |

The rx deck was checked against runs at 1 ps steps and 10 ns settling. At 3 ps steps and 5 ns settling it read the figures below (the 11.45 GHz run on the cells of commit ace0aaa, the others on those of commit e0ea04a, whose circuit equals that of 6eb22a7).

| Corner, LO | Gain, 3 ps | Gain, 1 ps | I/Q phase, 3 ps | I/Q phase, 1 ps |
|---|---|---|---|---|
| tt, 11.45 GHz, 0.6 V | 24.753 dB | 24.750 dB (gear) | 0.027 deg | 0.013 deg (gear) |
| tt, 11.65 GHz, 0.3 V | 24.375 dB | 24.381 dB | 0.027 deg | 0.004 deg |
| ff_hot, 11.65 GHz, 0.6 V | 23.141 dB | 23.137 dB | 0.037 deg | 0.006 deg |

Gear at 4 ps read the gain at tt 0.051 dB low, so the step and the method were changed together. Trapezoidal steps of 4 ps held the gain but read the phase at ff_hot as 0.19 degrees, so rx keeps 3 ps, which cost about the same CPU time at tt. The supply deck keeps 10 ns of settling, because sample 7 of psrr_mismatch_lo_low on the cells of commit ace0aaa read 44.94 dB with 5 ns and 44.67 dB with 10 ns (44.65 dB with 15 ns). Against 1 ps steps (44.76 dB) it reads 0.08 dB low, as the old gear deck did (44.67 dB).

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell `tacrx.spice` |
| layout/ | gdstk script of the drawn core, its PCell step and its plot (`make layout`, `make layout-plot`) |
| benches/ | ngspice decks: rx, supply, lna, div, op, and the block decks bias and mixgm |
| tacrx/measure.py | bench post-processing (tone projection, I/Q sign, Vce list) |
| tacrx/hbt.py | npn13G2 device tables against collector current (`make tables`) |
| signoff/ | configuration, locked limits (copies), pending list |
| crossings/ | configuration of the runs at the crossings of the ranges (`make crossings`, outside CI) |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ |
| doc/ | design review table, design notes, device tables and plots |
