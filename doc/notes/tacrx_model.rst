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
benches/model_rf.sp    LNA, both input stages, core with the LO at rest,       A_LNA, G_m, S11, LNA noise factor, noise of the
                       loads with the rx bench loads; .op, .ac, .noise         input stage and of the quads at their crossing,
                                                                               Z_L, pair offsets of each quad, paths from vdd
benches/model_tone.sp  LNA and both input stages, quads as their crossing      IIP3 of the LNA and of each input stage, second-
                       impedance from the rf run; two tones of -40 dBm         order currents at the quad emitters
                       (5.75, 5.80 GHz), 20 ns window
benches/model_lo.sp    core with input stages and loads, LO running, no RF;    switching function p(t) and LO at the quad
                       a 5-period differential current pulse at the quad       bases, baseband offset
                       emitters
=====================  ======================================================  ===============================================

In the three nominal corner runs the bench also runs ``benches/rx.sp``
unchanged (the rx stimulus and 50 ns window) at both ends of the LO range on
the extracted core, reads it with ``tacrx/measure.py``, and prints the
largest difference between the model's conversion gain and the chain's over
both paths and both LO ends as ``gain_error_db``. Mismatch samples run the
block decks alone at 11.65 GHz.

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

with h_S the mixer base voltage over the source EMF. The mixer's
double-sideband input noise is an estimate from .noise in its two switching
states, because ngspice has no periodic noise analysis::

    v_mix^2 = ( |Z_L|^2 S_gm <p^2> + <1 - p^2> (S_cross - S_load) + S_load ) / (2 |G_m k_sw Z_L|^2)

S_gm is the input stage's own output noise current at the RF (switched
state), S_cross the baseband noise with the quads held at their crossing,
and S_load that of the load alone.

IIP3 of the LNA (at the mixer base) and of each input stage (its own
third-order current, after the LNA's product at the base has passed through
G_m) cascade as 1/V^2 = 1/V_1^2 + A_LNA^2/V_2^2. The compression curve is the
third-order estimate 20 log10(1 - V^2/V_IIP3^2).

Even-order products, the supply path and part of the offset need an
imbalance, since a balanced circuit has none. Each quad's two pairs are
read at their crossing in two DC operating points of the rf deck (the second
with 10 uA moved from one emitter to the other), which give the pair offsets
V_a and V_b exactly. Switched by the LO waveform v(t) that the lo deck
records at the quad bases, they give

    p_0  = < tanh((v + V_a)/2V_T) - tanh((-v + V_b)/2V_T) > / 2
    leak = < tanh((v + V_a)/2V_T) + tanh((-v + V_b)/2V_T) > / 2

the shares of differential and common-mode emitter current that reach the
output at baseband. The second-order emitter currents of the tone run then
give IIP2 from (p_0 i_d + leak i_sum), and the AC currents per volt of vdd
give the supply rejection from Z_L (p_0 i_d + leak i_sum) + h_load, where
h_load is the load's own path from vdd. The offset is the mean differential
output of the lo deck before the pulse.

3. Agreement with the chain
===========================

The model and the chain were compared in run ds-859aeed (``make datasheet``
on commit 859aeed, which ran the model bench at the three corners and its
10 samples at tt). The table gives the worse of I and Q at both LO ends.

=======  ==========  ==========  =================  ===========  ============
Corner   Model gain  Chain gain  Largest error      k_sw         LO at quads
=======  ==========  ==========  =================  ===========  ============
tt       24.44 dB    24.57 dB    0.144 dB           0.593        210 mV
ss_cold  25.19 dB    25.40 dB    0.208 dB           0.590        207 mV
ff_hot   23.21 dB    23.32 dB    0.122 dB           0.593        212 mV
=======  ==========  ==========  =================  ===========  ============

