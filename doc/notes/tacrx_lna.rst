==========================================
tacrx_lna, tacrx_coil and tacrx_gndret
==========================================

1. Design
=========

tacrx_lna is a cascode of two npn13G2 with inductive emitter degeneration.
The RF pad (100 fF, estimate) is followed by a series cap_cmim DC block Cb and
the base coil Lb. A cap_cmim Cx across base and emitter widens the input
capacitance, because the bare Nx = 10 device shows only 70 fF and would need
about 10 nH of base coil. The emitter coil Le returns through its own port
vsslna, and the inductance from vsslna to the common ground (the ground
return) adds to Le one for one. Le plus the ground-return estimate of
section 3 (111 pH) is 231 pH. That puts the real part of the input above
50 ohm with ideal rails, because with the rails behind their bonds the die
takes part of it back at the fast corner (section 7.10).

One match covers the whole span of 5.15 to 5.85 GHz. It is centred at 5.5 GHz
at tt, with the reactance about 2.5 ohm inductive there, because the fast
corner resonates high and the slow corner low. The wide Cx (411 fF) and Cb
(2.4 pF) cut the series inductance of the input loop from 3.04 nH to 2.27 nH
(Lb, Le and the return). The reactance then changes by about 18 ohm over the
span at tt (27 ohm before), the corners spread it by 16 ohm at 5.5 GHz (22
ohm before), and each pH of return inductance adds about 0.20 ohm to the
input resistance (0.24 ohm before). These figures come from the design runs
of section 7.4.

The load is a tank of coil and cap_cmim returned to vdd and damped by a shunt
rppd, which holds the loaded tank Q near 1.2 (section 6) and sets the gain. Two 1 pF couplers carry
the tank voltage to the two mixer input bases.

The devices and their sizes are listed below.

=========  ===============================  =====================================
Device     Size                             Reason
=========  ===============================  =====================================
Cb         cap_cmim 40 x 40 um, 2.4 pF      DC block, small share of the reactance
Lb         2.15 nH, Q = 12                  input resonance near 5.5 GHz
Cx         cap_cmim 16.5 x 16.5 um, 411 fF  shortens Lb, flattens the match
Le         120 pH, Q = 12                   real input with the return and the rail bonds
R_B        rppd 1 x 19.2 um, 5.0 kohm       base feed, 50 kohm over total Nx
Q1         npn13G2 Nx = 10, one instance    5.0 mA at 0.5 mA per Nx
Q2         npn13G2 Nx = 4                   higher Vbe keeps Q1 under 1.5 V
Ccas       cap_cmim 40 x 40 um, 2.4 pF      cascode base decoupler, to vdd
Ccol       cap_cmim 8.2 x 8.2 um, 100 fF    holds the cascode node in power-down
Lt         1.2 nH, Q = 12                   tank, with Ct and the mixer loads
Ct         cap_cmim 14 x 14 um, 296 fF      tank
Rt         rppd 6 x 1.7 um, 85 ohm          tank damping, sets the gain
Ci, Cq     cap_cmim 26 x 26 um, 1.0 pF      couplers, 230 MHz high-pass
=========  ===============================  =====================================

Internal wire loads are estimated as 10 fF at the base, 5 fF at the emitter,
5 fF at the cascode node and 20 fF at the tank. The routes from the couplers
to the mixers belong to the top cell, and the testbench adds 20 fF for each.

2. Ports
========

The ports and their bias are given in the following table.

=======  ========================================================================
Port     Bias
=======  ========================================================================
rfin     RF pad, DC-blocked inside the cell, no DC path
outi     coupler output to the I mixer base, DC set by the mixer bias resistor
outq     coupler output to the Q mixer base, DC set by the mixer bias resistor
vblna    voltage of a Nx = 1 replica at 0.5 mA with 50 kohm in its base,
         draws the base current of Q1 (about 7 uA at tt)
vcas     about vdd - 0.48 V, draws the base current of Q2, decoupled to vdd
         in the cell
vdd      5 mA through the tank coil
vss      common ground and substrate, the return of the pad, the base bias
         and the wire loads
vsslna   local ground of the LNA, the return of Le alone, 5 mA
=======  ========================================================================

The top cell tacrx brings vsslna out as a port of its own, so that it is
bonded separately from vss.

3. Ground return
================

3.1 Estimate
------------

The estimate runs from the vsslna pad to the package paddle, which is the
ground of the source. The mixers and the other blocks return to vss, which
reaches the paddle through bonds of its own (section 4.4). It is the lumped cell
tacrx_gndret (pins p and n, parameter scale), and every deck that holds the
LNA places it between vsslna and the bench ground: lna, rx, supply, op and
the model's block decks model_rf and model_tone. Its parts are given in the
following table.

===========  ======  ========  ===============================================
Part         L       R at      Basis
                     5.5 GHz
===========  ======  ========  ===============================================
Strap        48 pH   40 mohm   TopMetal2 from the Le return to the vsslna pad,
                               100 um long, 30 um wide, 3 um thick;
                               0.2 l (ln(2l/(w+t)) + 0.5 + (w+t)/3l) nH with
                               l in mm; 3.3 squares at about 10 mohm, times
                               1.3 for the 1.1 um skin depth
Down-bonds   63 pH   20 mohm   four of 25 um gold to the paddle, 300 um long,
                               80 um pitch, 80 um mean height; self
                               0.2 l ln(4h/d) = 153 pH, mutual
                               0.1 l ln(1 + (2h/s)^2) = 48, 21 and 11 pH at
                               one, two and three pitches (k = 0.31 between
                               neighbours); 80 mohm each, 1.06 um skin depth
Total        111 pH  60 mohm
===========  ======  ========  ===============================================

