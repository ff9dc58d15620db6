# tacrx

tacrx is a 5 GHz Wi-Fi direct-conversion receiver front end on IHP SG13G2, for the radio of a wireless microcontroller. One circuit covers the specified band, 5.725 to 5.825 GHz, and the specification's band option, 5.15 to 5.35 GHz, with no band pin: the band is chosen by the LO alone (11.45 to 11.65 GHz or 10.30 to 10.70 GHz). It converts a 50 ohm RF input to differential I and Q baseband with at least 18 dB of conversion gain, from a 2.3 to 2.7 V supply shared with a CPU, over -40 to 85 C. Every block of the signal path is hand-written SPICE on npn13G2, rsil, rppd and cap_cmim, with lumped coils of Q = 12. One control cell of the kit's hv MOS devices decodes the enable input en and powers the receiver down.

A cascode LNA with inductive emitter degeneration drives two Gilbert-cell mixers. Each mixer input pair takes the single-ended LNA output on one base and holds the other at AC ground, so the pair itself is the balun. The LO arrives at twice the RF and a master-slave CML divide-by-2 makes the four quadrature phases, so no polyphase filter is needed. The divided phases run at the RF inside the core, so LO leakage to the input still self-mixes to DC; what the 2x LO buys is an LO source that runs outside the receive band, where in-band signals cannot pull it.

```
                       vdd 2.3-2.7 V, tacrx_decap across vdd and vss
 rfin -pad-Cb-Lb-+ tacrx_lna +--> tacrx_mixgm I --+            +--> tacrx_bbload I --> bbip, bbin
                  Le cascode +--> tacrx_mixgm Q --+ tacrx_core +--> tacrx_bbload Q --> bbqp, bbqn
                  |                                 div2, EF,
          vsslna (own bond)                         I and Q quads
 lop, lon ---------- tacrx_loin ------------------+
 iref -------------- tacrx_bias --> bias lines to every block, fed through the bias switch
 en ---------------- tacrx_ctrl --> bias switch, follower feet, holds of the bias lines
```

The pins of the top cell are listed below.

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked in the LNA |
| lop, lon | input | differential LO at twice the RF, 50 ohm terminations, AC-coupled |
| iref | input | 100 uA bias reference sourced from vdd; held at vss in power-down |
| en | input | enable, CMOS at the vdd level, high = on, weak pull-down (an open pin reads off) |
| bbip, bbin | output | I baseband, differential, common mode under vdd by the drop across the 300 ohm loads |
| bbqp, bbqn | output | Q baseband, differential |
| vdd | supply | 2.3 to 2.7 V |
| vss | ground | ground and substrate |
| vsslna | ground | return of the LNA emitter coil alone, own bond |

With en low, tacrx_ctrl opens the bias switch and the feet of the core's followers and holds every bias line at vss, so the receiver draws only leakage from vdd. The wake-up from en rising took 70 to 113 ns over the corners in run modes-wake-0b7e404 (tacrx_ctrl note, section 3), and the power-down rows of section 1 give the figures of the CI run.

The LNA's emitter coil returns through its own pin, vsslna, which the integrator bonds to the package ground apart from vss. Its return inductance adds to the emitter coil, so the benches carry an estimate of it (cells/tacrx_gndret.spice: a TopMetal2 strap and four down-bonds, 111 pH and 60 mohm), and the LNA rows also hold with that estimate 50 % larger. The cascode base decoupling returns to vdd and the pad to vss, so with the rails held at the pins the return carries the emitter current alone and closes no loop through the cascode (tacrx_lna note, section 3). The rails themselves reach the die through bonds, and their decoupling, tacrx_decap, would ring with them near 1 GHz, so a share of it is damped by rppd. Own rows put one bond of 1 nH and 0.5 ohm on each rail into the lna bench, and again with the bonds 50 % larger (tacrx_supply note, section 7). The pads and their ESD belong to the chip's pad ring: the locked rows take the specification's 100 fF pad, and own rows add the kit's diodevdd_2kv and diodevss_2kv at rfin and at the LO pads with the rails at the pins. With the ESD diodes at rfin and the rail bonds together, the input match fails the -9 dB row at the low end of the band option at the fast corner.

## 1. Results

