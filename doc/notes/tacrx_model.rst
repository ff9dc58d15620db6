.. ---------------------------------------------------------------------------
.. tacrx_model.rst  design notes of the receiver model and its bench
.. ---------------------------------------------------------------------------

=====================
tacrx receiver model
=====================

1. Design
=========

The model computes the receiver's figures from parameters that three block
decks give at the corner or mismatch sample being judged. ``tacrx/model.py``
holds the equations, ``tacrx/model_bench.py`` runs the decks and evaluates
them, and the command bench ``model`` of ``signoff/tacrx.toml`` calls it once
a corner and once a sample. Each deck takes the corner header and the cell
netlist that signoff hands the command (``$SIGNOFF_HEADER``,
``$SIGNOFF_NETLIST``, with the extracted core), runs in its own folder with
one ngspice thread, and voids the bench when ngspice reports an error, a
step too small or an aborted analysis, or leaves out a file the model reads.

The block decks are listed below.

=====================  ======================================================  ===============================================
Deck                   Circuit and analyses                                    Parameters
=====================  ======================================================  ===============================================
benches/model_rf.sp    LNA, both input stages, core with the LO at rest,       A_LNA, G_m, S11, LNA noise factor at each mixer
                       loads with the rx bench loads; .op, .ac and .noise      base, noise of each input stage and of each
                       from 5.15 to 5.85 GHz in 5 MHz steps                    quad at its crossing, Z_L, pair offsets of
                                                                               each quad, paths from vdd
benches/model_tone.sp  LNA and both input stages, quads as their crossing      IIP3 of the LNA and of each input stage, second-
                       impedance from the rf run; two tones of -40 dBm, 20 ns  order currents at the quad emitters
                       window, 5.75 and 5.80 GHz, and in nominal runs also
                       5.20 and 5.25 GHz
benches/model_lo.sp    LNA with its RF port in 50 ohm, input stages, core      switching function p(t) and LO at the quad
                       and loads, LO running; a 5-period differential          bases, baseband offset
                       current pulse at the quad emitters; KLU
=====================  ======================================================  ===============================================

The kit draws the mismatch of each device in netlist order, so the rf and
lo decks place the blocks in the top cell's order (bias, LNA, both input
stages, LO input, core, tacrx_decap, both loads) ahead of their own kit
devices. A mismatch sample of the model is then the same circuit as the
sample of the rx and supply decks under the same seed (section 5.1).

The runs that each kind of model run makes are listed below.

================  ======================================  ===========================  =================================
Run               lo runs (LO)                            two-tone runs                rx chain runs (LO, tone)
================  ======================================  ===========================  =================================
nominal corner    10.30, 10.70, 11.45 and 11.65 GHz       both bands                   11.45 GHz at 5.745 GHz, 11.65 GHz
                                                                                       at 5.805 GHz, 10.30 GHz at
                                                                                       5.17 GHz
mismatch sample   10.70 and 11.65 GHz                     5.75 and 5.80 GHz            none
================  ======================================  ===========================  =================================

The chain runs are ``benches/rx.sp`` unchanged (the rx stimulus and 50 ns
window) on the extracted core, with ``flo`` and the centre of the row's LO
range ``flo_mid`` (11.55 GHz in the specified band, 10.5 GHz in the band
option), read with ``tacrx/measure.py``. The model takes its tones from the
same rule (``measure.rx_tone``), and the bench fails when a chain run
reports a tone other than the model's. The largest difference between the
model's conversion gain and the chain's over both paths is printed as
``gain_error_db`` for the specified band (both LO ends) and as
``gain_error_low_db`` for the band option. The model.json of each run
records the commit of the tree (``git rev-parse HEAD``) and whether the
tree was clean.

2. Equations
============

Conversion gain of each path is the product of the block parameters at the
RF tone and the baseband tone::

    H = A_LNA G_m k_sw Z_L

A_LNA is the mixer base voltage over the rfin pad voltage, G_m the input
stage's differential collector current over its base voltage, and Z_L the
differential output voltage over the differential quad collector current at
20 MHz. The switching factor k_sw is half the fundamental of the quad's
switching function p(t), which the lo deck reads as the change of the
differential output current over the change of the differential emitter
current across the pulse (the window on the pulse less the mean of the
windows before and after it). A square p(t) gives 2/pi. With the tone above
LO/2 the baseband takes the conjugate LO phase, below it the conjugate RF
phase, so the I/Q errors follow from the phases of H in each path.

Noise cascades by Friis, referred through the LNA::

    F = F_LNA + v_mix^2 / (4 k T0 R_S |h_S|^2)