The four bonds in parallel give the sum of their inductance matrix over 16,
(4 x 153 + 2 x (3 x 48 + 2 x 21 + 11)) / 16 = 63 pH. The strap is taken as a
free strip, with no credit for an image in the substrate. The mutual
inductance between the return bonds and the rfin bond, which carries the
opposite current and would lower the loop, is left out, as is any coupling to
the vss bonds of the other blocks. scale = 1.5 gives the pessimistic case of
the own rows (167 pH, 90 mohm).

3.2 Arrangement of the returns
------------------------------

Only Le returns to vsslna. The pad capacitance, the base bias rppd, the
cascode node capacitor Ccol (section 9), the substrate terminals and the
wire estimates return to vss, and the cascode base decoupler returns to vdd,
the rail of the tank.

With every return of the LNA on one shared 50 pH return, the signed-off
circuit read mu = -1.56 at tt. The same test on the new match (design runs
of section 7.5) read -1.26 at 16.4 GHz. The decoupler alone on the shared
return gave -1.19 at 20.8 GHz, and the pad alone -1.23 at 19.4 GHz, while
the substrate terminals alone or the wire estimates alone kept mu at 1.09.
The loop is the common-base stage: a decoupler returned through the same
inductance as the emitter leaves the cascode base inductive, and the pad
return lets the input loop share that inductance. With the decoupler at vdd
and the pad at vss, the return carries the emitter current alone, and mu is
the same with and without it (1.095 at tt either way in the design runs).

4. Results
==========

4.1 Testbench
-------------

The testbench ``lna.sp`` biases the LNA from ``tacrx_bias`` and loads outi
and outq with both ``tacrx_mixgm`` stages, whose collectors feed the
extracted core (``tacrx_core``) and the two ``tacrx_bbload`` with the LO at
rest (lop and lon terminated in 50 ohm through ``tacrx_loin``), with the
route estimates of the top cell and the 1 pF and 10 kohm loads of the rx
bench. The ground-return estimate sits between vsslna and the bench ground
in both copies of the deck. The deck parameter ``esd = 1`` places the kit's
diodevdd_2kv and diodevss_2kv beside the rfin pad, ``gret`` scales the
return, and ``rail`` puts the die's vdd and vss behind the estimate of their
bonds (section 4.4). With ``rail = 0`` both rails are ideal at the pins, as
in every other row.

In the operating point the master and slave latches and the quad drives
rest at their symmetric point at every corner (splits under 1e-9 mV, and
under 1e-7 mV between the baseband outputs), so the quads sit at their
crossing. The ideal 24 ohm stand-in of the earlier deck is gone.

The log sweep from 0.1 GHz (section 4.4) raises the CPU time of one run of
the deck, as the table below gives. Each figure is the user time of one
ngspice run (``/usr/bin/time``, AMD EPYC, 8 cores shared with other jobs)
in scratch copies of runs rails-lna-CORNER-7d5bb43, with the deck of commit
5bfc2e8 (runs cpu-base-CORNER) and of commit 7d5bb43 (runs cpu-new-CORNER
and cpu-new1-CORNER). The deck of 5bfc2e8 and that of 7d5bb43 at
``rail = 0`` print the same figures.

=======================  ========  ========  ========
Deck                     tt        ss_cold   ff_hot
=======================  ========  ========  ========
commit 5bfc2e8           2.04 s    2.08 s    12.90 s
commit 7d5bb43, rail 0   3.14 s    3.17 s    23.51 s
commit 7d5bb43, rail 1   3.98 s    4.96 s    28.38 s
=======================  ========  ========  ========