The switching core (divider, followers and both quads) is drawn by a gdstk script and signed off in its own configuration, signoff/tacrx_core.toml: zero errors in the kit's KLayout deck, an LVS match, capacitance-only extraction, and the divider row on the extracted core at every corner. Every row of the receiver's configuration, signoff/tacrx.toml, simulates the extracted core, with the other blocks as schematics with estimated pad and wire loads.

The tables below are written by `make datasheet` from the report of run CI-bb44ed4 (`.ci/run` on a clean clone of commit bb44ed4 with an empty HOME, Intel Xeon at 2.0 GHz, 8 cores), the same run that writes the datasheet's tables, so the two agree. Each cell is the worst value at that corner on the side of the row's limit, over both ends of the LO range and every other condition of the row; a row under mismatch gives the judged figure of its 10 fixed-seed samples at tt. Source is signoff's own label: "schematic" for every transistor row, because the configuration holds schematic blocks beside the extracted core (every bench that holds the core simulates its extracted netlist), and "model" for the model. Rows without "lowband" or "span" in their name are at the specified band.

<!-- results: begin, written by make datasheet -->
Written by `make datasheet` from run CI-bb44ed4 (`signoff run signoff/tacrx.toml`, verdict PASS) on commit bb44ed4.

Specified band, 5.725 to 5.825 GHz:

| Row | Limit | tt | ss_cold | ff_hot | Samples | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | min 18 | 22.2 |  |  |  | dB | schematic | pass |
| conv_gain | min 18 | 22.2 | 23.15 | 21.02 |  | dB | schematic | pass |
| s11 | max -9 | -17.2 | -14.66 | -17.46 |  | dB | schematic | pass |
| lna_nf | max 4.5 | 2.398 | 2.395 | 2.327 |  | dB | schematic | pass |
| lna_stability | min 1 | 1.096 | 1.078 | 1.119 |  |  | schematic | pass |
| iq_gain | max 0.4 | 0.005141 | 0.008164 | 0.003501 |  | dB | schematic | pass |
| iq_phase | max 3.7 | 0.06037 | 0.108 | 0.03219 |  | deg | schematic | pass |
| iq_gain_mismatch | max 0.4 |  |  |  | 0.1105 (worst of 10) | dB | schematic | pass |
| iq_phase_mismatch | max 3.7 |  |  |  | 1.019 (worst of 10) | deg | schematic | pass |
| psrr | min 40 | 79.79 | 71.68 | 84.57 |  | dB | schematic | pass |
| psrr_mismatch | min 40 |  |  |  | 49.33 (worst of 10) | dB | schematic | pass |
| power | max 70 | 47.7 |  |  |  | mW | schematic | pass |
| hbt_vce | max 1.5 | 1.367 | 1.431 | 1.391 |  | V | schematic | pass |
| divider_range | min 1.9999, max 2.0001 | 2 | 2 | 2 |  |  | schematic | pass |
| model_agreement | max 0.5 | 0.1558 | 0.2271 | 0.1278 |  | dB | model | pass |
| nf_cascade | none (stretch) | 4.093 | 3.947 | 4.166 |  | dB | model | printed |
| iip2 | min 30 (stretch) |  |  |  | 60.74 (worst of 10) | dBm | model | printed |
| offset_i | max 1 (stretch) |  |  |  | 0.825 (sigma of 10) | mV | schematic | printed |
| offset_q | max 1 (stretch) |  |  |  | 0.795 (sigma of 10) | mV | schematic | printed |
| hbt_vce_fast_cold | max 1.5 |  |  | 1.39 |  | V | schematic | pass |
| divider_start_split | max 3 | 0.7775 | 0.1832 | 0.1886 |  |  | schematic | pass |
| divider_range_split | min 1.9999, max 2.0001 | 2 | 2 | 2 |  |  | schematic | pass |
| conv_gain_lo_low | min 18 | 22.1 | 23.12 | 20.86 |  | dB | schematic | pass |
| iq_gain_lo_low | max 0.4 | 0.005081 | 0.007337 | 0.003596 |  | dB | schematic | pass |
| iq_phase_lo_low | max 3.7 | 0.09803 | 0.1482 | 0.06501 |  | deg | schematic | pass |
| iq_phase_mismatch_lo_low | max 3.7 |  |  |  | 1.037 (worst of 10) | deg | schematic | pass |
| iq_gain_mismatch_lo_low | max 0.4 |  |  |  | 0.1143 (worst of 10) | dB | schematic | pass |
| psrr_lo_low | min 40 | 79.63 | 71.95 | 84.83 |  | dB | schematic | pass |
| psrr_mismatch_lo_low | min 40 |  |  |  | 49.16 (worst of 10) | dB | schematic | pass |
| lna_stability_return | min 1 | 1.096 | 1.078 | 1.119 |  |  | schematic | pass |
| lna_stability_return_high | min 1 | 1.096 | 1.078 | 1.119 |  |  | schematic | pass |
| lna_stability_rail | min 1 | 1.097 | 1.079 | 1.12 |  |  | schematic | pass |
| lna_stability_rail_high | min 1 | 1.097 | 1.079 | 1.12 |  |  | schematic | pass |