with h_S the mixer base voltage over the source EMF. Each path has its own
coupler, input stage and quad, so the cascade is computed for I and Q, each
with its own A_LNA, F_LNA, input-stage noise and crossing noise, and the
worse is taken. The mixer's
double-sideband input noise is an estimate from .noise in its two switching
states, because ngspice has no periodic noise analysis::

    v_mix^2 = ( |Z_L|^2 S_gm <p^2> + <1 - p^2> (S_cross - S_load) + S_load ) / (2 |G_m k_sw Z_L|^2)

S_gm is the input stage's own output noise current at the RF (switched
state), S_cross the baseband noise with the quads held at their crossing,
and S_load that of the load alone.

IIP3 of the LNA (at the mixer base) and of each input stage (its own
third-order current, after the LNA's product at the base has passed through
G_m) cascade as 1/V^2 = 1/V_1^2 + A_LNA^2/V_2^2, with V the intercept at the
pad. IIP3 and IIP2 are given as the available power of the 50 ohm source
that reaches that pad voltage::

    P = |V / h_pad|^2 / (8 R_S),    h_pad = (1 + S11) / 2

h_pad being the pad voltage over the source EMF, 1/2 for a matched input.
The compression curve is the third-order estimate 20 log10(1 - E^2/E_IIP3^2)
in source EMF.

Even-order products, the supply path and part of the offset need an
imbalance, since a balanced circuit has none. Each quad's two pairs are
read at their crossing in two DC operating points of the rf deck (the second
with 10 uA moved from one emitter to the other), which give the pair offsets
V_a and V_b exactly. The rf deck starts both latches from their rest level
(``.nodeset``), and the bench fails when either pair steers more than
tanh(v/2V_T) = 0.25 (about 13 mV at 27 C), since a latched pair reads 0.999
and would give neither offset. Switched by the LO waveform v(t) that the lo deck
records at the quad bases, they give

    p_0  = < tanh((v + V_a)/2V_T) - tanh((-v + V_b)/2V_T) > / 2
    leak = < tanh((v + V_a)/2V_T) + tanh((-v + V_b)/2V_T) > / 2

the shares of differential and common-mode emitter current that reach the
output at baseband. The second-order emitter currents of the tone run then
give IIP2 from (p_0 i_d + leak i_sum), and the AC currents per volt of vdd
give the supply rejection from Z_L (p_0 i_d + leak i_sum) + h_load, where
h_load is the load's own path from vdd. The offset is the mean differential
output of the lo deck before the pulse.

3. Bands and span
=================

In each band the model gives gain and I/Q at the rx tones of its LO runs,
noise figure, S11 and LNA noise figure worst over the band (each point with
the nearest LO run of the band), IIP3 and IIP2 from the band's two-tone run,
and supply rejection with the quads of the band's top LO. Figures of the
band option carry the suffix ``_low``. The mismatch samples give I/Q and
supply rejection at 10.70 GHz, the top of the band option's LO range, for
rows iq_gain_mismatch_lowband, iq_phase_mismatch_lowband and
psrr_mismatch_lowband, which take the specification's limits. The rows
rest on the model because the chain's records under mismatch are too long
for CI, and row model_agreement_lowband (the specification's 0.5 dB at
every corner) is their warrant.

Across the span (5.15 to 5.85 GHz, every 5 MHz of the rf run) each point's
gain, I/Q error and noise figure are computed at an LO chosen for that
point. A point whose tone lies 20 MHz from half an LO that was run (5.17,
5.33, 5.37, 5.705, 5.745, 5.805 and 5.845 GHz) takes that run and is exact.
Elsewhere the tone is placed 20 MHz below LO/2 where that LO lies in the LO
range of a band that was run, 20 MHz above LO/2 where only that LO does
(5.335 to 5.365 and 5.81 to 5.84 GHz), and below LO/2 where neither does
(between the bands and at 5.85 GHz). The figures are computed with the lo
runs on either side of that LO and interpolated linearly in LO, or held at
the nearest run beyond the outermost runs (5.85 GHz, at LO 11.74 GHz).
Every point of the specified band therefore takes the runs at 11.45 and
11.65 GHz, and every point of the band option those at 10.30 and 10.70 GHz.
The I/Q sign of each point follows the side of LO/2 that its tone takes.

The marker of each point in model.json reads 0 where the point is exact, 1
where it is interpolated and 2 where it is held, and the datasheet's curves
mark the exact points. IIP3 takes A_LNA and the match at each point with the
block intercepts of both two-tone runs, interpolated in dB between 5.20 and
5.75 GHz, exact there and held beyond, with a marker of its own in the same
three states. Between the bands the LO runs lie 750 MHz apart, so the
figures there are interpolated. Only the parts that depend on the LO are,
because A_LNA, G_m, the match and the noise densities come from the rf run
at each point, and the switching factors of the lo runs either side of the
gap differ by 0.5 % (0.593 and 0.596 at tt).

