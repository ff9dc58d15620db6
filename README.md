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

The figures below come from one run, named CI-f83e088 in the table: `.ci/run` on a clean clone of commit f83e088, whose `signoff run signoff/tacrx.toml` ran whole on the schematic netlists with estimated pad and wire loads (nothing is drawn or extracted yet). Each row is held at tt, ss_cold (2.3 V, -40 C, slow devices) and ff_hot (2.7 V, 85 C, fast devices) unless it says otherwise. Rows marked "own" are the project's additions at the weaker reading of the LO level (0.3 V open-circuit per side).

| Row | Limit | tt | Worst corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| function_tt, conversion gain at tt | >= 18 dB | 24.61 dB | tt (tt only) | schematic | met | CI-f83e088 |
| conv_gain | >= 18 dB | 24.61 dB | 23.15 dB, ff_hot, 11.65 GHz | schematic | met | CI-f83e088 |
| s11 | <= -9 dB | -33.1 dB | -16.8 dB, ff_hot | schematic | met | CI-f83e088 |
| lna_nf | <= 4.5 dB | 1.93 dB | 2.06 dB, ff_hot | schematic | met | CI-f83e088 |
| lna_stability, mu from 1 to 30 GHz | >= 1 | 1.130 | 1.107, ss_cold | schematic | met | CI-f83e088 |
| iq_gain | <= 0.4 dB | 0.003 dB | 0.005 dB, ff_hot | schematic | met | CI-f83e088 |
| iq_phase | <= 3.7 deg | 0.013 deg | 0.020 deg, ff_hot | schematic | met | CI-f83e088 |
| iq_gain_mismatch, 10 samples | <= 0.4 dB | 0.142 dB | tt only | schematic | met | CI-f83e088 |
| iq_phase_mismatch, 10 samples | <= 3.7 deg | 1.37 deg | tt only | schematic | met | CI-f83e088 |
| psrr | >= 40 dB | 92.9 dB | 89.6 dB, ss_cold | schematic | met | CI-f83e088 |
| psrr_mismatch, 10 samples | >= 40 dB | 47.3 dB | tt only | schematic | met | CI-f83e088 |
| power | <= 70 mW | 48.5 mW | tt only | schematic | met | CI-f83e088 |
| hbt_vce at 2.7 V | <= 1.5 V | 1.350 V | 1.448 V, ff_hot | schematic | met | CI-f83e088 |
| divider_range, both LO ends and levels | 1.9999 to 2.0001 | 2.0000 | 2.0000 at every corner | schematic | met | CI-f83e088 |
| model_agreement | <= 0.5 dB | | | | pending, model not built | |
| nf_cascade (stretch) | estimate | | | | pending, model not built | |
| iip2 (stretch) | >= 30 dBm | | | | pending, model not built | |
| offset_i (stretch), sigma of 10 samples | <= 1 mV | 3.65 mV | tt only | schematic | missed | CI-f83e088 |
| offset_q (stretch), sigma of 10 samples | <= 1 mV | 2.48 mV | tt only | schematic | missed | CI-f83e088 |
| conv_gain_lo_low (own) | >= 18 dB | 24.36 dB | 22.75 dB, ff_hot | schematic | met | CI-f83e088 |
| iq_gain_lo_low (own) | <= 0.4 dB | 0.004 dB | 0.007 dB, ff_hot | schematic | met | CI-f83e088 |
| iq_phase_lo_low (own) | <= 3.7 deg | 0.017 deg | 0.026 deg, ff_hot | schematic | met | CI-f83e088 |
| iq_gain_mismatch_lo_low (own), 10 samples | <= 0.4 dB | 0.155 dB | tt only | schematic | met | CI-f83e088 |
| iq_phase_mismatch_lo_low (own), 10 samples | <= 3.7 deg | 2.30 deg | tt only | schematic | met | CI-f83e088 |
| psrr_lo_low (own) | >= 40 dB | 92.0 dB | 88.9 dB, ss_cold | schematic | met | CI-f83e088 |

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

The receiver at the typical corner (both ends of the LO range, 10 mismatch samples at the top of the band):

    make sim

The tests and every sign-off configuration, as CI runs them:

    make test

`make bench BENCH=lna CORNER=ss_cold` runs one bench at one corner, `make tables` regenerates the device tables and `make compression` the compression run.

The project needs the sign-off command `signoff`, installed on the machine with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the model, the drawn core and the planted faults land, the verdict is SIGNOFF OPEN, with every failed item on the pending list.

## 3. Run time

The times below were taken on this machine (8 cores, one ngspice thread a run) with `time`. The single runs were `signoff sim` at tt with two runs side by side, so CPU is their user time halved.

| Run | CPU | Wall |
|---|---|---|
| rx, one run at tt (60 ns transient, 5 ps output grid) | 94 s | 99 s |
| supply, one run at tt | 94 s | 101 s |
| div, one run at tt | 35 s | 37 s |
| op, one run at tt | 8 s | 8 s |
| whole `.ci/run`, run CI-f83e088 | 90.6 min | 12 min 1 s |

Both long transients are under the plan's 4 CPU-minutes, and the whole run is under half of its 180 CPU-minutes, which keeps a 2-core machine near 45 minutes.

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell `tacrx.spice` |
| benches/ | ngspice decks: rx, supply, lna, div, op, and the block decks bias and mixgm |
| tacrx/measure.py | bench post-processing (tone projection, I/Q sign, Vce list) |
| tacrx/hbt.py | npn13G2 device tables against collector current (`make tables`) |
| signoff/ | configuration, locked limits (copies), pending list |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ |
| doc/ | design review table, design notes, device tables and plots |