Band option, 5.15 to 5.35 GHz:

| Row | Limit | tt | ss_cold | ff_hot | Samples | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| model_agreement_lowband | max 0.5 | 0.208 | 0.2584 | 0.1934 |  | dB | model | pass |
| iq_gain_mismatch_lowband | max 0.4 |  |  |  | 0.08977 (worst of 10) | dB | model | pass |
| iq_phase_mismatch_lowband | max 3.7 |  |  |  | 0.886 (worst of 10) | deg | model | pass |
| psrr_mismatch_lowband | min 40 |  |  |  | 52.87 (worst of 10) | dB | model | pass |
| conv_gain_band_option | min 18 | 22.61 | 23.79 | 21.11 |  | dB | schematic | pass |
| iq_gain_band_option | max 0.4 | 0.003012 | 0.006901 | 0.002472 |  | dB | schematic | pass |
| iq_phase_band_option | max 3.7 | 0.08012 | 0.1235 | 0.05408 |  | deg | schematic | pass |
| power_band_option | max 70 | 46.87 |  |  |  | mW | schematic | pass |
| psrr_band_option | min 40 | 78.03 | 71.68 | 81.14 |  | dB | schematic | pass |

Whole span, 5.15 to 5.85 GHz:

| Row | Limit | tt | ss_cold | ff_hot | Samples | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| s11_span | max -9 | -16.85 | -14.38 | -15.38 |  | dB | schematic | pass |
| lna_nf_span | max 4.5 | 2.415 | 2.416 | 2.34 |  | dB | schematic | pass |
| s11_span_esd | max -9 | -18.12 | -15.88 | -13.69 |  | dB | schematic | pass |
| lna_nf_span_esd | max 4.5 | 2.379 | 2.359 | 2.33 |  | dB | schematic | pass |
| s11_span_return_high | max -9 | -14.27 | -13.61 | -12.58 |  | dB | schematic | pass |
| lna_nf_span_return_high | max 4.5 | 2.496 | 2.49 | 2.426 |  | dB | schematic | pass |
| s11_span_rail | max -9 | -12.86 | -14.75 | -10.73 |  | dB | schematic | pass |
| s11_span_rail_high | max -9 | -11.22 | -12.03 | -10.16 |  | dB | schematic | pass |
| divider_span | min 1.9999, max 2.0001 | 2 | 2 | 2 |  |  | schematic | pass |
| divider_span_esd | min 1.9999, max 2.0001 |  | 2 | 2 |  |  | schematic | pass |

Power-down and enable input:

| Row | Limit | tt | ss_cold | ff_hot | Samples | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| off_current | max 10 | 0.004448 | 0.004801 | 0.01439 |  | uA | schematic | pass |
| off_stress_vce | max 1.5 | 0.1614 | 0.5494 | 0.153 |  | V | schematic | pass |
| off_stress_vbe | max 1.6 | 0.6446 | 0.5785 | 0.724 |  | V | schematic | pass |
| wake_up | max 1000 | 89.5 | 112.5 | 70.5 |  | ns | schematic | pass |
| bias_switch_drop | max 20 |  | 12.89 |  |  | mV | schematic | pass |
| shunt_current | min 20 |  | 54.43 |  |  | uA | schematic | pass |
| switching_vce_min | min 0.45 |  | 0.4636 |  |  | V | schematic | pass |
| en_threshold | min 0.3, max 0.7 | 0.47697 | 0.466317 | 0.486366 |  |  | schematic | pass |
| ctrl_static | max 1000 | 0.008608 | 0.003476 | 0.4641 |  | nA | schematic | pass |

<!-- results: end -->