4. Agreement with the chain
===========================

The model bench was run at each corner on commit 7c481fe (runs mdl-7c481fe:
``signoff sim signoff/tacrx.toml model --corner CORNER --samples 0 -j 2
--out build/signoff/model_CORNER``). The model files of the tree equalled
those of the commit, and other files were being edited, so model.json
records the tree as not clean. The table gives the worse of I and Q at the
chain's LO runs of each band.

=======  ===================  ===================  ===========  =============  ============  =============
Corner   Band                 Model gain           Chain gain   Largest error  k_sw          LO at quads
=======  ===================  ===================  ===========  =============  ============  =============
tt       5.725 to 5.825 GHz   24.44 dB             24.57 dB     0.145 dB       0.593         210 mV
tt       5.15 to 5.35 GHz     24.37 dB             24.57 dB     0.207 dB       0.596         221 mV
ss_cold  5.725 to 5.825 GHz   25.19 dB             25.40 dB     0.209 dB       0.590         207 mV
ss_cold  5.15 to 5.35 GHz     26.05 dB             26.29 dB     0.251 dB       0.594         218 mV
ff_hot   5.725 to 5.825 GHz   23.21 dB             23.32 dB     0.123 dB       0.593         212 mV
ff_hot   5.15 to 5.35 GHz     22.40 dB             22.59 dB     0.195 dB       0.595         221 mV
=======  ===================  ===================  ===========  =============  ============  =============

The model reads 0.12 to 0.25 dB low at every corner and in both bands,
within the 0.5 dB of rows model_agreement and model_agreement_lowband. The
switching factor sits 0.6 dB under 2/pi because the quads, driven with 207
to 221 mV of differential LO, take a finite time to steer. The other
nominal figures of the model are listed below.

=======================================  =============  =============  =============
Figure, specified band / band option     tt             ss_cold        ff_hot
=======================================  =============  =============  =============
Cascaded NF, estimate, worst in band     3.30 / 3.26    3.04 / 2.89    3.48 / 3.53 dB
LNA NF, worst in band                    1.93 / 1.89    1.73 / 1.64    2.06 / 2.07 dB
S11, worst in band                       -33.2 / -11.6  -18.3 / -15.1  -16.9 / -8.96 dB
IIP3, available source power             -14.3 / -14.6  -13.7 / -14.1  -14.9 / -15.1 dBm
IIP2, available source power             77.5 / 77.4    77.5 / 76.0    80.7 / 80.2 dBm
Supply rejection at 20 MHz               70.9 / 71.8    67.3 / 67.0    77.2 / 77.5 dB
=======================================  =============  =============  =============

IIP3 is set by the input stages, whose bases see the LNA's 17 dB of gain.
Referred to the available power of the source it reads 0.15 dB lower at
ss_cold and 0.37 dB lower at ff_hot than the pad voltage referred as if the
source were matched (run ds-859aeed gave -13.6 and -14.56 dBm that way), and
0.01 dB lower at tt, where S11 is -33 dB. S11 of the band option reaches
-8.96 dB at ff_hot, the LNA's match resonating about 6 % high at the fast
corner, which the model reports and does not judge.

In the nominal runs the model's I/Q errors (at most 0.006 dB and 0.12
degrees in either band) and offsets (at most 0.012 mV) agree with the
chain's small figures. Its supply rejection and IIP2 are set by what is
left of the latch start in the LO at the quad bases, so in nominal runs
they are floors of the deck rather than figures of the circuit.

The planted fault of the model is lna_q_coupler, which takes the LNA's Q
coupler from the cascode node col1 instead of the tank. The model's block
runs hold the LNA, so its Q path falls far below I. On a patched copy of
commit 9ef10bf (``signoff sim signoff/tacrx.toml model --corner tt
--samples 2 -j 3``, run fault-qcoupler-9ef10bf) the model read an I/Q gain
error in the band option of 11.0 dB in the nominal run and 11.6 and
12.2 dB in samples 1 and 2, so row iq_gain_mismatch_lowband fails. The
chain carries the same fault, so model_agreement read 0.144 dB and holds.
The fault replaced q_mixer_input, which wired the Q input stage to rfin in
the top cell and was caught by model_agreement only. Its check reran the
nominal model at three corners with three chain runs each (384 CPU-seconds
at tt in run cost-model-tt-5bfc2e8, of which about 300 s were the chain),
where the new one reruns the ten block-only samples of its row (52 s of wall
time a sample in run fault-qcoupler-9ef10bf). Both runs were taken on an
AMD EPYC with other jobs beside them.

