.. ---------------------------------------------------------------------------
.. tacrx_supply.rst  supply ripple rejection of the receiver
.. ---------------------------------------------------------------------------

=============================
tacrx supply ripple rejection
=============================

1. Design
=========

The supply testbench (supply.sp) puts a 10 mV, 20 MHz ripple on vdd with the
LO running and the RF port terminated, and reads the ripple at the
differential baseband outputs by projection at exactly 20 MHz. Every block of
the receiver is differential or returns its AC ground to vdd, so a matched
receiver rejects the ripple to the numerical floor of the run (about 87 dB
at tt). What remains under mismatch is set by how far one path of a block
differs from its twin.

2. Results
==========

The rows below were run by ``signoff sim signoff/tacrx.toml supply --corner tt``
with 10 samples (seeds 1 to 10), except where the run names one seed. The
figure is the worse of I and Q for the worst sample.

=====================  ========  ================  ===================================
Row                    LO level  Worst sample      Run
=====================  ========  ================  ===================================
psrr_mismatch          0.6 V     47.3 dB           CI-f83e088 (gear, 2 ps steps)
psrr_mismatch_lo_low   0.3 V     44.7 dB, no. 7    seed 7 alone, cells of commit
                                                   ace0aaa, gear, 2 ps steps
psrr_mismatch_lo_low   0.3 V     44.9 dB, no. 7    cells of commit ace0aaa, present
                                                   deck but 5 ns settling
psrr_mismatch_lo_low   0.3 V     46.3 dB, no. 10   commit 6eb22a7, present deck
psrr_mismatch          0.6 V     48.9 dB, no. 10   ``make mismatch``, commit afa7822
=====================  ========  ================  ===================================

Commit 8195bbf added an rsil device to the bias block. The kit draws the
mismatch of each instance in netlist order, so every device after it took a
new draw, and the samples of commit 6eb22a7 are not those of ace0aaa. Its
10 samples read 46.3 to 61.8 dB.

The nominal rows read 92.9 dB (psrr) and 92.0 dB (psrr_lo_low) in run
CI-f83e088, and 85.2 dB and 92.2 dB on the present deck (``make mismatch``,
commit afa7822). Near 1 uV of output ripple these figures read the
integration error of the run as much as the circuit (87.0 dB at 0.6 V with
5 ns settling).

3. Path under mismatch
======================

The path was found by runs in which the mismatch of one group of devices
was left on and every other kit device of the receiver had its instance
parameter mm_ok set to 0 (npn13G2, rppd, rsil and cap_cmim all have it). The
variants were made in scratch copies of the sample runs of
psrr_mismatch_lo_low on the cells of commit ace0aaa (0.3 V LO, tt, seeds 1
to 10, 10 ns settling, trapezoidal 4 ps steps) and run with the same ngspice set-up as
``signoff sim``. The block-alone runs of seed 7 do not add up, as phasors,
to the ripple of sample 7, so switching devices off changes the draws of the
others. Each variant is then a new draw of the devices left on, and the
groups are compared by their spread over the 10 seeds.

======================================  ===========  ===========  ==========
Mismatch left on                        Worst (dB)   Best (dB)    Worst seed
======================================  ===========  ===========  ==========
every device (the row, 5 ns settling)   44.9         53.2         7
tacrx_core, every device                46.2         57.5         5
the 32 quad HBTs of tacrx_core alone    43.9         54.2         4
tacrx_core without the quad HBTs        67.8         87.4         3
every block but tacrx_core              73.2         89.3         3
======================================  ===========  ===========  ==========

A run of seed 7 with each block alone confirmed the order: tacrx_core alone
gave 53.2 dB, tacrx_bbload 79.1 dB, tacrx_mixgm 80.5 dB and tacrx_bias,
tacrx_lna and tacrx_loin over 90 dB.

The ripple under mismatch is therefore carried by the switching quads. vdd
moves the quad collectors through the baseband loads and the quad bases
through vq and the LO followers, and a quad whose four devices differ in
area steers the mixer current unevenly as those levels move, so part of the
common-mode ripple leaves as a differential current. The runs did not
separate the collector path from the base path. A change of the quad
section, such as one for the baseband offset, will move this figure, and
the two psrr_mismatch rows hold it.