The band option's rx rows run at 0.3 V LO and its supply row at 0.6 V, the levels that read worse at tt (runs band-rx-tt-1c7513d and band-supply-tt-1c7513d, tacrx_top note, section 2, and tacrx_supply note, section 5). The I/Q and supply rows under mismatch of the band option come from the model's block runs of its samples, because the chain's records are too long for CI. The model's agreement with the chain in that band (row model_agreement_lowband, at every corner) is the warrant of the I/Q rows. The supply row rests on `make supply-model`, which runs the supply deck and the model on the same 10 circuits. There the model reads up to 8.0 dB above the deck, and the deck itself reads 53.85 dB at its worst sample at 10.50 GHz and 0.3 V (runs supply-model-86d381b-deck and supply-model-76a645b-model, tacrx_model note, section 5.2).

The lock-range sweep (`make lock-range`, 9.5 to 12.5 GHz at ss_cold and ff_hot at 0.3 V, commit 958ce03) read a ratio of 2 at every point, at least 0.80 GHz beyond each end of the 10.30 to 11.70 GHz span (tacrx_core note, section 8). The crossings of the ranges met every row on the refit LNA (run crossings-c785359, tacrx crossings note).

The stretch rows offset_i and offset_q read 0.825 and 0.795 mV in run CI-eeb3bb6 against their 1 mV limit, where run CI-e6041da read 1.062 and 1.054 mV. The core did not change between the two runs. The LNA gained a capacitor for the power-down, which changes the mismatch drawn for every later device under the same seeds, so the rows are met with another draw of ten samples rather than by a repair (tacrx_core note, section 5.5). What is still open stands in `signoff/pending` with its reason, and CI prints that list.

The noise figure of the LNA comes from .noise on transistors. ngspice has no periodic noise analysis, so the cascaded noise figure is a model estimate, from .noise on the mixer in its switching states.

The planted faults are lna_emitter_coil (the LNA emitter coil written ten times its value), caught by s11; lna_q_coupler (the LNA's Q coupler taken from the cascode node instead of the tank), which moves the model's I/Q gain and is caught by iq_gain_mismatch_lowband from the model's block runs alone; core_lo_via (one via of the Q LO route drawn one line pitch off), caught by LVS of the core; and ctrl_foot_gate (the gate of the follower foot in tacrx_ctrl wired to the power-down line), which leaves the followers drawing in power-down and is caught by off_current.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, the electrical characteristics of both bands from the same run, and the model's curves over 5.15 to 5.85 GHz. doc/design_review.rst keeps the findings of each review with the rows that cover them.

![Layout of tacrx_core](doc/plots/tacrx_core_layout.png)

## 2. Use

The nominal receiver at the typical corner, at both ends of the LO range and both LO levels, with no mismatch samples:

    make sim

The rx and supply rows under mismatch at tt (the 10-sample runs of both LO levels, with their nominal runs):

    make mismatch

The tests and every sign-off configuration, as CI runs them:

    make test

`make datasheet RUN=build/signoff/tacrx NAME=CI-1ca7f8a` writes the datasheet's tables (doc/datasheet_tables.rst), its curves (doc/plots) and the results block of this README from the report and the model runs of one whole `signoff run` of signoff/tacrx.toml, named by the run's name and commit. It refuses a run whose model runs record no commit, a changed tree or two commits, a name that does not end in that commit, a model row of values.csv that differs from its model run, and a report whose figure or verdict of a row differs from values.csv. `make lock-range` sweeps the divider from 9.5 to 12.5 GHz at ss_cold and ff_hot (outside CI), and `make supply-model` compares the model's supply rejection with the supply deck on the 10 mismatch samples at 10.50 and 11.55 GHz and 0.3 V (outside CI). `make wake` starts the divider at ss_cold and ff_hot and the chain at tt from power-down with the LO running, each under two mismatch samples because no latch split survives power-down (outside CI, tacrx_wake note, section 3). `make layout` draws the core into build/gds/tacrx_core.gds (gdstk, and the kit's KLayout PCells through `$PYTHON_EXE` where it is set), and every simulation target runs it first, because the benches simulate the extracted core. `make layout-plot` redraws the layout plot. `make bench BENCH=lna CORNER=ss_cold` runs one bench at one corner, `make tables` regenerates the device tables, `make compression` the compression run and `make crossings` the block benches at the crossings of the ranges (outside CI). `JOBS` sets the cores that a target may use (4 by default).