4.1 Load of the input stages in the tone deck
---------------------------------------------

The tone deck loads the quad emitters with a stand-in, a source at the
emitter voltage of the rf run behind V_T/I_E each (about 1.27 V and 23 ohm
at tt), in place of the core. The core at rest cannot be used there,
because its latches run free in a transient (section 7.18). To bound the
error, the model bench ran at each corner with a copy of the tone deck that
holds the core at rest: the core, the LO terminations of the lna bench,
both tacrx_bbload cells with the rx bench loads and the top cell's wire
estimates in place of the stand-in, with 10 nF across each latch's outputs
(``signoff sim signoff/tacrx.toml model --corner CORNER --samples 0 -j 1``
on commit 57cbec6, runs loads-model-CORNER-57cbec6 with the stand-in and
loads-model-CORNER-heldcore-57cbec6 with the copy in the tree and the
stand-in's two parameters left out of the bench). The latch outputs
stayed within 0.02 nV of each other over every record. The figures are in
dBm of available source power.

=======  ======================  ======================  ======================  ======================
Corner   IIP3, stand-in / core   IIP2, stand-in / core   IIP3 low, stand-in /    IIP2 low, stand-in /
                                                         core                    core
=======  ======================  ======================  ======================  ======================
tt       -13.351 / -13.433       79.580 / 79.706         -13.506 / -13.555       79.568 / 79.620
ss_cold  -12.806 / -12.893       79.455 / 79.584         -12.955 / -12.983       78.059 / 78.228
ff_hot   -14.130 / -14.187       82.888 / 82.993         -14.257 / -14.314       82.171 / 82.236
=======  ======================  ======================  ======================  ======================

With the core, IIP3 reads at most 0.09 dB lower and IIP2 at most 0.17 dB
higher than with the stand-in, so the stand-in stays. Every other
figure of the runs is unchanged, because the tone deck feeds only the
intercepts. The tone deck of one band took 5.5 to 8.2 s of CPU with the
stand-in and 26 to 35 s with the held core (tt, three runs of each with
``ngspice -b`` in copies of the run folders, one at a time beside one
other simulation, AMD EPYC, 8 cores, shared with other jobs). The 16
model runs and 10 samples of a CI run hold 42 tone runs, so the core would
cost about 15 CPU-minutes more.

5. Mismatch samples
===================

The 10 mismatch samples of run mdl-4c734d5-mc (``signoff sim
signoff/tacrx.toml model --corner tt --samples 10 -j 1 --out
build/signoff/model_samples`` on commit 4c734d5, whose model files equal
those of 7c481fe, block decks alone) gave the
figures below. The chain's figures of the specified band are those of run
CI-7cc2e1f under the same seeds. In these runs each block deck still drew
its own mismatch, so a sample of the model was not the same circuit as the
chain's sample of the same seed, and only the spread compares.

===============================  =============================  =============================  ==========================
Figure                           Model, LO 11.65 GHz            Model, LO 10.70 GHz            Chain, LO 11.65 GHz
===============================  =============================  =============================  ==========================
I/Q gain error, worst            0.165 dB (sample 10)           0.162 dB (sample 10)           0.187 dB
I/Q phase error, worst           1.01 deg (sample 6)            0.89 deg (sample 6)            1.45 deg
Supply rejection, worst          59.1 dB (sample 2)             59.8 dB (sample 2)             54.4 dB
IIP2, worst                      61.0 dBm (sample 10)           not run in samples             not simulated
Offset I, standard deviation     1.75 mV                                                       1.10 mV
Offset Q, standard deviation     1.01 mV                                                       0.875 mV
===============================  =============================  =============================  ==========================

Rows iq_gain_mismatch_lowband, iq_phase_mismatch_lowband and
psrr_mismatch_lowband are met with 0.24 dB, 2.8 degrees and 19.8 dB to
spare, and IIP2 meets its stretch row of 30 dBm by 31 dB. The model's
supply rejection under mismatch reads several dB above the supply deck's
(section 5.2). The model also misses what the chain adds to the offset by
LO self-mixing through the LNA, so its offsets are an estimate of the same
order, not a replacement for the rx rows.

5.1 Same devices as the chain
-----------------------------

Up to commit 86d381b the rf deck placed the LO input ahead of the input
stages and the lo deck held the input-stage bases with two couplers in place
of the LNA, so both drew other devices than rx and supply under the same
seed. Run supply-model-86d381b-model (section 5.2) read the mean differential
baseband output of a sample up to 6.4 mV away from the supply deck's sample
of the same seed. With the blocks in the top cell's order (commit 76a645b)
the same comparison reads every sample within 0.08 mV (at 10.50 GHz and
sample 10, -1.427 mV against -1.425 mV on I and -0.281 mV against -0.250 mV
on Q), so the model's samples are the supply deck's circuits, and those of
rx, which places the top cell the same way. The change moved the
nominal model at tt by little: ``signoff sim signoff/tacrx.toml model
--corner tt --samples 0 -j 1 --out build/signoff/model-tt-76a645b`` on
commit 76a645b read a gain error of 0.147 dB in the specified band and 0.202
dB in the band option, against 0.148 dB and 0.203 dB in run CI-1ca7f8a.

5.2 Supply rejection against the supply deck
--------------------------------------------

``make supply-model`` runs the supply deck (rows psrr_mismatch and
psrr_mismatch_lo_low) and the model's command ``model_supply`` (the rf run
and one lo run, at the LO and level that ``--at`` gives) on the 10 samples
of seeds 1 to 10 at tt, with the LO at 10.50 and 11.55 GHz and 0.3 V, and
prints both figures of every sample with their difference. It ran once as
``/usr/bin/time make supply-model JOBS=2`` on commit 86d381b (runs
supply-model-86d381b-deck and supply-model-86d381b-model), which took
55.5 CPU-minutes and 28 min 22 s on AMD EPYC, 8 cores shared with other
jobs. After the change of section 5.1 the model half ran again on commit
76a645b (``signoff sim signoff/tacrx.toml model_supply --corner tt
--samples 10 --at flo=10.5e9,11.55e9 --at lo_emf=0.3 -j 2 --out
build/signoff/supply-model-76a645b-model``, 12.1 CPU-minutes and 6 min
30 s on the same machine). Neither the supply deck nor a cell differs
between the two commits. The table gives the worse of I and Q of the
deck (run supply-model-86d381b-deck) and of the model (run
supply-model-76a645b-model), and the model less the deck.