The worst sample at 0.3 V LO lies 2.6 dB under the worst at 0.6 V on the
same deck (44.7 against 47.3 dB) and keeps 4.7 dB over the 40 dB limit.

4. Drawn core
=============

The quads now have eight devices a side and a stronger LO drive (core note,
section 5), and every row runs on the extracted core. The first drawn core
lost most of the nominal rejection to its wiring (49.4 dB at tt and 44.3 dB
at ss_cold, run CI-abaaba1), because each net of a differential pair saw
other capacitances than its twin and the common-mode ripple of the latch
outputs turned differential through them. The wiring was made symmetric
(core note, section 7.7), and run CI-7cc2e1f (``.ci/run`` on commit
7cc2e1f, supply deck at 2 ps steps) gave the figures below on the extracted
core.

=====================  ========  =======================  ===============
Row                    LO level  Worst                    Schematic
=====================  ========  =======================  ===============
psrr                   0.6 V     73.5 dB, ss_cold         75.3 dB
psrr_lo_low            0.3 V     74.0 dB, ss_cold         77.3 dB
psrr_mismatch          0.6 V     54.4 dB, sample 10       52.0 dB
psrr_mismatch_lo_low   0.3 V     53.6 dB, sample 10       53.0 dB
=====================  ========  =======================  ===============

The schematic column is run sch-d87da97 (``signoff sim signoff/tacrx.toml
rx supply lna div op --schematic -j 7`` on commit d87da97, supply deck at
4 ps steps). The extracted core takes other mismatch draws than the
schematic, so the two mismatch columns are different samples.

5. Band option
==============

The band option's supply row (psrr_band_option) runs the supply testbench
with the LO at 10.50 GHz, the centre of its LO range. Both LO levels were run
at tt, and 0.6 V open-circuit read lower, so the row holds that level at
every corner. The figures below come from ``signoff sim signoff/tacrx.toml
supply --corner CORNER --samples 0 --at flo=10.5e9 --at lo_emf=LEVEL`` on
commit 1c7513d (runs band-supply-CORNER-1c7513d), the extracted core.

=======  ========  ========  =========  =========
Corner   LO level  psrr      psrr I     psrr Q
=======  ========  ========  =========  =========
tt       0.3 V     80.74 dB  102.32 dB  80.74 dB
tt       0.6 V     79.92 dB  83.95 dB   79.92 dB
ss_cold  0.6 V     74.53 dB  83.94 dB   74.53 dB
ff_hot   0.6 V     82.53 dB  86.94 dB   82.53 dB
=======  ========  ========  =========  =========

The rejection under mismatch in the band option comes from the model's block
decks, which belong to the model.

6. Reference base return
========================

The reference base of each mixer input pair is held at AC ground by 2.4 pF
(XCbref), and the RF base is driven from the LNA tank, which returns to vdd.
XCbref now returns to vdd as well, so noise between the rails near the band
reaches both bases of the pair alike. With an ideal supply at the pins both
rails are AC ground, so the change moves no row but supply rejection. At
20 MHz the ripple reaches the two bases through unequal high-pass networks
(1 pF coupler against 2.4 pF, each with 700 ohm), and the difference is
turned to the LO frequency by the quads, so it reaches baseband only through
quad imbalance. The supply testbench at ss_cold, 11.55 GHz and 0.3 V LO
read the figures below: the return to vdd in ``signoff sim
signoff/tacrx.toml supply --corner ss_cold --samples 0 --at flo=11.55e9
--at lo_emf=0.3`` on commit 98c1ca0 (run cbref-supply-ss_cold-98c1ca0), the
other two in scratch copies of its run folder with XCbref changed.

===============================  =========  ========
XCbref                           psrr I     psrr Q
===============================  =========  ========
2.4 pF to vss (before)           73.96 dB   83.46 dB
2.4 pF to vdd                    73.63 dB   80.60 dB
1.0 pF to vdd (equal networks)   75.13 dB   79.28 dB
===============================  =========  ========