The project needs the sign-off command `signoff`, installed on the machine with ngspice, KLayout, Magic, netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. A stretch row gates nothing.

## 3. Run time

CI stops at 120 minutes, and a machine may have only 2 cores, so the whole `.ci/run` must stay within 100 CPU-minutes on the AMD EPYC kind (about 230 on the Intel Xeon kind at 2.0 GHz, where one rx run takes 2.3 times as long). Every time below is CPU time (`/usr/bin/time`, user and system seconds) and names the machine it was taken on. Machines of one kind differ in speed, so a change is judged against the build before it on the same machine.

### 3.1 This build

Run CI-eeb3bb6 (`.ci/run` on a clean clone of commit eeb3bb6 with an empty HOME, `/usr/bin/time` over the whole script) took 244.8 CPU-minutes and 36 min 2 s of wall time on an 8-core AMD EPYC with no other simulation running, SIGNOFF PASS on both configurations. The build before the power-down, commit e6041da, took 212.9 CPU-minutes on the same machine (run CI-e6041da), so this build costs 31.9 CPU-minutes more, where the plan records 94.8 for commit 5bfc2e8 on its reference machine, about 2.2 times faster. The first whole run of this work, run CI-c4d6640 (commit c4d6640), took 229.7 CPU-minutes and 44 min 57 s with three `make wake` simulations beside it for its first 10 minutes, and failed its fault check (design review, finding 59). The same circuit on commit bb44ed4, whose changes are to documents only, took 274.5 CPU-minutes and 39 min 34 s on an 8-core Intel Xeon at 2.0 GHz with no other simulation running (run CI-bb44ed4), against about 230 on that kind. The CPU budget stays open in `signoff/pending`.

The table gives what the power-down adds and what was cut to pay for it. The per-run figures are user CPU of single runs on the AMD EPYC with other jobs beside them (section 3.2 names the runs), which vary by up to a third from run to run.

| Change | Runs in a CI run | Cost |
|---|---|---|
| control cell in every deck (fifteen hv MOS devices) | every run | about 10 % a transient step of the rx and supply decks, and gmin stepping in the operating points of the lna and model_rf decks (section 3.2) |
| off deck: off current and off-state stress | 6 | about 2.4 CPU-minutes (run modes-off-e25c756, 145 s of user time for the six) |
| wake deck, ctrl deck | 3 and 3 | about 0.5 CPU-minutes (10 s a wake run, under 1 s a ctrl run) |
| planted fault ctrl_foot_gate, caught by off_current | 3 off runs | about 0.5 CPU-minutes |
| bias switch, shunt and switching Vce rows | none, read from the rx runs at ss_cold | none |
| cut: lna_stability_return reads the deck's default ground return and shares the runs of lna_stability | 3 lna runs fewer | one lna run a corner |
| cut: the lna deck sweeps band and span once each for match, gain and noise | 18 lna runs | six operating points a run in place of nine |
| cut: the op deck takes KLU | 4 op runs | 57.8 s to 15.7 s a run at tt (section 3.2) |
| the lna deck's bias lines in its .nodeset, for the planted fault | 18 lna runs | back to gmin stepping in each operating point, 438 s of user time for 15 runs (run lna-nodeset-eeb3bb6) |

The divider and the chain started from power-down run outside CI (`make wake`, 89.5 CPU-minutes on commit c2408c7, tacrx_wake note). No row was dropped or thinned. The cuts pay for the new rows but not for the control cell's own cost in every deck, and no run under 100 CPU-minutes exists on this machine.

### 3.2 Decks and their checks

Each cut was checked against a tighter run at the corner where it is most at risk, with these bounds: gain within 0.02 dB, I/Q phase within 0.05 degrees, supply rejection within 0.1 dB and the divider ratio equal to its printed digits. The tighter run is 1 ps steps, 10 ns of settling and the sparse solver at reltol 1e-4 for rx, 1 ps for supply, and 40 steps an LO period with the sparse solver for div. The checks ran as scratch copies of `signoff sim` run folders, each named in the table by its bench, corner, LO and commit, with the same ngspice set-up.