======  ============  ============  ==========  ============  ============  ==========
Sample  Deck, 10.50   Model, 10.50  Difference  Deck, 11.55   Model, 11.55  Difference
======  ============  ============  ==========  ============  ============  ==========
1       55.68 dB      58.30 dB      +2.62 dB    54.40 dB      57.24 dB      +2.85 dB
2       56.08 dB      62.82 dB      +6.74 dB    55.30 dB      61.09 dB      +5.78 dB
3       58.24 dB      59.58 dB      +1.34 dB    57.77 dB      58.92 dB      +1.15 dB
4       58.34 dB      62.07 dB      +3.73 dB    57.26 dB      61.59 dB      +4.33 dB
5       63.53 dB      67.11 dB      +3.59 dB    62.48 dB      64.93 dB      +2.45 dB
6       56.49 dB      64.23 dB      +7.74 dB    54.75 dB      62.77 dB      +8.03 dB
7       65.35 dB      64.67 dB      -0.68 dB    64.13 dB      64.55 dB      +0.42 dB
8       62.68 dB      69.51 dB      +6.83 dB    61.98 dB      66.03 dB      +4.05 dB
9       56.16 dB      61.23 dB      +5.07 dB    54.66 dB      59.70 dB      +5.04 dB
10      53.85 dB      59.05 dB      +5.20 dB    52.20 dB      57.50 dB      +5.30 dB
======  ============  ============  ==========  ============  ============  ==========

The model reads higher than the deck at 19 of the 20 points, by up to 8.0
dB, and its worst sample lies 4.4 dB (10.50 GHz) and 5.0 dB (11.55 GHz)
above the deck's worst, so it misses part of the supply path under mismatch.
Its largest term is Z_L p_0 i_d. The input stage takes 1.5 mA of
differential current per volt of vdd at 20 MHz, because the ripple reaches
the RF base and the reference base of each pair through unequal high-pass
networks (tacrx supply ripple rejection, section 6), and the quads pass it
to baseband with their p_0. Were the deck's whole ripple to come through
that term, it would need 1.8 times the p_0 that the pair offsets give
(median over the 40 paths), which points to an imbalance of the quads in
switching that their DC offsets do not show. The quasi-static paths are
small. Copies of the lo runs of samples 6 and 10 at 10.50 GHz (run
supply-model-76a645b-model), run with ``ngspice -b`` and vdd 50 mV above and
below, moved the mean differential output by 0.21 and 0.51 mV/V (74 and 66
dB) at sample 6 and 0.28 mV/V on both paths (71 dB) at sample 10, far under
the deck's ripple there (56.49 dB on I and 53.85 dB on Q). Taking p_0 as the
measured mean of p(t) in place of the pair offsets put the worse path of
each sample between 5.7 dB under and 6.8 dB over the deck's, no closer than
before, because that mean carries the solver error of section 7.1. The
supply path was therefore not repaired.

