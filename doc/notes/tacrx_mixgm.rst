===========
tacrx_mixgm
===========

1. Design
=========

The mixer input stage is a resistively degenerated pair with a 2.2 mA tail.
The RF base takes the LNA output through the 1 pF coupler of the LNA and is
biased from vbm through 700 ohm. The other base is biased from vbm through an
equal resistor and held at AC ground by 2.4 pF, so the pair itself turns the
single-ended input into a differential current and no balun is needed. The
2.4 pF returns to vdd, the rail of the LNA tank that drives the other base,
so noise between vdd and vss near the band reaches both bases alike (the
supply note, section 6, gives the rejection with each return). The
700 ohm with the 1 pF coupler places the high-pass corner at 230 MHz at tt and
209 MHz with the ss_cold rppd, above the 200 MHz needed to reject supply
ripple on the LNA output.

Each side holds four repeated npn13G2 (Nx=1) at 0.275 mA each and a 36 ohm
rppd of 60 um2. The tail is four units of an npn13G2 (Nx=1) over 145 ohm of
rsil, the unit that the bias block mirrors on vbn.

2. Ports
========

The ports and their bias are listed below.

======  ===================================================================
Port    Bias
======  ===================================================================
rf      1.49 V at tt from vbm through 700 ohm, AC input from the coupler
cp      collector of the RF side, 1.1 mA into a quad emitter near 1.25 V at tt
cn      collector of the reference side, 1.1 mA
vbm     1.49 V at tt, base current of the pair through two 700 ohm
vbn     0.93 V at tt, base current of four tail units
vdd     AC return of the reference base, no DC current
======  ===================================================================

3. Results
==========

The figures below were printed by the input-stage testbench (mixgm.sp) in
runs mixgm-c84f0f4-tt, mixgm-c84f0f4-ss_cold and mixgm-c84f0f4-ff_hot
(``signoff sim signoff/tacrx.toml mixgm --corner CORNER -j 1`` on commit
c84f0f4). The testbench feeds rf from 50 ohm through a 1 pF cap_cmim, biases
the stage from tacrx_bias, and feeds each collector through an ammeter into
the extracted core with the LO at rest (lop and lon in 50 ohm through
tacrx_loin), its two tacrx_bbload, the route estimates of the top cell and
the baseband loads of the rx bench. A second stage, undriven behind its own
coupler, feeds the Q quad. gm_ms is the differential collector current over
the rf pin voltage at 5.775 GHz, and cm_ratio_db is the common mode current
relative to the differential current.

================  ======  =======  ======
Figure            tt      ss_cold  ff_hot
================  ======  =======  ======
gm_ms (mS)        14.37   14.42    14.12
cm_ratio_db       -37.8   -37.9    -37.7
tail_ma (mA)      2.21    2.22     2.12
quad_emitter_v    1.248   1.283    1.199
================  ======  =======  ======

The earlier testbench returned each collector to 1.15 V through 24 ohm, a
stand-in for a quad pair at its crossing, and read gm_ms of 14.41, 14.44 and
14.17 mS and cm_ratio_db of -38.2, -38.2 and -37.9 dB. The real quads sit
about 0.1 V higher, and their emitter impedance lowers gm_ms by 0.3 % or less
and raises the common mode by 0.3 dB. The latches and quads rest at their
crossing in this operating point, as in the lna testbench (tacrx_lna note,
section 4.1).

The operating point of the stand-in runs put the pair emitters at 0.66 V
(tt), 0.68 V (ss_cold) and 0.64 V (ff_hot), and the tail collectors at 0.62,
0.63 and 0.61 V. The tail then keeps 0.56 V at ss_cold. The pair keeps its
0.45 V at -40 C as long as the quad emitters stay above 1.13 V at their
trough.

4. Design failures
==================

The failures met during design are listed below with their cause and fix.

====================================  ======================================  ===================================
Failure                               Cause                                   Fix
====================================  ======================================  ===================================
gm 12.5 mS with RE = 46 ohm           The devices' own emitter and base       RE lowered to 36 ohm, gm 14.4 mS
                                      resistance add about 10 ohm to
                                      RE + 1/gm
Pair emitters at 0.70 V, vbm 1.52 V   Pair Vbe at 0.275 mA is 60 mV under     vbm lowered to 1.49 V at tt
                                      the 1 mA figure of the plan
====================================  ======================================  ===================================