| Deck | Cut | Check | Tighter run | Deck before | Cut deck |
|---|---|---|---|---|---|
| rx | KLU, reltol 1e-3 (was the sparse solver at 1e-4) | ff_hot, 11.65 GHz, 0.6 V, commit a9efaf9 | 23.3163 dB, 0.0352 deg | 23.3231 dB, 0.0123 deg | 23.3235 dB, 0.0127 deg |
| rx | same | ss_cold, 11.45 GHz, 0.3 V, cells of 77ab784 | 25.5765 dB, 0.113 deg | 25.5553 dB, 0.155 deg | 25.5550 dB, 0.153 deg |
| rx | settling 7 ns (was 5 ns), with KLU at 1e-3 | same run | 25.5765 dB, 0.113 deg | 25.5550 dB (5 ns) | 25.5655 dB, 0.129 deg |
| supply | KLU at 2 ps | ss_cold, 11.55 GHz, 0.3 V, commit a9efaf9 | 74.035 dB | 73.959 dB | 73.959 dB |
| div | KLU, 30 steps an LO period (was 40) | ss_cold, 11.65 GHz, 0.3 V, 1 mV split, commit a9efaf9 | ratio 2, start 0.7329 | same | ratio 2, start 0.7331 |
| div | same | ff_hot, 11.75 GHz, 0.3 V, commit 98c1ca0 | ratio 2 | same | ratio 2 |
| op | KLU (was the sparse solver) | ss_cold, 2.7 V, commit e327f91 | 1.43121 V | 1.43121 V | 1.43121 V |
| op | same | ff_hot, 2.7 V, -40 C, commit e327f91 | 1.38998 V | 1.38998 V | 1.38998 V |
| lna | the control cell's enabled state as .nodeset | tt, all six conditions, commit e327f91 | none, settings unchanged | S11 -17.294 dB, NF 2.36962 dB, mu 1.09655 | -17.2939 dB, 2.36962 dB, 1.09655 |
| model_rf, model_tone | same | tt, nominal, commit 5760afe | none, settings unchanged | gain error 0.154893 dB, IIP2 78.8486 dBm | 0.154886 dB, 78.8478 dBm |
| lna | one sweep each of band and span for S11, gain and noise | every corner and condition, commit 4639390 | none, settings unchanged | every row figure | same to the printed digit |

In the runs of the table (commits a9efaf9, 77ab784 and 98c1ca0), the rx deck at 5 ns of settling read the gain at ss_cold 0.021 dB under the tighter run, with either solver, so settling is now 7 ns, which costs about 4 %. KLU at 1e-3 moves the rx figures by less than 0.001 dB and 0.003 degrees against the sparse solver at 1e-4. The supply deck keeps its 2 ps step, because KLU at 3 ps read the rejection at ss_cold 0.16 dB over the tighter run and KLU at 2.5 ps 0.19 dB under it, while at tt 3 ps had moved it by only 0.05 dB. reltol 1e-3 moved it by 0.12 dB, and 1e-5 in place of 1e-4 by 0.2 dB, because the output ripple is some 3e-5 of the node voltages, so a rejection figure carries about 0.2 dB of solver tolerance. KLU breaks .noise and stays out of the lna and model_rf decks. The div window stays 3 ns of start and 30 ns of count at every LO, the ends of the span included. At 20 steps an LO period (about half the CPU) the lock-range sweep read 2.00005 at ff_hot and 11.75 GHz and 2.014 at ss_cold and 9.5 GHz, both at 0.3 V, where 30 and 40 steps read 2, so the deck takes 30. The first run at 20 steps also read 1.9883 at ss_cold, 11.45 GHz and a 1 mV split, because the deck counted a crossing in the step across the start of the window that its own `meas` placed before it. The count now runs from the first to the last measured crossing, and the same run reads 2 (tacrx_core note, section 8).

Earlier checks still set the step and the settling. Trapezoidal steps of 4 ps read the rx phase at ff_hot 0.19 degrees against 0.006 at 1 ps, and gear needed 2 ps where the trapezoidal rule holds at 3 ps. The supply deck keeps 10 ns of settling, because sample 7 of psrr_mismatch_lo_low on the cells of commit ace0aaa read 44.94 dB with 5 ns and 44.67 dB with 10 ns (44.65 dB with 15 ns).

Each deck ran at each corner before and after the cuts, one run at a time with one other job beside it, in copies of the run folders of the band-option rx and supply runs of commit 1c7513d and the divider runs of commit 958ce03. The saving is least at ss_cold.