Row psrr_mismatch_lowband still stands. Its figure is the model's at 10.70
GHz and 0.6 V, and the row reads 59.21 dB at its worst sample in run
CI-1ca7f8a, 19.2 dB over the 40 dB limit. The deck on the 10 circuits of
seeds 1 to 10 at 10.50 GHz and 0.3 V reads 53.85 dB at its worst, 13.85 dB
over the limit, and the model's largest excess over the deck at 10.50 and
11.55 GHz, 8.0 dB, leaves the row's worst sample at least 11 dB over the
limit. The row's warrant is this comparison, not the gain agreement, which
says nothing of the supply path.

6. Run time
===========

CPU times were taken on AMD EPYC with one thread a run, on a machine shared
with other jobs. The block decks of run mdl-7c481fe at tt, run again alone
with ``ngspice -b`` in copies of their folders, took the times below.

=====================================  =========
Run                                    CPU
=====================================  =========
model_rf, 141 points a sweep           1.6 s
model_tone, one band                   4.9 s
model_lo, 10.30 GHz, KLU               7.7 s
model_lo, 11.45 GHz, KLU               7.7 s
model_lo, 11.45 GHz, sparse            8.9 s
=====================================  =========

Placing the blocks in the top cell's order and the LNA in the lo deck
(commit 76a645b) changes the devices of each sample, and the time of an rf
run depends on the sample far more than on the deck: the 20 rf runs of run
supply-model-86d381b-model took 1.7 to 51 s, those of run
supply-model-76a645b-model 2.1 to 86 s (wall time from the run folders,
each run beside one other). In all they took 395 s before and 478 s after,
and the lo runs 224 s and 235 s. The two slowest rf runs after the change
(sample 5, 83 and 86 s, against 35 and 38 s before) are among the three
whose draw makes the kit's resistor model print its vmax warning at every
analysis. Copies of the runs of sample 1 at 10.50 GHz, run twice each with
``ngspice -b``, took 8.0 and 9.0 s before and 8.2 and 9.0 s after for the rf
deck, and 9.5 and 12.2 s before and 8.4 and 13.0 s after for the lo deck.

KLU read every figure of the lo deck to the printed digit (k_sw, the LO at
the quads, the offsets and the pair leakage at tt and 11.45 GHz) and saved
13 %. It gave nothing in the tone deck (4.53 s against 4.59 s), which keeps
the sparse solver, as does the rf deck, whose .noise KLU breaks.

The block decks of a nominal run cost about 42 s (rf, two tone runs, four
lo runs) and those of a sample about 22 s. The whole nominal runs took
246 s at tt, 307 s at ss_cold and 248 s at ff_hot, and the run with 10
samples 562 s, of which about 315 s were the samples (about 32 s a sample
on the loaded machine). The three rx chain runs take about 205 s of a
nominal run, more than the 200 s aimed at for the whole run, because
``benches/rx.sp`` runs unchanged with the sparse solver here.

With the control cell of the power-down in the decks, each of the sixteen
operating points of the rf deck needed gmin stepping, and the rf run of the
nominal run at tt took 17.9 s against 1.4 s (copies of the rf runs of
ctrl-model-tt-307eb3a and ctrl-model-tt-472366a, ``ngspice -b``, AMD EPYC
shared with other jobs). With the cell's enabled state as a ``.nodeset`` in
the rf and tone decks the same run took 1.7 s (section 7.19). The whole
nominal run at tt took 359.8 s on commit 307eb3a and 343.8 s on commit
4639390 (runs ctrl-model-tt-307eb3a and fin-model-tt-4639390, ``/usr/bin/time
signoff sim signoff/tacrx.toml model --corner tt --samples 0 -j 1``), where
the three chain runs vary by several seconds each with the machine's load.
Every figure of the nominal run at tt moved by less than 0.001 dB, IIP2 by
0.0008 dB (run ctrl-model-s2-5760afe against ctrl-model-tt-307eb3a). KLU in
the tone deck was tried again with the cell in place (commit e327f91). It
changed the factorization time by less than 0.3 s of a run that the device
models set, so the deck keeps the sparse solver.

7. Design failures
==================

7.1 Mean of p(t) at the solver's floor
--------------------------------------

