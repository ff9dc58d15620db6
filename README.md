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

The figures below come from `signoff run signoff/tacrx.toml` on commit 048ed16 (whole run, schematic netlists with estimated pad and wire loads; nothing is drawn or extracted yet). Each row is held at tt, ss_cold (2.3 V, -40 C, slow devices) and ff_hot (2.7 V, 85 C, fast devices) unless it says otherwise. Rows marked "own" are the project's additions at the weaker reading of the LO level (0.3 V open-circuit per side).

| Row | Limit | tt | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, conversion gain at tt | >= 18 dB | 24.61 dB | tt (tt only) | schematic | met |
| conv_gain | >= 18 dB | 24.61 dB | 23.15 dB, ff_hot, 11.65 GHz | schematic | met |
| s11 | <= -9 dB | -33.1 dB | -16.8 dB, ff_hot | schematic | met |
| lna_nf | <= 4.5 dB | 1.93 dB | 2.06 dB, ff_hot | schematic | met |
| lna_stability, mu from 1 to 30 GHz | >= 1 | 1.130 | 1.107, ss_cold | schematic | met |
| iq_gain | <= 0.4 dB | 0.003 dB | 0.005 dB, ff_hot | schematic | met |
| iq_phase | <= 3.7 deg | 0.013 deg | 0.020 deg, ff_hot | schematic | met |
| iq_gain_mismatch, 10 samples | <= 0.4 dB | 0.142 dB | tt only | schematic | met |
| iq_phase_mismatch, 10 samples | <= 3.7 deg | 1.37 deg | tt only | schematic | met |
| psrr | >= 40 dB | 92.9 dB | 89.6 dB, ss_cold | schematic | met |
| psrr_mismatch, 10 samples | >= 40 dB | 47.3 dB | tt only | schematic | met |
| power | <= 70 mW | 48.5 mW | tt only | schematic | met |
| hbt_vce at 2.7 V | <= 1.5 V | 1.350 V | 1.448 V, ff_hot | schematic | met |
| divider_range, both LO ends and levels | 1.9999 to 2.0001 | 2.0000 | 2.0000 at every corner | schematic | met |
| model_agreement | <= 0.5 dB | | | | pending, model not built |
| nf_cascade (stretch) | estimate | | | | pending, model not built |
| iip2 (stretch) | >= 30 dBm | | | | pending, model not built |
| offset_i (stretch), sigma of 10 samples | <= 1 mV | 3.65 mV | tt only | schematic | missed |
| offset_q (stretch), sigma of 10 samples | <= 1 mV | 2.48 mV | tt only | schematic | missed |
| conv_gain_lo_low (own) | >= 18 dB | 24.36 dB | 22.75 dB, ff_hot | schematic | met |
| iq_gain_lo_low (own) | <= 0.4 dB | 0.004 dB | 0.007 dB, ff_hot | schematic | met |
| iq_phase_lo_low (own) | <= 3.7 deg | 0.017 deg | 0.026 deg, ff_hot | schematic | met |
| iq_gain_mismatch_lo_low (own), 10 samples | <= 0.4 dB | 0.155 dB | tt only | schematic | met |
| iq_phase_mismatch_lo_low (own), 10 samples | <= 3.7 deg | 2.30 deg | tt only | schematic | met |
| psrr_lo_low (own) | >= 40 dB | 92.0 dB | 88.9 dB, ss_cold | schematic | met |

The rx bench also prints the gain of each path, the LNA collector current (5.07 mA at tt) and the least Vce of the mixer and core devices over its window (0.50 V at tt, 11.45 GHz), from `signoff sim signoff/tacrx.toml rx --corner tt --samples 0 --at flo=11.45e9`. The same run at 10 dB more drive (`make compression`, -40 dBm) read 24.717 dB against 24.734 dB, a change of 0.017 dB.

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

The times below were taken on this machine (8 cores, one ngspice thread a run) with `time`.

| Run | CPU | Wall |
|---|---|---|
| rx, one run at tt (60 ns transient, 5 ps output grid) | 94 s | 94 s |
| supply, one run at tt | 94 s | 94 s |
| div, one run at tt | 35 s | 35 s |
| op, one run at tt | 8 s | 8 s |
| whole `signoff run signoff/tacrx.toml` (commit 048ed16) | 85.4 min | 11 min 18 s |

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