| Deck | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|---|---|
| rx (10.30 GHz, 0.3 V) | 65.6 s | 47.7 s | 67.3 s | 58.2 s | 58.0 s | 46.4 s |
| supply (10.50 GHz, 0.6 V) | 92.8 s | 73.2 s | 98.6 s | 89.5 s | 88.4 s | 67.8 s |
| div (11.65 GHz, 0.3 V) | 43.1 s | 27.4 s | 53.8 s | 37.2 s | 42.2 s | 28.9 s |

The op deck keeps gear at 1 ps with every node saved, and takes KLU, because with the control cell in place the sparse solver's pivot order from the operating point made every factorization at tt 8 times slower (tacrx top note, section 3.3). Its tighter run is 0.5 ps and reltol 1e-5 with the sparse solver, and the Vce of every HBT read within 0.1 mV of it (0.5 mV for the least Vce) in copies of the ss_cold and ff_hot runs of run chk-op-e327f91. The lna and model_rf decks run .noise and keep the sparse solver. model_lo takes KLU. model_tone tried KLU twice and keeps the sparse solver, because the device models set its time (tacrx_model note, section 6). Row lna_stability_return names no condition since commit 5760afe, because its "at" of gret = 1 is the deck's default and made signoff run the same circuit a second time at each corner.

The control cell of the power-down, fifteen hv MOS devices (fourteen in the runs on commit 307eb3a, before the hold on iref), is in every deck. The table gives the user CPU of one run at tt (`/usr/bin/time signoff sim`, one run at a time beside at most one other, AMD EPYC, 8 cores shared with other jobs) on commit 472366a, before the cell, on commit 307eb3a, with it, and on commit 4639390, with the cuts (runs ctrl-DECK-tt-COMMIT, pre-lna-tt-307eb3a, fin-lna-tt-4639390 and fin-model-tt-4639390). The lna time is the mean over its row conditions, the op time that of one run at 2.7 V. A sample of the model is its nominal run subtracted from run chk-model-s2-e327f91, whose rf runs step gmin at every analysis with or without the cut.

| Deck | Runs in a CI run | 472366a | 307eb3a | 4639390 |
|---|---|---|---|---|
| rx, 11.45 GHz, 0.6 V | 38, and 9 chain runs of the model | 82.3 s | 90.9 s | deck unchanged |
| supply, 11.55 GHz, 0.6 V | 29 | 144.9 s | 191.7 s | deck unchanged |
| div, 11.45 GHz, 0.6 V | 28, and 12 of signoff/tacrx_core.toml | 40.6 s | 44.6 s | deck unchanged |
| lna | 21, now 18 (3 of them the planted fault) | 6.6 s (one condition) | 23.5 s | 6.1 s |
| op | 4 | 16.7 s | 57.8 s | 15.7 s |
| model, nominal | 3 | 278.3 s | 359.8 s | 343.8 s |
| model, a sample | 20 (10 of them the planted fault) | not run | about 37 s | about 37 s |

Single runs on the shared machine differ by up to a third from one run to the next, so the rows of the unchanged decks show the direction of the change rather than its size. Copies of runs ctrl-rx-tt-472366a and ctrl-rx-tt-307eb3a, run side by side at the same time, took 93.0 s and 103.3 s, with the same 19 007 time points and 66 793 and 66 780 iterations, so the cell's devices cost the rx deck about 10 %. The rx runs also find their operating point by gmin stepping since the cell went in, 1 295 iterations against 78 at tt (some 1.5 s a run), in copies of the same runs. The deck's 1 Gohm shunts bring it about there: without them, or with 10 Gohm, the operating point converges in under 80 iterations, and with 100 Gohm it does not, so the step depends on where the iteration happens to go, and the shunts stay as they are. Over a CI run the cuts save about 5 CPU-minutes on this machine: 3.7 in the lna deck, 0.9 in the op deck and 0.4 in the nominal model runs at tt.

### 3.3 Recorded runs

Run CI-1ca7f8a (`.ci/run` on a clean clone of commit 1ca7f8a with an empty HOME, `/usr/bin/time` over the whole script) took 104.6 CPU-minutes on an AMD EPYC with other jobs running, 4.6 over the 100 allowed.

The table gives the whole runs and the targets recorded so far.