The first lo deck took p_0 as the mean of the measured p(t). On the
schematic core, which is exactly symmetric, it read -4.5e-3 and 5.1e-3 for
the two quads, and -2.3e-3 with 1 ps steps and -1.3e-3 with a reltol of
1e-5, while the even harmonics of p(t) were as large. The mean was solver
error, as large as the p_0 of a mismatch sample, and it set the nominal
supply rejection at 59 dB against 82 dB for the supply bench. p_0 and leak
now come from the pair offsets of two DC operating points switched by the
recorded LO waveform (section 2). The measured p(t) still gives k_sw, which
is large against the error.

7.2 Latch start left the LO off centre
--------------------------------------

With the master latch held 200 mV apart by ``.ic``, as in rx, and the slave
left to the operating point, the slave rested at full swing. The charge
that this left on the Q couplers decays with 2 kohm and 600 fF (1.2 ns) and
still shifted the Q LO at the quad bases by 2.0 mV at ff_hot in the window,
which p_0 read as a skewed duty cycle. Both latches now start 1 mV apart
about their rest level, and the shift fell to 0.15 mV (Q) and 0.002 mV (I).

7.3 Record lost by interpolation
--------------------------------

With ``.options interp`` and a 2 ps print step the lo record stopped at
4.1 ns of a 6 ns run, with one last point at 6 ns, and the currents read
tens of milliamps. The deck keeps the simulator's own points and the script
interpolates onto its uniform grid.

7.4 Noise plots named by number
-------------------------------

ngspice numbers its plots across analyses, so after a second operating point
the deck's ``setplot noise1`` named no plot and the noise files were not
written. Each noise analysis is now followed by ``setplot previous``, which
selects its spectrum.

7.5 Set-up that named another kit
---------------------------------

The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``, which the
shell of this machine set to another kit, and ngspice could not open them.
The bench writes the kit's path into each run folder's set-up and sets
``PDK`` for its runs.

7.6 Warning taken for a failure
-------------------------------

The bench first voided any run whose log held "singular matrix". The rx
chain at ff_hot prints that warning during the gmin stepping of its held
divider start and then runs normally, as it does under signoff, so the
warning no longer voids a run.

7.7 Planted fault without an operating point
--------------------------------------------