The model reads 0.11 to 0.21 dB low at every corner, which is within the
0.5 dB of row model_agreement. The final sign-off run CI-53edb02 (``.ci/run`` on
commit 53edb02, with the rx deck's 1 Gohm node shunts) read 0.144, 0.209
and 0.123 dB. The switching factor sits 0.6 dB under 2/pi
because the quads, driven with about 210 mV of differential LO, take a
finite time to steer. The other nominal figures of the model were
cascaded noise figure (estimate) 3.30, 3.04 and 3.48 dB, LNA noise figure
1.93, 1.73 and 2.06 dB, and IIP3 -14.3, -13.6 and -14.6 dBm at tt, ss_cold
and ff_hot. IIP3 is set by the input stages, whose bases see the LNA's
17 dB of gain. At -40 dBm the third-order estimate loses 0.023 dB of gain at
tt, where the rx chain lost 0.015 dB in ``make compression`` (README,
section 1).

In the nominal runs the model's I/Q errors (at most 0.006 dB and 0.12
degrees) and offsets (at most 0.012 mV) agree with the chain's small
figures. Its supply rejection (67.3 to 77.2 dB) and IIP2 (77 to 81 dBm) are
set by what is left of the latch start in the LO at the quad bases (0.15 mV
at ff_hot), so in nominal runs they are floors of the deck rather than
figures of the circuit. The planted fault q_mixer_input, which wires the Q
input stage to rfin, left every block parameter as it was and took the
chain's Q gain to -38.96 dB at tt, a gain error of 63.4 dB (``signoff sim``
of the model bench on a patched copy of commit a5b82c7).

4. Mismatch samples
===================

The 10 mismatch samples of run ds-859aeed (tt, 11.65 GHz, block decks
alone) gave the figures below, against the chain's under the same seeds in
run CI-7cc2e1f. Each deck draws its own mismatch, so a sample of the model
is not the same circuit as the chain's sample of the same seed, and only
the spread compares.

===============================  ==================  ==========================
Figure                           Model, 10 samples   Chain, 10 samples
===============================  ==================  ==========================
I/Q gain error, worst            0.165 dB            0.187 dB
I/Q phase error, worst           1.01 deg            1.45 deg
Offset I, standard deviation     1.75 mV             1.10 mV
Offset Q, standard deviation     1.01 mV             0.875 mV
Supply rejection, worst          59.1 dB             54.4 dB
IIP2, worst                      60.9 dBm            not simulated
===============================  ==================  ==========================

IIP2 meets the stretch row of 30 dBm with 31 dB to spare. The model misses
what the chain adds to the offset by LO self-mixing through the LNA and the
supply path through the LO waveform, so those two figures are an estimate
of the same order, not a replacement for the rx and supply rows.

5. Run time
===========

The decks of one tt run took the CPU times below, each run alone with
``ngspice -b`` in the folders of a ``make datasheet`` run on commit 1ce5eb8,
whose decks equal those of 859aeed (AMD EPYC, one thread).

=====================================  =========
Run                                    CPU
=====================================  =========
model_rf                               0.8 s
model_tone                             4.6 s
model_lo, 11.45 GHz                    9.6 s
model_lo, 11.65 GHz                    7.4 s
rx chain, 11.45 GHz                    64.7 s
=====================================  =========

The block decks of a nominal run cost 22 s, about a third of one rx run, and
those of a sample 13 s. A nominal run with its two rx runs takes about
2.5 minutes. The run time of the whole sign-off is in the README.

6. Design failures
==================

6.1 Mean of p(t) at the solver's floor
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

6.2 Latch start left the LO off centre
--------------------------------------

With the master latch held 200 mV apart by ``.ic``, as in rx, and the slave
left to the operating point, the slave rested at full swing. The charge
that this left on the Q couplers decays with 2 kohm and 600 fF (1.2 ns) and
still shifted the Q LO at the quad bases by 2.0 mV at ff_hot in the window,
which p_0 read as a skewed duty cycle. Both latches now start 1 mV apart
about their rest level, and the shift fell to 0.15 mV (Q) and 0.002 mV (I).

6.3 Record lost by interpolation
--------------------------------

With ``.options interp`` and a 2 ps print step the lo record stopped at
4.1 ns of a 6 ns run, with one last point at 6 ns, and the currents read
tens of milliamps. The deck keeps the simulator's own points and the script
interpolates onto its uniform grid.

6.4 Noise plots named by number
-------------------------------

ngspice numbers its plots across analyses, so after a second operating point
the deck's ``setplot noise1`` named no plot and the noise files were not
written. Each noise analysis is now followed by ``setplot previous``, which
selects its spectrum.

6.5 Set-up that named another kit
---------------------------------

The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``, which the
shell of this machine set to another kit, and ngspice could not open them.
The bench writes the kit's path into each run folder's set-up and sets
``PDK`` for its runs.

6.6 Warning taken for a failure
-------------------------------

The bench first voided any run whose log held "singular matrix". The rx
chain at ff_hot prints that warning during the gmin stepping of its held
divider start and then runs normally, as it does under signoff, so the
warning no longer voids a run.

6.7 Planted fault without an operating point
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