| Run | CPU | Wall |
|---|---|---|
| `make crossings`, 42 runs on 8 cores, commit 01a0776 (AMD EPYC) | 21.0 min | 2 min 59 s |
| `make crossings`, 92 runs on 3 cores, run loads-crossings-011b75e on commit 011b75e (AMD EPYC, other jobs running) | 89.5 min | 30 min 7 s |
| `make mismatch`, 46 runs on 3 cores, run mismatch-afa7822 (schematic, AMD EPYC, other jobs running) | 31.1 min | 10 min 46 s |
| whole `.ci/run`, run CI-f83e088 (schematic, AMD EPYC) | 90.6 min | 12 min 1 s |
| whole `.ci/run`, run CI-7cc2e1f (extracted core, AMD EPYC) | 95.5 min | 13 min 0 s |
| whole `.ci/run`, run CI-b9d130b (extracted core and the model bench, AMD EPYC) | 127.4 min | 19 min 28 s |
| whole `.ci/run`, run CI-53edb02 (signed-off build, AMD EPYC, 8 cores) | 131.8 min | 19 min 48 s |
| whole `.ci/run`, run CI-a7d1173 (Intel Xeon at 2.0 GHz, 8 cores, other jobs beside it) | 266.8 min | 41 min 30 s |
| whole `.ci/run`, run CI-1ca7f8a (every row of both bands, SIGNOFF PASS on both configurations, AMD EPYC, 8 cores) | 104.6 min | 16 min 7 s |
| `make supply-model`, 40 runs on 2 cores, runs supply-model-86d381b-deck and -model (AMD EPYC, other jobs running) | 55.5 min | 28 min 22 s |
| `make crossings`, 92 runs on 4 cores, run crossings-c785359 on commit c785359 (AMD EPYC, idle) | 84.5 min | 21 min 16 s |
| whole `.ci/run`, run CI-e6041da (the band-option build, SIGNOFF PASS on both configurations, AMD EPYC, 8 cores, idle) | 212.9 min | 30 min 0 s |
| whole `.ci/run`, run CI-5bfc2e8 (the build before it, on the same machine right after, idle) | 212.8 min | 32 min 47 s |
| whole `.ci/run`, run CI-c4d6640 (power-down, fault check failed, three `make wake` runs beside it at first) | 229.7 min | 44 min 57 s |
| `make wake` on commit c2408c7 (JOBS=3, other jobs running) | 89.5 min | 44 min 28 s |
| whole `.ci/run`, run CI-eeb3bb6 (this build, AMD EPYC, 8 cores) | 244.8 min | 36 min 2 s |
| whole `.ci/run`, run CI-bb44ed4 (the circuit of eeb3bb6, Intel Xeon at 2.0 GHz, 8 cores, no other simulation) | 274.5 min | 39 min 34 s |

The rx deck shunts every node with 1 Gohm to ground, so that a chain with a dead input stage still finds an operating point at every corner. On the unfaulted chain at tt this moved the gain by 0.001 dB and the power by 0.017 mW (copies of run CI-46bf735, tacrx_model note, section 7.7).

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (tacrx_decap is the damped rail decoupling, tacrx_gndret the estimate of the LNA's ground return that the benches place at vsslna, tacrx_ctrl the enable decode and power-down switches), and the top cell `tacrx.spice` |
| layout/ | gdstk script of the drawn core, its PCell step and its plot (`make layout`, `make layout-plot`) |
| benches/ | ngspice decks: rx, supply, lna, div, op, the power-down decks off and wake, the model's block decks model_rf, model_tone and model_lo, and the block decks bias, mixgm and ctrl |
| tacrx/measure.py | bench post-processing (tone projection, rx tone placement, I/Q sign, Vce list) |
| tacrx/model.py | the receiver model's equations |
| tacrx/model_bench.py | command bench model: block decks, the model, the rx chain in both bands |
| tacrx/datasheet.py | datasheet tables and curves and the README results from one sign-off run (`make datasheet`) |
| tacrx/supply_compare.py | the model's supply rejection against the supply deck, sample by sample (`make supply-model`) |
| tacrx/hbt.py | npn13G2 device tables against collector current (`make tables`) |
| signoff/ | configurations of the receiver and of the drawn core, locked limits (copies), pending list |
| crossings/ | configuration of the runs at the crossings of the ranges (`make crossings`, outside CI) |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ and the planted-fault patches in tests/faults/ |
| doc/ | datasheet and its generated tables, design review table, design notes (one a block, the model, supply rejection, crossings), device tables and plots |