The return to vdd reads 0.33 dB lower on I, the worse path, and 2.9 dB
lower on Q. At some 2 uV of output ripple these steps are of the order of
the solver tolerance (about 0.2 dB, README section 3.1), and the worse path
keeps 33 dB over the limit, so the return to vdd stays with its 2.4 pF.
Equal networks (1 pF) read 1.5 dB better on I and 1.3 dB worse on Q than
2.4 pF, which shows no path that a change of size would close, and 1 pF
would raise the reference base impedance at 5.8 GHz from 11 to 27 ohm.

7. Rail decoupling
==================

7.1 Decoupling at twice the LO
------------------------------

The top cell carries its own vdd-to-vss decoupling (tacrx_decap). The CML
latches steer a nearly constant current, but each clock crossing draws a
pulse, so the supply current of the receiver carries a line at twice the LO.
The rx runs read it from i(vsupply) as 0.35 mA at tt with the LO at
10.30 GHz and 0.3 V, 0.66 mA at 10.70 GHz and 0.6 V (runs
band-rx-tt-1c7513d) and 0.74 mA at ff_hot, 11.65 GHz and 0.6 V (``signoff
sim signoff/tacrx.toml rx --corner ff_hot --samples 0 --at flo=11.65e9 --at
lo_emf=0.6`` on commit a9efaf9), with 0.09 to 0.21 mA at four times the LO.
To hold the ripple that this line makes on vdd under 1 mV, a tenth of the
specified supply ripple, the rail needs at most 1.35 ohm at 20.6 GHz, which
is 5.7 pF. Four cap_cmim of 40 x 40 um (9.6 pF) give 0.80 ohm (0.59 mV at
0.74 mA), and this share stays undamped.

7.2 Bonds of the rails
----------------------

The benches that carry the bonds take one bond a rail, 1 nH and 0.5 ohm for
each of vdd and vss. The basis is given in the following table.

=============  ========  ========  =================================================
Part           L         R         Basis
=============  ========  ========  =================================================
Bond wire      0.87 nH   0.29 ohm  25 um gold, 1 mm from the pad to a package lead,
                                   0.2 l (ln(2l/r) - 0.75) nH with l in mm; at
                                   5.5 GHz (1.06 um skin depth)
Lead and pad   0.13 nH   0.21 ohm  package lead, pad and the TopMetal2 rail strap
                                   to the cell, estimate
Total          1.0 nH    0.5 ohm   one bond a rail
=============  ========  ========  =================================================

The resistance is that at 5.5 GHz. Near 1 GHz the wire has only about
0.13 ohm and at DC 0.05 ohm, so the estimate overstates the damping of the
bond at its resonance and the DC drop of the rails (about 10 mV a rail,
which raises the LNA current by 8 % at tt, LNA note section 4.4). A check
with 0.15 ohm a rail is given below. The lna testbench scales both L and R
by its parameter ``rail`` (1 is the estimate, 1.5 the case 50 % larger).

7.3 Damping
-----------

The 9.6 pF and the two bonds form a series loop. With 2 nH it rings at
1.15 GHz with sqrt(L/C) = 14.4 ohm and a Q of 14 against the 1 ohm of the
bonds, and with 3 nH at 0.94 GHz (17.7 ohm, Q of 12). Near 1 GHz the die's
rails then move against the board ground with the LNA's own current, and
the lna testbench on commit 747100c read mu of -0.20 to -1.01 near 0.9 to
1.2 GHz at every corner (LNA note, section 4.4).

The resonance is damped on chip by a second share of the decoupling in
series with rppd. For a branch of n times the undamped capacitance, the
textbook optimum of such R-C damping is R = sqrt(L/C) sqrt((2 + n)(4 + 3n)
/ (2 n^2 (4 + n))), which leaves a peak rail impedance of sqrt(L/C) sqrt(2
(2 + n)) / n: 21 to 26 ohm and 2.4 sqrt(L/C) for n = 1, 13 to 16 ohm and
1.4 sqrt(L/C) for n = 2. The runs showed a second ring, between the bonds
and the die's own load, near 1.5 to 1.8 GHz, which these values leave
undamped at ff_hot with the bonds 50 % larger. The damped share was
therefore sized by runs at that worst case. The first line of the table is
run rails-lna-ff_hot-747100c (``signoff sim signoff/tacrx.toml lna --corner
ff_hot`` on commit 747100c, rail = 1.5), the others are scratch copies of
its run folder with the cell replaced, run in plain ngspice with the set-up
of ``signoff sim`` (runs size-u4d4r85-747100c, size-u4d8r85-747100c,
size-u4d6r56-747100c and size-u4d8r56-747100c, in the order of the table).