The former fault q_mixer_input left the Q coupler's output rfq with capacitors
only, and pulls the Q input stage's base to the 50 ohm source, which turns
the stage off. In run CI-b9d130b (``.ci/run`` on commit b9d130b) the faulted
rx chain found an operating point at tt and ss_cold through gmin stepping,
but not at ff_hot, so the model bench voided its run and the fault check
read an error instead of a failed row. With 1 Tohm from every node to
ground (run CI-46bf735) the ff_hot run went through, but the ss_cold run at
11.65 GHz stopped at its very last step (55 ns, a step of 3.75e-24 s left
in the Q stage's dead bias). The rx deck now sets ``rshunt=1e9``. Run by
hand on the six faulted chains of CI-46bf735, every one finished, with Q
gains of -2.6 to -13.9 dB. On the unfaulted chain at tt and 11.45 GHz the
shunts moved the gain by 0.001 dB, the supply power from 48.164 to 48.181 mW
and the LNA current from 5.061 to 5.067 mA.

7.8 Intercepts referred to a matched source
-------------------------------------------

IIP3 and IIP2 were converted from the pad voltage as if the source were
matched (v^2 / 2R_S). Where S11 is -17 dB the pad carries up to 1.15 dB more
voltage than half the EMF, so the intercepts read up to 1.15 dB high in
available power. They are now referred through h_pad = (1 + S11)/2 from the
rf run (section 2), with a test of that shift at -17 dB.

7.9 Noise figure of the I path alone
------------------------------------

The cascade took the I coupler, input stage and quad only, while the Q
path has its own drive and coupler. The rf deck now runs the noise of both
paths, and the bench takes the worse, with tests in which either path is
the noisier.

7.10 Crossing check that passed a latched pair
----------------------------------------------

The pair offsets were refused only at a steering of 1, which a fully
switched pair (tanh 4 = 0.9993) passes, and the rf deck held no latch at
rest, so a latched operating point would have given offsets of tens of
millivolts. The deck now starts both latches at their rest level, and the
bench fails above a steering of 0.25. At tt the operating point reads a
steering of 1e-11 on both quads.

7.11 Figures of the evaluation without a test
---------------------------------------------

The evaluation that joins the block parameters (the conjugate branch on
each side of LO/2, the pair offsets, the IM3 difference) had no test of its
own. tests/test_model_evaluate.py builds the raw files of an rf run with
known A_LNA, G_m, Z_L, match and pair offsets, and lo runs of ideal quads
at every LO, and checks gain, I/Q on both sides of LO/2, noise, IIP3, IIP2,
supply rejection and the span against their known answers. A swapped
conjugate branch, a divisor of 1 for 2, a flipped pair-offset sign or a +
for - in the IM3 difference each fails it.

7.12 Chain tone never compared with the model's
-----------------------------------------------

The chain's tone was recorded but never compared with the tone at which
the model read its gain, so a deck that moved its tone would have been
compared at another frequency. The bench now fails when the two differ by
more than 1 Hz, and the datasheet script fails on a nominal run without
its chain section or with differing tones, and on a sample without its
supply section.

7.13 In-band points taken across the gap
----------------------------------------

The span placed every tone 20 MHz above LO/2, so the points from 5.725 to
5.740 GHz took LOs of 11.41 to 11.44 GHz, below the specified band's range,
and were interpolated between the runs at 10.70 and 11.45 GHz. Their figures
carried a share of the band option's quads. The tone now goes below LO/2
wherever that keeps the LO in a range that was run, and above it where only
that LO does (section 3), so every point of the specified band takes the
runs at 11.45 and 11.65 GHz.

7.14 Held points marked as interpolated
---------------------------------------

Points beyond the outermost LO runs (5.85 GHz, and with the old rule
5.15 GHz at LO 10.26 GHz) took the nearest run unchanged, yet were marked
as interpolated like points between two runs. The marker now has three
states (exact, interpolated, held), and the IIP3 marker the same.

7.15 Span tests blind to the weight and the match
-------------------------------------------------

Every synthetic lo run of tests/test_model_evaluate.py switched alike and
no test compared the span's IIP3 with the model's figure, so a reversed
interpolation weight, (high - f_LO)/(high - low), and a span IIP3 with
h_pad fixed at 1/2 both passed every test. The lo runs of the span tests
now differ in switching factor (0.7, 0.8, 1.0 and 0.6 of a square wave), so
each interpolated gain is checked against the weighted mean of two unequal
runs, and the span's IIP3 at 5.75 and 5.20 GHz must equal the model's
figures of the two-tone runs.

7.16 Model samples of other circuits than the chain's
-----------------------------------------------------

The row psrr_mismatch_lowband and its siblings were read from model samples
that drew other devices than the rx and supply decks under the same seed,
because the kit draws mismatch in netlist order and the block decks placed
the blocks in another order. A comparison sample by sample was therefore
meaningless (offsets up to 6.4 mV apart in run supply-model-86d381b-model).
The decks now follow the top cell's order, and the lo deck holds the LNA in
place of two couplers (section 5.1).

7.17 Supply rejection under mismatch read high
----------------------------------------------

On the same circuits the model's supply rejection reads up to 8.0 dB above
the supply deck's, 4.4 and 5.0 dB at the worst sample (section 5.2). The
pair offsets at DC give too small a p_0 for the input stage's differential
supply current, and neither a quasi-static supply path nor the measured
mean of p(t) closes the gap. It is not repaired, and the row stands on
the deck's own 13.85 dB of margin (section 5.2).

7.18 Core at rest running free in the tone deck
-----------------------------------------------

The tone deck was first given the core at rest in place of the stand-in,
with the LO terminated as in the lna bench and both latches started at
their rest level by ``.nodeset``, as in the rf deck. In its transient at tt
the latches left their rest within 0.5 ns and ran as a ring at 6.9 GHz with
137 mV of differential swing over the whole record, so the quads switched
and the run read IIP3 0.17 dB lower and IIP2 1.7 dB higher than the
stand-in in the specified band. The LO reaches the clock pairs through
2 pF couplers onto their 50 ohm terminations, so no DC drive at the LO pins
can hold a latch, and an element on the core's inner nodes has no place in a
deck. The stand-in stays, with the held-core runs of section 4.1 as its
bound.

7.19 Control cell's operating point in the block decks
------------------------------------------------------

With tacrx_ctrl in the block decks (commit 307eb3a), every operating point
of the rf deck and the one of the tone deck needed gmin stepping, as in the
lna deck (tacrx_lna note, section 7.13), which cost the rf run 16 s at tt.
The cell's enabled state is now a ``.nodeset`` in both decks, and the nominal
runs at tt converge directly. The rf runs of the mismatch samples at tt and
of the nominal run at ss_cold still step gmin at every analysis (runs
ctrl-model-s2-5760afe and chk-model-ss-e327f91), about 10 s an rf run of a
sample; no ``.nodeset`` that holds for every draw was found.
