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

The top cell carries its own vdd-to-vss decoupling (tacrx_decap, four
cap_cmim of 40 x 40 um, 9.6 pF). The CML latches steer a nearly constant
current, but each clock crossing draws a pulse, so the supply current of the
receiver carries a line at twice the LO. The rx runs read it from
i(vsupply) as 0.35 mA at tt with the LO at 10.30 GHz and 0.3 V, 0.66 mA at
10.70 GHz and 0.6 V (runs band-rx-tt-1c7513d) and 0.74 mA at ff_hot,
11.65 GHz and 0.6 V (``signoff sim signoff/tacrx.toml rx --corner ff_hot
--samples 0 --at flo=11.65e9 --at lo_emf=0.6`` on commit a9efaf9), with 0.09
to 0.21 mA at four times the LO. To hold the ripple that this line makes on vdd under 1 mV, a
tenth of the specified supply ripple, the rail needs at most 1.35 ohm at
20.6 GHz, which is 5.7 pF. The 9.6 pF gives 0.80 ohm (0.59 mV at 0.74 mA)
and with 1 nH of bond wire resonates near 1.6 GHz, clear of the 20 MHz
baseband and the band.

The supply rows keep the ripple source at the vdd pin, so the decoupling
moves no row. Its effect was shown on a scratch copy of the rx run at tt,
10.30 GHz and 0.3 V LO (run band-rx-tt-1c7513d), with the bench supply
behind 1 nH and 0.5 ohm as an estimate of the bond wire and pad.

===============================  ============  ============  ==========
Supply                           Gain          vdd at 2 LO   vdd pk-pk
===============================  ============  ============  ==========
ideal, at the pin (the row)      24.502 dB     0             0
1 nH and 0.5 ohm, 9.6 pF         24.346 dB     0.22 mV       1.47 mV
1 nH and 0.5 ohm, no tacrx_decap 23.390 dB     1.18 mV       8.71 mV
===============================  ============  ============  ==========

The ripple at twice the LO stays small even without the cell, because the
baseband loads and the LNA tank already hang capacitance on vdd. The larger
effect is on the gain. The LNA tank and the mixer reference bases return to
vdd, so their RF current closes through the rail, and without on-chip
decoupling the bond wire (32 ohm at 5.17 GHz) sits in series with the tank.
The 9.6 pF holds the loss to 0.16 dB.