At ff_hot every analysis repeats an operating point that needs gmin
stepping (the HBT's temperature limiter reports NaN once), which sets most
of the time there.

With the control cell of the power-down in both copies of the deck, the
operating point needed gmin stepping at every corner (section 7.13). The
deck now gives the cell's enabled state as a ``.nodeset``, which lets the
operating point at tt converge directly, and it sweeps the band and the span
in one analysis each for S11, gain and noise, so that a run finds its
operating point six times instead of nine. The band is points 115 to 135 of
the 5 MHz grid of the S11 and noise sweeps, and 5.775 GHz is point 25 of the
25 MHz grid of the gain sweep, so the band's noise figure takes 21 points
where it took 11. On all fifteen conditions and corners of the
rows every row figure read the same to the printed digit as the deck
before, and gain_span_max_db, which no row reads, at most 0.0009 dB higher
on the finer grid (runs chk-lna-tt-e327f91, chk-lna-ss-e327f91 and
chk-lna-ff-5760afe against fin-lna-4639390). The table gives the user CPU
of one run, the mean over the row conditions at each corner, from
``/usr/bin/time signoff sim signoff/tacrx.toml lna --corner CORNER --samples
0 -j 1`` (AMD EPYC, 8 cores shared with other jobs).

=========================================  ========  ========  ========
Deck                                       tt        ss_cold   ff_hot
=========================================  ========  ========  ========
commit 472366a, before the control cell    6.6 s     4.5 s     28.0 s
commit 307eb3a, with the control cell      23.5 s    16.5 s    37.3 s
commit 4639390, nodeset and merged sweeps  6.1 s     18.3 s    28.6 s
=========================================  ========  ========  ========

The runs are pre-lna-tt-307eb3a, chk-lna-ss-e327f91 and chk-lna-ff-5760afe
for commit 307eb3a (the ``.nodeset`` of e327f91 leaves the gmin stepping at
ss_cold and ff_hot as it was), fin-lna-tt-4639390, fin-lna-ss-4639390 and
fin-lna-ff-4639390 for the cut, and ctrl-lna-tt-472366a, chk-lna-ss-472366a
and chk-lna-ff-472366a before the cell (tt with its default condition
alone). Single runs on the shared machine differ by up to a third, which
hides the change at ss_cold. There the merged deck takes 3252 iterations
against 4878, and copies of the ss_cold run of chk-lna-ss-e327f91 and of
fin-lna-4639390, run in turn twice, took 17.8 and 21.2 s before the merge
against 12.9 and 18.2 s after it.

4.2 Figures over the band and the span
--------------------------------------

The figures of this section and of section 4.3 belong to the match before
its refit for the rail bonds (Lb 2.08 nH, Le 77 pH); section 7.10 gives the
present match, and the datasheet's tables the figures of the sign-off run.
The figures below were printed by runs lna-c84f0f4-tt, lna-c84f0f4-ss_cold
and lna-c84f0f4-ff_hot (``signoff sim signoff/tacrx.toml lna --corner CORNER
-j 1`` on commit c84f0f4, which runs the deck plain, with ``esd = 1`` and
with ``gret = 1.5``). The band is 5.725 to 5.825 GHz, the span 5.15 to
5.85 GHz.

=========================================  ========  ========  ========  ===========
Figure                                     tt        ss_cold   ff_hot    Limit
=========================================  ========  ========  ========  ===========
s11_db, band                               -19.36    -14.92    -26.00    -9 or less
s11_span_db, span                          -18.86    -14.64    -16.10    -9 or less
s11_span_db, span, ESD diodes              -18.21    -16.88    -14.06    -9 or less
s11_span_db, span, return x 1.5            -17.53    -15.50    -14.15    -9 or less
nf_db, band                                2.257     2.243     2.197     4.5 or less
nf_span_db, span                           2.271     2.261     2.207     4.5 or less
nf_span_db, span, ESD diodes               2.243     2.211     2.204     4.5 or less
nf_span_db, span, return x 1.5             2.340     2.323     2.280     4.5 or less
mu_min, 1 to 30 GHz                        1.097     1.079     1.120     1 or more
mu_min, 1 to 30 GHz, return x 1.5          1.097     1.079     1.120     1 or more
mu_min_40, 1 to 40 GHz                     1.056     1.045     1.069     none
gain_db, 5.775 GHz                         16.03     16.15     15.85     none
gain over the span, least and greatest     15.90,    15.99,    15.78,    none
                                           16.44     16.89     15.99
gain_db, 5.775 GHz, return x 1.5           14.33     14.62     13.99     none
ic_ma                                      5.08      4.72      5.92      none
=========================================  ========  ========  ========  ===========

The worst S11 over the span is -14.06 dB (ff_hot with the ESD diodes at
5.15 GHz), 5 dB inside the limit. The ESD diodes lower the reactance, which
helps the slow corner and costs the fast one. A return 50 % larger raises the
input resistance by about 11 ohm and lowers the gain by 1.7 dB, and leaves
mu unchanged. With the ESD diodes and the larger return together, which no
row asks for, the same deck on commit 3188d9e read -17.00, -16.96 and
-12.73 dB over the span and an NF of 2.31, 2.27 and 2.28 dB at tt, ss_cold
and ff_hot (``--at esd=1 --at gret=1.5``).

The stability factor falls steadily towards high frequency. Its least value
from 1 to 30 GHz is at 30 GHz and from 1 to 40 GHz at 40 GHz in every corner
(mu_30g and mu_40g equal the least values), with no dip in between. The
reverse gain of the cascode is small (abs(S12 S21) of 2.4e-7 to 2.6e-7 at
30 GHz), so mu is close to 1/abs(S22) there, which the loss of the output
port sets: 1/abs(S22) at 30 GHz reads 1.0966, 1.0787 and 1.1205 at tt,
ss_cold and ff_hot against mu_30g of 1.0966, 1.0787 and 1.1205 (scratch
copies s22-CORNER-7d5bb43 of the plain runs of commit 7d5bb43 with
1/abs(S22) printed). The row lna_stability therefore reads the output port
at the top of its range, and a loop that lowered mu inside the range would
show only once it crossed that figure. The deck prints the least mu from 1
to 29 GHz with its frequency (mu_min_29) for that reason. In runs
rails-lna-CORNER-7d5bb43 (``signoff sim signoff/tacrx.toml lna --corner
CORNER -j 2`` on commit 7d5bb43, plain) it is 1.1034, 1.0842 and 1.1289 at
tt, ss_cold and ff_hot, each at 28.98 GHz, the top end of that range, so
mu has no dip in the band at ideal rails.

The noise figure is taken from .noise with a noiseless 50 ohm source resistor
(``noisy=0``) and adds 4 k T0 R with T0 = 290 K, so it does not follow the
corner temperature. Before trusting it, a lone rppd was run through .noise and
gave the thermal noise of its resistance. The stability factor mu is taken
from .sp with port 2 at outi through a 20 pF DC block and a reference of
1 kohm, renormalised to 50 ohm.

4.3 Receiver with this LNA
--------------------------

The receiver was run with this LNA at tt (``signoff sim signoff/tacrx.toml rx
--corner tt --samples 0 --at flo=11.45e9 --at lo_emf=0.6 -j 1`` on commit
1712ad2, which holds the circuit of c84f0f4, and the same with
``--at flo=10.30e9``), and at ss_cold and ff_hot at 11.65 and 10.30 GHz on
commit c84f0f4. The tone sits 20 MHz above LO/2 at 10.30 and 11.45 GHz and
below it at 11.65 GHz. The runs read the following.

=========  ======  ===========  ==========  ===========  ========
Corner     LO GHz  gain_db      iq_gain_db  iq_phase     power_mw
                                            deg
=========  ======  ===========  ==========  ===========  ========
tt         11.45   23.85        0.011       0.101        48.24
tt         10.30   24.31        0.006       0.080        48.25
ss_cold    11.65   24.62        0.017       0.057        39.19
ss_cold    10.30   25.51        0.010       0.158        39.20
ff_hot     11.65   22.65        0.002       0.008        60.06
ff_hot     10.30   22.79        0.004       0.038        60.07
=========  ======  ===========  ==========  ===========  ========

The signed-off circuit read at least 24.57 dB at tt and 23.32 dB at ff_hot
and 11.65 GHz, so the new match costs about 0.7 dB of conversion gain in the
specified band, and the worst gain in these runs is 22.65 dB (ff_hot). The
command of the low-band rows with ``--at flo_mid=10.5e9`` was refused by
signoff, because the rx deck of commit c84f0f4 had no flo_mid, so those
low-band runs placed the tone by the rule of that deck, at 5.17 GHz for an
LO of 10.30 GHz as the row intends. The rx deck now reads flo_mid, and the
band-option rows set it to 10.5 GHz.

The other decks that hold the LNA were run at tt on commit c84f0f4 with the
return in place. The supply deck (``signoff sim signoff/tacrx.toml supply
--corner tt --samples 0 -j 1``) read psrr_db of 80.32 dB (81.67 dB on the
signed-off circuit) and 82.14 dB at 0.3 V LO. The model bench
(``signoff sim signoff/tacrx.toml model --corner tt --samples 0 -j 1``) read
gain_error_db 0.149 dB, a chain gain of 23.75 dB and a cascaded noise figure
of 3.73 dB (3.30 dB on the signed-off circuit, from the lower LNA gain and
higher LNA noise figure). The op deck at tt and ss_cold read the same
greatest Vce as before, 1.348 V and 1.414 V at 2.7 V.

4.4 Rails behind their bonds
----------------------------

The rows of sections 4.2 and 4.3 hold vdd and vss ideal at the pins. With
``rail = 1`` the deck puts the die's vdd and vss each behind one bond of
1 nH and 0.5 ohm (basis in the tacrx_supply note, section 7.2) and
tacrx_decap across the die's rails, while the source, the LO terminations
and the vsslna return stay at the board ground. ``rail = 1.5`` makes the
bonds 50 % larger. Port 2 returns to the die's vss, and the gain and the
noise figure are read at outi against the die's vdd, the rail of the tank
and of the mixer reference base. The deck also prints the least mu and the
largest abs(S11) from 0.1 to 40 GHz with their frequencies (mu_wide_min,
mu_wide_ghz, s11_wide_mag, s11_wide_ghz), from a log sweep of 200 points a
decade, because the series resonance of the decoupling with the bonds lies
near 1 GHz and is narrow. Rows lna_stability_rail and s11_span_rail take
``rail = 1``, rows lna_stability_rail_high and s11_span_rail_high
``rail = 1.5``.

These runs hold the match before its refit for the rail bonds (section
7.10), whose own figures are in that section and in the datasheet. The
figures below come from ``signoff sim signoff/tacrx.toml lna --corner
CORNER -j 2``, before the damping on commit 747100c (runs
rails-lna-CORNER-747100c, tacrx_decap of four cap_cmim, 9.6 pF) and after
it on commit 7d5bb43 (runs rails-lna-CORNER-7d5bb43, the damped cell of the
tacrx_supply note, section 7.3). With ``rail = 0`` both commits read the
figures of section 4.2 to every printed digit.

============================  =================  =================  =================
Figure, rail                  tt                 ss_cold            ff_hot
============================  =================  =================  =================
Before the damping
mu_min, 1                     -0.452             -0.029             -0.769
mu_min, 1.5                   -0.920             -0.809             -1.012
mu_wide_min, 1                -0.465, 1.11 GHz   -0.196, 1.06 GHz   -0.769, 1.19 GHz
mu_wide_min, 1.5              -0.921, 0.98 GHz   -0.858, 0.92 GHz   -1.012, 1.11 GHz
s11_wide_mag, 1               1.002, 1.14 GHz    0.999, 1.09 GHz    1.009, 1.21 GHz
s11_wide_mag, 1.5             1.013, 0.97 GHz    1.010, 0.92 GHz    1.021, 1.04 GHz
s11_span_db, 1                -10.55             -11.63             -9.18
s11_span_db, 1.5              -9.04              -9.58              -8.34
After the damping
mu_min, 1                     1.0975             1.0796             1.1213
mu_min, 1.5                   1.0975             1.0796             1.0988
mu_wide_min, 1                1.056, 40 GHz      1.046, 40 GHz      1.070, 40 GHz
mu_wide_min, 1.5              1.056, 40 GHz      1.046, 40 GHz      1.070, 40 GHz
mu_min_29, 1                  1.104, 28.98 GHz   1.085, 28.98 GHz   1.130, 28.98 GHz
mu_min_29, 1.5                1.104, 28.98 GHz   1.085, 28.98 GHz   1.099, 1.79 GHz
s11_wide_mag, 1               0.978, 0.78 GHz    0.978, 0.10 GHz    0.981, 0.82 GHz
s11_wide_mag, 1.5             0.986, 0.68 GHz    0.985, 0.64 GHz    0.992, 1.59 GHz
s11_span_db, 1                -10.57             -11.65             -9.19
s11_span_db, 1.5              -9.05              -9.59              -8.35
gain_db, 1                    16.73              16.70              16.71
nf_span_db, 1                 2.394              2.353              2.359
ic_ma, 1                      5.48               5.05               6.42
============================  =================  =================  =================

The damping holds mu above 1 at every corner with the estimate and with it
50 % larger, and its least value from 0.1 to 40 GHz is again at 40 GHz. At
ff_hot with the larger bonds the least value from 1 to 29 GHz sits at
1.79 GHz, on the second ring of the tacrx_supply note, section 7.3.

The match does not hold with the larger bonds. Row s11_span_rail is met at
every corner, at ff_hot by 0.19 dB, and row s11_span_rail_high is missed at
ff_hot (-8.35 dB) and met at tt by 0.05 dB. The rfin pad (100 fF) returns to
the die's vss, and above the resonance the decoupling ties vdd and vss
together, so the whole die sits behind the two bonds in parallel and moves
against the board ground with the LNA's own output current. The pad feeds
that motion back to the input and lowers its real part at 5.15 GHz and
ff_hot from 48.7 ohm with ideal rails to 23.7 ohm with the larger bonds
(runs zin-ff-rail0-7d5bb43 and zin-ff-rail1.5-7d5bb43, scratch copies of
run rails-lna-ff_hot-7d5bb43 with the input impedance printed). A copy with
the pad returned to the board ground read -17.43 dB (run
padboard-ff-7d5bb43), and the damping moves the figure by 0.01 dB only. The
attempts are listed in section 7.10.

The DC drop of the estimate on vss (about 10 mV) raises the LNA current,
from 5.08 to 5.48 mA at tt, and the rail feedback raises the gain by about
0.7 dB and the noise figure by about 0.12 dB. The integrator's requirement
that follows from these runs, one bond of at most 1 nH and 0.5 ohm on each
of vdd and vss, is given in the datasheet's operating conditions.

5. Band option
==============

No band pin is needed. A pin would switch a cap_cmim in the input network
through a kit MOS switch, whose on resistance sits in the match and adds to
the noise figure, and whose off capacitance stays in the input. With the
rails at the pins the single match holds S11 at -12.58 dB or better over
5.15 to 5.85 GHz at every corner, with the ESD diodes and with the return
50 % larger, and the noise figure at 2.50 dB or less (rows s11_span,
s11_span_esd, s11_span_return_high and their noise rows in run CI-bb44ed4).
With the ESD diodes at rfin and the rail bonds together, the input match
fails the -9 dB row at the low end of the band option at the fast corner,
because the diodes return to the die's rails, which move against the board
ground as section 4.4 describes for the pad. With the rails at the pins a
pin could only recover part of a 3.5 dB margin that is not needed.

6. Coil check
=============

Each coil is a series L and R with R = 2 pi f0 L / Q at f0 = 5.8 GHz and Q = 12,
and a winding capacitance estimated as 4 fF + 6 fF per nH. The values below
were checked with an AC run of tacrx_coil at 5.8 GHz in plain ngspice on
commit c84f0f4 (Lb and Le, then 2.08 nH and 77 pH) and earlier (Lt). The Q
columns of Lb and Le are those runs, and were not run again for the present
values.

======  ========  ==============  =========  =====================
Coil    L         2 pi f0 L / Q   Q, cw = 0  Q with default cw
======  ========  ==============  =========  =====================
Lb      2.15 nH   6.53 ohm        12.00      11.45
Le      120 pH    0.364 ohm       12.00      11.99
Lt      1.2 nH    3.64 ohm        12.00      11.78
======  ========  ==============  =========  =====================

The series R also sets the DC drop of Lt, 18 mV at 5 mA, which overstates the
drop of a real coil.

The loaded Q of the tank was read with a 1 A AC current source from vdd into
the tank node and the RF source off, in a scratch copy of the plain run of
rails-lna-tt-7d5bb43 (run tankq-tt-7d5bb43). The tank presents 63.8 ohm at
its peak, 7.21 GHz, and falls by 3 dB at 4.84 and 10.73 GHz, a loaded Q of
1.2. With Rt, the mixer bases and Q2 in parallel, the tank is far from its
coil Q of 12, so the gain is set by Rt and changes by 0.54 dB over the span
at tt.

The greatest Vce at 2.7 V is set by the split vcas drop, as given in
tacrx_bias, section 4 (LNA cascode margin). The return moves the emitter by
0.3 mV at DC.

7. Design failures
==================

7.1 First match missed S11
--------------------------

The first cut (Lb 2 nH, Le 120 pH, damping rppd of about 41 ohm) read
s11_db = -7.7 at tt, with an input impedance of 34.8 - j32.8 ohm at
5.775 GHz, and a gain of 13.7 dB. The hand estimate of Lb was short of the
resonance. Lb, Le and the damping resistor were then fitted together in the
testbench to 2.92 nH, 122 pH and 55 ohm.

7.2 Stability factor read near 1 with a high-impedance port
------------------------------------------------------------

With port 2 at 1 kohm, mu_min read 1.003. The tank and couplers present about
50 ohm at outi, so S22 against 1 kohm is near 1 and mu sits near 1 whatever
the margin. Unconditional stability does not depend on the reference, so the
testbench renormalises port 2 to 50 ohm before computing mu. The
renormalised value matched a run with a 50 ohm port 2 to all printed digits.

7.3 ngspice hazards met in the testbench
----------------------------------------

A ``save`` of a few nodes in the control block removed the S-parameter and
noise vectors, so the testbench saves everything. A ``meas`` on the .sp
result inside the control block crashed ngspice 45, so the testbench uses
vector functions. ``gt`` is an operator in control expressions and cannot
name a vector.

7.4 Match centred at 5.775 GHz missed the low band at ff_hot
------------------------------------------------------------

The signed-off match (Cb 1 pF, Cx 236 fF, Lb 2.92 nH, Le 122 pH), swept over
5.15 to 5.85 GHz, read -11.6 dB at tt, -15.1 dB at ss_cold and -8.96 dB at
ff_hot, where the input was 44.6 - j35.6 ohm at 5.15 GHz. The series
inductance of 3.04 nH made the reactance change by 27 ohm over the span,
and the corners moved it by 22 ohm more. Design runs in plain ngspice (the
lna deck of commit a9efaf9 with its quad stand-in, the LNA sizes as
parameters and the return as a series L and R) fitted Lb and Le at 5.5 GHz
for each pair of Cx and Cb, with the return at 111 pH:

=========  ======  =======  =======  =====================  ========  ========
Cx         Cb      Lb       Le       worst S11 over span    gain at   NF worst
                                                            5.5 GHz
=========  ======  =======  =======  =====================  ========  ========
236 fF     1.0 pF  3.13 nH  7 pH     not run at corners     17.2 dB   2.02 dB
236 fF     1.9 pF  2.82 nH  11 pH    not run at corners     17.2 dB   1.90 dB
340 fF     1.9 pF  2.35 nH  58 pH    -14.1 dB, ff_hot       14.9 dB   2.13 dB
411 fF     2.4 pF  2.08 nH  77 pH    -14.6 dB, ss_cold      16.4 dB   2.27 dB
=========  ======  =======  =======  =====================  ========  ========

The table gives tt gain and NF, and the worst S11 of the three corners. The
last line has Rt at 85 ohm, the others 55 ohm. The 236 fF designs leave
only a few pH for Le, so the return would set the match alone and the planted
fault on Le would barely move it. The 411 fF design was taken: it keeps the
worst S11 near -14 dB with the ESD diodes and with the return 50 % larger,
where the 340 fF design fell to -12.4 dB.

7.5 Shared ground return oscillated
-----------------------------------

A copy of the lna deck with 50 pH between the whole LNA vss and the bench
ground read mu = -1.56 at tt on the signed-off circuit. Design runs with the
new match moved one group of returns at a time onto the shared return
(figures in section 3.2): the cascode decoupler and the pad each made mu
negative, the substrate terminals and the wire estimates did not. The fix is
the arrangement of section 3.2.

7.6 Gain fell with the wider Cx
-------------------------------

The input transconductance falls with the input capacitance, and with Rt at
55 ohm the 340 fF design read 14.9 dB at 5.5 GHz and tt (17.1 dB before).
Rt was raised to 85 ohm (loaded tank Q near 1.2, section 6), which gave
16.4 dB in the design runs and 16.03 dB at 5.775 GHz in the testbench, at
the cost of mu, whose least value at ss_cold fell from 1.107 to 1.079.

7.7 ESD diodes switched by a deck parameter
-------------------------------------------

``.if (esd == 1)`` around the diodes was refused by signoff, which reported
that the deck never uses {esd}. ngspice does not take braces inside
``.if``, and the kit's diodes at m = 0 made gmin stepping fail in a
one-diode test. The deck now reads ``.if (esd > 0)`` and gives each diode m={esd}, so
the diodes are left out at esd = 0 and single at esd = 1.

7.8 Rails behind their bonds rang near 1 GHz
---------------------------------------------

With vdd and vss each behind 1 nH and 0.5 ohm and the undamped 9.6 pF
tacrx_decap across the die's rails, the lna testbench on commit 747100c read
mu of -0.03 to -0.77 from 1 to 30 GHz with the estimate and -0.81 to -1.01
with it 50 % larger, and abs(S11) of 0.999 to 1.021 near 0.9 to 1.2 GHz
(section 4.4). The decoupling and the two bonds form a series loop with a Q
of 12 to 14, and near its resonance the die's rails move against the board
ground with the LNA current. The fix is the damped share of tacrx_decap
(tacrx_supply note, section 7.3), after which mu reads at least 1.0796.

7.9 Port 2 at the board ground made a mode of its own
-----------------------------------------------------

The first deck with the bonds (commit a734e3b, runs rails-lna-CORNER-a734e3b)
returned port 2 to the board ground. A probe from outi to the board is a
path from the die to the board that no chip has, and the renormalised port
then tests loads across the bonds. In scratch copies of run
rails-lna-ff_hot-a734e3b with the bonds 50 % larger, a damped cell of
9.6 pF and 28.8 pF through 7.1 ohm read a least mu of 0.392 at 1.79 GHz
with port 2 at the board (run p2board-ff-a734e3b) and 1.070 at 40 GHz with
port 2 at the die's vss (run p2die-ff-a734e3b). Port 2 now returns
to the die's vss (commit 747100c). With ``rail = 0`` the two are the same
node.

7.10 Match with the bonds 50 % larger
-------------------------------------

With the damped decoupling, row s11_span_rail_high still read -8.35 dB at
ff_hot. The rfin pad's 100 fF returns to the die's vss, and above the
resonance of the rails the whole die sits behind the two bonds and moves
with the LNA's own current, which halved the real part of the input at
ff_hot and 5.15 GHz (48.7 to 23.7 ohm, scratch runs zin-ff-rail0-7d5bb43 and
zin-ff-rail1.5-7d5bb43; with the pad at the board ground the row read
-17.43 dB, run padboard-ff-7d5bb43). A larger Le raises the real part of the
input so that the rails leave more of it. The attempts read the following at
ff_hot with ``rail = 1.5``.

==================================================  ==============  ==============================
Attempt                                             s11_span_db     Run
==================================================  ==============  ==============================
1. tacrx_decap of 9.6 pF, undamped                  -8.34           rails-lna-ff_hot-747100c
2. damped tacrx_decap                               -8.35           rails-lna-ff_hot-7d5bb43
3. damped, Le 110 pH                                -9.34           le110-d4c8468
4. damped, Le 100 pH                                -9.06           le100-d4c8468
5. damped, Le 120 pH                                -9.61           le120lb2.08-d4c8468
6. damped, Le 110 pH, Lb 2.15 nH                    -9.86           le110lb2.15-d4c8468
7. damped, Le 120 pH, Lb 2.15 nH (taken)            -10.14          le120lb2.15-d4c8468
==================================================  ==============  ==============================

Runs 3 to 7 are ``signoff sim signoff/tacrx.toml lna --corner
tt,ss_cold,ff_hot -j 3`` on commit d4c8468 with Le and Lb changed in the
cell. Every lna row holds in each of them. The last line is the present
match, and its worst figures over the three corners read the following.

=========================================  ===============  ==================
Figure                                     Worst            Corner
=========================================  ===============  ==================
s11_db, band, ideal rails                  -14.73 dB        ss_cold
s11_span_db, ideal rails                   -14.45 dB        ss_cold
s11_span_db, ESD diodes                    -13.60 dB        ff_hot
s11_span_db, return x 1.5                  -12.47 dB        ff_hot
s11_span_db, rail estimate                 -10.71 dB        ff_hot
s11_span_db, rail estimate x 1.5           -10.14 dB        ff_hot
nf_span_db, return x 1.5                   2.462 dB         tt
mu_min, every case                         1.079            ss_cold
gain_db, 5.775 GHz, ideal rails            14.51 dB         tt
=========================================  ===============  ==================

The refit costs about 1.5 dB of LNA gain at tt against the match of
section 4.2 (16.03 dB) and less than 0.15 dB of noise figure, and it moves
the conversion gain of every rx row by about as much. A larger Lb moves the
resonance down, which the slow corner and the rails both favour, and the
rows of the slow corner with ideal rails set its limit.

7.11 Cascode device turned on by a tone in power-down
-----------------------------------------------------

With en low at 2.7 V and a 0 dBm tone at rfin, Q2 read a Vce of 3.31 V at
ff_hot with a forward Vbe of 0.61 V, so it was not held (run off0-fee3306).
The tone swings the base of Q1 by 0.64 V either way, and on the falling half
Q1's collector capacitance drags the cascode node below vcas, which
tacrx_ctrl holds at vss, so Q2 conducts from the tank. The fix is Ccol,
100 fF from the cascode node to vss (section 9).

7.12 Off deck stopped at its first step at ss_cold
--------------------------------------------------

With 20 output points an LO period (commit 307eb3a), the off deck at ss_cold
stopped at its first time step with the tone and without it, naming the
reference device, whose self-heating reads NaN in the operating point there
(run base-off-307eb3a, and a scratch copy of it at rf_emf = 0). The same
deck ran at 16 points (scratch run step16-ss-307eb3a) and stopped again at
25 (step25-ss-307eb3a), so the step only moved the failure. Its cause was
the beta helper, left in deep saturation by the reference current in
power-down; since tacrx_ctrl holds iref at vss the deck runs at 20 points at
every corner (tacrx_ctrl note, section 4.2).

7.13 Control cell sent every operating point into gmin stepping
---------------------------------------------------------------

With tacrx_ctrl in the deck (commit 307eb3a) each of the nine analyses of a
run found its operating point only by gmin stepping, after the plain Newton
iteration had made the HBT temperature limiter report NaN, and one run at tt
took 35.3 s of CPU against 6.6 s (runs ctrl-lna-tt-307eb3a and
ctrl-lna-tt-472366a). A ``.nodeset`` of the cell's enabled state lets the
operating point at tt converge in 18 iterations against 647 (operating point
alone, in copies of runs ctrl-lna-tt-307eb3a and chk-lna-ss-e327f91). At ss_cold it
does not: there the hold on vbn (XMhbn) alone is enough, since with that one
device replaced by 1 Tohm the operating point converges in 20 iterations,
and with its gate tied to vss it still fails. A ``.nodeset`` of every
top-level net at its converged value converged in 12 iterations, while one
of the bias lines at rounded values failed at every corner, so no corner-free
guess was found. The deck takes the ``.nodeset`` and finds its operating
point six times instead of nine (section 4.1); ss_cold and ff_hot keep the
gmin stepping.

7.14 Planted fault without an operating point at ff_hot
-------------------------------------------------------

In run CI-c4d6640 the planted fault lna_emitter_coil (Le ten times its
value) gave no S11 at ff_hot: the operating point failed after gmin and
source stepping, with the control cell's enabled state as the only
.nodeset. A copy of that run converged with the bias lines added to the
.nodeset (vbn 0.87 V, vblna 0.81 V, vcas 2.2 V, vbm 1.4 V, vq 1.9 V, vclk
1.25 V) and with no .nodeset at all. The deck now sets both. The unfaulted
deck read every row figure as before at every corner and condition (run
lna-nodeset-eeb3bb6, 15 runs in 438 s of user time on the AMD EPYC, against
a few seconds a run with the control cell's guess alone, because the
operating points go through gmin stepping again), and the faulted copy read
S11 of -3.81 to -3.19 dB at the three corners.

8. Differences from the plan
============================

The plan puts the transconductance from the pad near 0.3 S and the tank
damping near 20 ohm for 16 dB. With the base-emitter capacitor the
transconductance is lower, and the damping resistor is 85 ohm for 16 dB.

The planted fault lna_emitter_coil writes Le ten times its value (1200 pH
for 120 pH since the refit of section 7.10, 770 pH for 77 pH before). On the
earlier match, run fault-le-1712ad2 (the patch applied to commit 1712ad2,
``signoff sim signoff/tacrx.toml lna --corner tt -j 1``) read
s11_db = -5.04 and s11_span_db = -4.99 at tt, so row s11 fails. The same
patch read s11_db = -5.44 at ss_cold and -4.43 at ff_hot.

9. Power-down
=============

9.1 Operation
-------------

With en low, tacrx_ctrl holds vblna and vcas at vss, and the supply current
of the LNA stops. A large signal at rfin still reaches the base, because the
input match has no damping of its own once Q1 carries no current. Q1 then
conducts on the positive peaks and is not held in the sense of the off-state
row (forward Vbe of 0.4 V or more), but its collector stays near its emitter,
so its Vce is small. Ccol keeps the cascode node from following the base
down on the negative half, so Q2's base-emitter junction stays under 0.4 V
and Q2 stands at BVCES with its base held at vss.

9.2 Stress at 0 dBm
-------------------

The row is the largest Vce of an HBT that is not held, and the largest
reverse Vbe, at 2.7 V with en low, the LO at 11.65 GHz and 0.6 V, and a
0 dBm tone 20 MHz under LO/2 (``signoff sim signoff/tacrx.toml off --corner
tt,ss_cold,ff_hot --at vdd=2.7 --at rf_emf=0.632 --at nper=120 -j 2``).
Before the fix, Q1 drove the cascode node to -0.61 V on the negative
half-cycles at ff_hot, where Q2 took the current from the tank. The
following design runs at ff_hot are scratch copies of run base-off-307eb3a
(commit 307eb3a), each with one change in its netlist. The added
capacitance was put on the wire estimate of the cascode node.

=====================================================  ==========  ===========
Change at ff_hot                                       Q2 Vce      Q2 Vbe max
=====================================================  ==========  ===========
none                                                   3.313 V     0.613 V
vblna left to the replica (hold removed)               3.313 V     0.613 V
30 fF more at the cascode node                         3.116 V     0.416 V
60 fF more at the cascode node                         3.018 V     0.318 V
100 fF more at the cascode node                        2.949 V     0.249 V
300 fF more at the cascode node                        2.847 V     0.147 V
=====================================================  ==========  ===========

The runs are noblna-ff-307eb3a and ccol30-ff-307eb3a to ccol300-ff-307eb3a.
Leaving vblna to the replica changes nothing, because Rrep still returns it
to vbm, which is held at vss. A hold level on vcas was not tried. To keep
Q2 under 1.5 V while it conducts, vcas would need about 1.8 V, which the
4.4 kohm of the vcas drop and the bias feeds on vsw would carry to vss at
some 0.4 mA, against the 10 uA allowed in power-down, and the cascode node
would then sit high enough to put Q1 over 1.5 V on the positive peaks.

One attempt was recorded, Ccol of 100 fF (commit 6109272), and it meets
the row at every corner. The figures below are from run off0-fee3306 before
it and run off1-6109272 after it.

============================  ========  ========  ========  ========  ========  ========
Figure                        tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
                              before    after     before    after     before    after
============================  ========  ========  ========  ========  ========  ========
largest Vce, not held         0.351 V   0.162 V   0.549 V   0.549 V   3.313 V   0.153 V
largest reverse Vbe           0.653 V   0.646 V   0.584 V   0.577 V   0.729 V   0.724 V
Q2 forward Vbe max            0.354 V   0.093 V   0.227 V   0.062 V   0.613 V   0.260 V
Q2 Vce max                    3.054 V   2.793 V   2.927 V   2.762 V   3.313 V   2.960 V
supply current                0.349 uA  0.021 uA  0.268 uA  0.136 uA  3.696 uA  0.221 uA
============================  ========  ========  ========  ========  ========  ========

At ss_cold the largest Vce of a device that is not held, 0.549 V, belongs to
the core's follower devices, not to the LNA, and Ccol does not move it. Q1
reads a Vce of at most 0.162 V after the fix. Most of the supply current
before the fix at ff_hot was the current of Q2.

9.3 Cost in normal operation
----------------------------

The rows that Ccol can move were run before and after it: the lna deck at every corner, one rx run
at ff_hot (LO at 11.45 GHz, 0.6 V), the op deck at ff_hot and the wake deck
at ss_cold. The runs before are base-lna-307eb3a (tt and ff_hot, the same
LNA as commit fee3306), base-lna-ss-fee3306, base-rx-ff-307eb3a,
base-op-ff-307eb3a and base-wake-ss-307eb3a, and the runs after are
lna1-6109272, lna1-ss-6109272, rx1-ff-6109272, op1-ff-6109272 and
wake1-ss-6109272.

=========================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                                     tt before    tt after     ss_cold      ss_cold      ff_hot       ff_hot
                                                                     before       after        before       after
=========================================  ===========  ===========  ===========  ===========  ===========  ===========
s11_db                                     -17.29 dB    -17.20 dB    -14.72 dB    -14.66 dB    -17.54 dB    -17.46 dB
s11_span_db, rail estimate x 1.5           -11.17 dB    -11.22 dB    -11.95 dB    -12.03 dB    -10.13 dB    -10.15 dB
nf_db                                      2.370 dB     2.398 dB     2.359 dB     2.395 dB     2.307 dB     2.327 dB
nf_span_db, return x 1.5                   2.463 dB     2.496 dB     2.448 dB     2.490 dB     2.402 dB     2.426 dB
mu_min                                     1.0966       1.0956       1.0787       1.0777       1.1205       1.1195
gain_db, 5.775 GHz                         14.506 dB    14.468 dB    14.720 dB    14.667 dB    14.255 dB    14.229 dB
conv_gain                                                                                      21.112 dB    21.088 dB
hbt_vce                                                                                        1.391 V      1.391 V
wake_ns                                                              98.5 ns      98.5 ns
=========================================  ===========  ===========  ===========  ===========  ===========  ===========

The LNA gain falls by up to 0.05 dB, the noise figure rises by up to
0.04 dB, S11 moves by up to 0.12 dB either way and mu falls by 0.001, and
every row still holds. Ccol adds one kit device ahead of the mixers and the
core in the netlist, so every later device draws a different mismatch sample
under the same seed. The rows under mismatch were not run again.
