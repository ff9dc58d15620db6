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
benches/model_lo.sp    core with input stages and loads, LO running, no RF;    switching function p(t) and LO at the quad
                       a 5-period differential current pulse at the quad       bases, baseband offset
                       emitters; KLU
=====================  ======================================================  ===============================================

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
gain, I/Q error and noise figure are computed at its LO. A point whose tone
lies 20 MHz from half an LO that was run (5.17, 5.33, 5.37, 5.705, 5.745,
5.805 and 5.845 GHz) is exact. Elsewhere the LO is taken 40 MHz below twice
the tone, the figures are computed with the lo runs on either side of that
LO and interpolated between them (held at the nearest run beyond the ends),
and the point is marked as interpolated in model.json and on the
datasheet's curves. IIP3 takes A_LNA and the match at each point with the
block intercepts of both two-tone runs, interpolated in dB between 5.20 and
5.75 GHz and exact there. Between the bands the LO runs lie 750 MHz apart,
so the figures there are interpolated. Only the parts that depend on the
LO are, because A_LNA, G_m, the match and the noise densities come from the
rf run at each point, and the switching factors of the lo runs either side
of the gap differ by 0.5 % (0.593 and 0.596 at tt).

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
they are floors of the deck rather than figures of the circuit. The
planted fault q_mixer_input, which wires the Q input stage to rfin, leaves
every block parameter as it was and moves only the chain. On a patched
copy of commit 4c734d5 (``signoff sim signoff/tacrx.toml model --corner
CORNER --samples 0 -j 1`` at each corner) every chain run finished, and both
agreement rows fail at every corner. The table gives the chain's worst gain
and the gain error with the fault.

=======  ==========================  ==========================
Corner   Specified band              Band option
=======  ==========================  ==========================
tt       -6.07 dB, error 30.5 dB     -7.84 dB, error 32.2 dB
ss_cold  -2.78 dB, error 28.0 dB     -2.43 dB, error 28.5 dB
ff_hot   -13.87 dB, error 37.1 dB    -12.29 dB, error 34.7 dB
=======  ==========================  ==========================

4.1 Load of the input stages in the tone deck
---------------------------------------------

The tone deck loads the quad emitters with a stand-in, a source at the
emitter voltage of the rf run behind V_T/I_E each (about 1.27 V and 23 ohm
at tt), in place of the core. The core at rest cannot be used there,
because its latches run free in a transient (section 7.13). To bound the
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
CI-7cc2e1f under the same seeds. Each deck draws its own mismatch, so a
sample of the model is not the same circuit as the chain's sample of the
same seed, and only the spread compares.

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
spare, and IIP2 meets its stretch row of 30 dBm by 31 dB. In the
specified band the model's supply rejection under mismatch reads 4.7 dB
above the chain's, because it leaves out the supply path through the LO
waveform, so the band option's supply row may hold up to that much less
margin than it shows. The model also misses what the chain adds to the offset by
LO self-mixing through the LNA, so its offsets are an estimate of the same
order, not a replacement for the rx rows.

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

The fault q_mixer_input leaves the Q coupler's output rfq with capacitors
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

7.13 Core at rest running free in the tone deck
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
