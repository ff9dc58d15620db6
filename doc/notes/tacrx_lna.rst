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
return) adds to Le one for one. Le is sized so that Le plus the ground-return
estimate of section 3 (111 pH) is 188 pH, which sets the real part of the
input near 48 ohm.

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
rppd, which holds the tank Q near 2 and sets the gain. Two 1 pF couplers carry
the tank voltage to the two mixer input bases.

The devices and their sizes are listed below.

=========  ===============================  =====================================
Device     Size                             Reason
=========  ===============================  =====================================
Cb         cap_cmim 40 x 40 um, 2.4 pF      DC block, small share of the reactance
Lb         2.08 nH, Q = 12                  input resonance at 5.5 GHz
Cx         cap_cmim 16.5 x 16.5 um, 411 fF  shortens Lb, flattens the match
Le         77 pH, Q = 12                    48 ohm real input with the return
R_B        rppd 1 x 19.2 um, 5.0 kohm       base feed, 50 kohm over total Nx
Q1         npn13G2 Nx = 10, one instance    5.0 mA at 0.5 mA per Nx
Q2         npn13G2 Nx = 4                   higher Vbe keeps Q1 under 1.5 V
Ccas       cap_cmim 40 x 40 um, 2.4 pF      cascode base decoupler, to vdd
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
ground that the source and the mixers see. It is the lumped cell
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
substrate terminals and the wire estimates return to vss, and the cascode
base decoupler returns to vdd, the rail of the tank.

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
diodevdd_2kv and diodevss_2kv beside the rfin pad, and ``gret`` scales the
return.

In the operating point the master and slave latches and the quad drives
rest at their symmetric point at every corner (splits under 1e-9 mV, and
under 1e-7 mV between the baseband outputs), so the quads sit at their
crossing. The ideal 24 ohm stand-in of the earlier deck is gone.

4.2 Figures over the band and the span
--------------------------------------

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
(mu_30g and mu_40g equal the least values), with no dip in between.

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
signoff, which reported that the rx deck never uses {flo_mid}, so the
low-band runs used the default flo_mid, which places the tone at 5.17 GHz
at an LO of 10.30 GHz as the row intends.

The other decks that hold the LNA were run at tt on commit c84f0f4 with the
return in place. The supply deck (``signoff sim signoff/tacrx.toml supply
--corner tt --samples 0 -j 1``) read psrr_db of 80.32 dB (81.67 dB on the
signed-off circuit) and 82.14 dB at 0.3 V LO. The model bench
(``signoff sim signoff/tacrx.toml model --corner tt --samples 0 -j 1``) read
gain_error_db 0.149 dB, a chain gain of 23.75 dB and a cascaded noise figure
of 3.73 dB (3.30 dB on the signed-off circuit, from the lower LNA gain and
higher LNA noise figure). The op deck at tt and ss_cold read the same
greatest Vce as before, 1.348 V and 1.414 V at 2.7 V.

5. Band option
==============

No band pin is needed. A pin would switch a cap_cmim in the input network
through a kit MOS switch, whose on resistance sits in the match and adds to
the noise figure, and whose off capacitance stays in the input. The single
match holds S11 at -14.06 dB or better over 5.15 to 5.85 GHz at every corner,
with the ESD diodes and with the return 50 % larger, the noise figure under
2.35 dB, and the LNA gain within 0.9 dB over the span (ss_cold, 15.99 to
16.89 dB), figures of section 4.2. A pin could only recover part of a 5 dB
margin that is not needed.

6. Coil check
=============

Each coil is a series L and R with R = 2 pi f0 L / Q at f0 = 5.8 GHz and Q = 12,
and a winding capacitance estimated as 4 fF + 6 fF per nH. The values below
were checked with an AC run of tacrx_coil at 5.8 GHz in plain ngspice on
commit c84f0f4 (Lb and Le) and earlier (Lt).

======  ========  ==============  =========  =====================
Coil    L         2 pi f0 L / Q   Q, cw = 0  Q with default cw
======  ========  ==============  =========  =====================
Lb      2.08 nH   6.32 ohm        12.00      11.45
Le      77 pH     0.234 ohm       12.00      11.99
Lt      1.2 nH    3.64 ohm        12.00      11.78
======  ========  ==============  =========  =====================

The series R also sets the DC drop of Lt, 18 mV at 5 mA, which overstates the
drop of a real coil.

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
Rt was raised to 85 ohm (tank Q near 2), which gave 16.4 dB in the design
runs and 16.03 dB at 5.775 GHz in the testbench, at the cost of mu, whose
least value at ss_cold fell from 1.107 to 1.079.

7.7 ESD diodes switched by a deck parameter
-------------------------------------------

``.if (esd == 1)`` around the diodes was refused by signoff, which reported
that the deck never uses {esd}. ngspice does not take braces inside
``.if``, and the kit's diodes at m = 0 made gmin stepping fail in a
one-diode test. The deck now reads ``.if (esd > 0)`` and gives each diode m={esd}, so
the diodes are left out at esd = 0 and single at esd = 1.

8. Differences from the plan
============================

The plan puts the transconductance from the pad near 0.3 S and the tank
damping near 20 ohm for 16 dB. With the base-emitter capacitor the
transconductance is lower, and the damping resistor is 85 ohm for 16 dB.

The planted fault lna_emitter_coil writes Le ten times its value (770 pH for
77 pH). Run fault-le-1712ad2 (the patch applied to commit 1712ad2,
``signoff sim signoff/tacrx.toml lna --corner tt -j 1``) read
s11_db = -5.04 and s11_span_db = -4.99 at tt, so row s11 fails. The same
patch read s11_db = -5.44 at ss_cold and -4.43 at ff_hot.