====================================  ========================  ========================
tacrx_decap                           Least mu, 0.1 to 40 GHz   Largest abs(S11)
====================================  ========================  ========================
9.6 pF (the cell before)              -1.012 at 1.11 GHz        1.021 at 1.04 GHz
9.6 pF, and 9.6 pF through 21 ohm     -0.399 at 1.52 GHz        1.000 at 1.57 GHz
9.6 pF, and 19.2 pF through 10.6 ohm  0.980 at 1.79 GHz         0.994 at 1.65 GHz
9.6 pF, and 14.4 pF through 9.2 ohm   1.047 at 1.77 GHz         0.994 at 1.57 GHz
9.6 pF, and 19.2 pF through 6.9 ohm   1.070 at 40 GHz           0.992 at 1.59 GHz
====================================  ========================  ========================

The last line is the cell: eight more cap_cmim of 40 x 40 um, each in series
with its own rppd of 6 x 1 um (55 ohm at tt, 6.9 ohm for the eight). It
grows from four to twelve MIM units. At 20.6 GHz the whole cell is 0.79 ohm,
so the ripple at twice the LO is unchanged. In run rails-lna-ff_hot-7d5bb43
(the cell committed, rail = 1.5) the least mu from 1 to 29 GHz is 1.099 at
1.79 GHz, close to the 1.121 at 30 GHz, so the
second ring leaves little margin at ff_hot with the bonds 50 % larger. With
the bonds at twice the estimate the same copy read -1.09 at 1.65 GHz (run
chk-ff-rail2-7d5bb43). With the resistance of the bonds at 0.15 ohm a rail
(their value near 1 GHz) it read 1.121 at rail = 1 and 1.053 at 1.83 GHz at
rail = 1.5 (runs chk-ff-lowr-rail1-7d5bb43 and chk-ff-lowr-rail1.5-7d5bb43,
scratch copies of run rails-lna-ff_hot-7d5bb43), so the damping does not
rest on the bonds' own loss.

7.4 Effect on the receiver
--------------------------

The supply rows keep the ripple source at the vdd pin, so the decoupling
moves no row. Its effect on the gain was taken from ``signoff sim
signoff/tacrx.toml rx --corner tt --samples 0 --at flo=10.30e9 --at
flo_mid=10.5e9 --at lo_emf=0.3`` on commit 7d5bb43 (run rails-rx-tt-7d5bb43)
and two scratch copies of its run folder with the bench supply behind 1 nH
and 0.5 ohm (vss at the bench ground), one with the undamped 9.6 pF cell
(rx-bond-undamped-7d5bb43) and one with the damped cell
(rx-bond-damped-7d5bb43). vdd is read at the pin of the top cell.

===============================  ============  ============  ============  ==========
Supply                           Gain          vdd at 2 LO   vdd at 4 LO   vdd pk-pk
===============================  ============  ============  ============  ==========
ideal, at the pin (the row)      24.238 dB     0             0             0
1 nH and 0.5 ohm, 9.6 pF         24.034 dB     0.248 mV      0.030 mV      1.33 mV
1 nH and 0.5 ohm, damped cell    24.040 dB     0.244 mV      0.030 mV      1.19 mV
===============================  ============  ============  ============  ==========

The damping leaves the gain and the ripple at twice the LO as they were.
The LNA tank and the mixer reference bases return to vdd, so their RF
current closes through the rail, and the decoupling holds the bond out of
the tank. Without tacrx_decap the same test on commit 1c7513d read
23.390 dB against 24.346 dB with it.

The supply testbench with the damped cell (``signoff sim signoff/tacrx.toml
supply --corner tt,ss_cold --samples 0 --at flo=11.55e9 --at lo_emf=0.6`` on
commit 7d5bb43, run rails-supply-7d5bb43) read the figure of row psrr as
79.811 dB at tt and 71.557 dB at ss_cold, the same as run CI-1ca7f8a with
the cell before (79.81 and 71.56 dB). The ripple source sits at the pin, so
the cell lies across an ideal source in that testbench.
