==========
tacrx_core
==========

1. Design
=========

The switching core divides the 11.45 to 11.65 GHz LO by two in a master-slave
pair of CML latches and drives the I and Q switching quads from them. The
master latch (mp, mn) is transparent while clkp is high and drives the I quad.
The slave latch (sp, sn) is transparent while clkn is high and drives the Q
quad, so the two quads see the same LO edges a quarter of an output period
apart. The master takes the slave output inverted, which closes the divide-by-2
loop.

Each latch has 133 ohm rppd loads to vdd, a clock pair, a data pair and a hold
pair, and a 407 ohm rppd tail. The tail is a resistor because the tail node
falls to about 0.5 V at each clock crossing. The output swing of about 0.2 V
keeps the data pair emitters near vdd - 0.1 V - Vbe, which leaves the clock
pair room for 0.3 V peak per side at its bases. The latch outputs are joined
directly to the next latch, and four emitter followers with 1.27 kohm rppd
pull-downs buffer them for the quads. Each follower reaches its quad LO line
through a 150 fF cap_cmim, and each LO line takes vq through 2 kohm. Every
matched device (clock, data and hold pairs, followers, quads) is four repeated
npn13G2 of Nx=1. Both latches carry the same loads, and all four quad inputs
have the same coupler, bias resistor and wire load.

2. Ports
========

The ports and their bias in the divider testbench at tt are listed below.

===========  ==================================================================
Port         Bias
===========  ==================================================================
clkp, clkn   clock bases, vclk (1.34 V) through the 50 ohm LO termination
ip, in       I quad emitters, 1.1 mA each from tacrx_mixgm, 1.26 V mean
qp, qn       Q quad emitters, as ip and in
bbip, bbin   I quad collectors, 1.1 mA each into the baseband load, 2.17 V
bbqp, bbqn   Q quad collectors, as bbip and bbin
vq           quad base level, 2.03 V, about 8 uA of base current
vdd          8.1 mA at 0.6 V LO drive, 7.8 mA at 0.3 V
vss          ground and substrate
===========  ==================================================================

3. Results
==========

The divider testbench (div.sp) holds tacrx_loin, tacrx_core, tacrx_bias fed
with 100 uA, both tacrx_mixgm stages behind a 20 ohm stand-in for the LNA
output, and both tacrx_bbload cells. The LO comes from two 50 ohm sources
(lo_emf open-circuit per side). The figures below were printed by div.sp at tt.

=========  ======  =====  ========  ========  =======  =====
flo (GHz)  lo_emf  ratio  fout_ghz  swing_mv  core_ma  CPU s
=========  ======  =====  ========  ========  =======  =====
11.45      0.3     2      5.725     185.7     7.78     34
11.45      0.6     2      5.725     220.7     8.12     35
11.65      0.3     2      5.825     185.7     7.78     31
11.65      0.6     2      5.825     220.6     8.12     34
=========  ======  =====  ========  ========  =======  =====

The ratio is printed to six digits and reads 2 in every run, against the limit
of 1.9999 to 2.0001. A run at 11.65 GHz and lo_emf = 0.3 with the time step cut
from 1/40 to 1/100 of an LO period read the same ratio and a swing within
0.1 mV, and took 82 CPU seconds.

The same bench at the other corners printed the figures below.

=======  =========  ======  =====  ========  =======
Corner   flo (GHz)  lo_emf  ratio  swing_mv  core_ma
=======  =========  ======  =====  ========  =======
ss_cold  11.45      0.3     2      198.0     6.52
ss_cold  11.45      0.6     2      233.6     6.86
ss_cold  11.65      0.3     2      197.8     6.52
ss_cold  11.65      0.6     2      233.3     6.86
ff_hot   11.45      0.3     2      173.1     9.27
ff_hot   11.45      0.6     2      208.5     9.62
ff_hot   11.65      0.3     2      173.0     9.27
ff_hot   11.65      0.6     2      208.4     9.62
=======  =========  ======  =====  ========  =======

An earlier form of the bench, with ideal stand-ins for the mixer stages, bias
lines and baseband loads, also read a ratio of 2 at tt over a 10 ns window at
6 and 15 GHz with lo_emf = 0.3, and at 8, 11.45 and 11.65 GHz with
lo_emf = 0.15. With no LO it read an output of 11.5 GHz, the latches running
as a ring, so the LO band lies far below the divider's self-resonant input
near 23 GHz.

4. Headroom
===========

The levels below come from a copy of div.sp that saves the inner nets, at
11.65 GHz and lo_emf = 0.6 over a 3 ns window. The Vce figures are the least
over the window unless marked as a mean.

==============================  =====  =======  ======
Level                           tt     ss_cold  ff_hot
==============================  =====  =======  ======
clock pair Vce (V)              0.85   0.54     1.15
clock pair Vce, mean (V)        1.01   0.70     1.32
data pair Vce (V)               0.50   0.59     0.43
hold pair Vce (V)               0.52   0.60     0.44
quad Vce (V)                    0.88   0.60     1.17
mixer pair Vce (V)              0.56   0.58     0.54
follower Vce, highest (V)       1.06   1.13     1.00
latch tail node, trough (V)     0.54   0.56     0.51
quad emitters, trough (V)       1.22   1.26     1.18
clock, differential peak (V)    0.56   0.58     0.54
quad LO, differential peak (V)  0.147  0.157    0.144
vclk (V)                        1.34   1.43     1.25
vq (V)                          2.03   2.14     1.91
baseband common mode (V)        2.17   1.94     2.41
==============================  =====  =======  ======

Every conducting device keeps its Vce floor (0.45 V at -40 C, 0.35 V at
85 C). The highest mean Vce at 2.7 V is the clock pair's 1.32 V. The off clock
device reaches 1.56 V at ff_hot for part of each cycle.

5. Differences from the plan
============================

The quads keep 0.60 V at ss_cold, not the 0.70 V that the plan gives at
2.3 V, because the bias block sets vq at 2.14 V there (the plan has 2.10 V) and
the baseband common mode sits at 1.94 V (the plan has 2.00 V, taken at 1 mA
with a typical resistor). The margin to the 0.45 V floor is 0.15 V.

The resistor tails carry 1.6 mA a latch at tt and 0.6 V drive, because the
tail node rides at 0.68 V mean. The core draws 8.1 mA against the planned
7.8 mA, and its current rises with the LO drive.

The plan gives no LO amplitude at the quad bases. The couplers set about
0.15 V differential peak there, which keeps the quad headroom above. A tanh
estimate for a sine of that amplitude puts the switching loss at about 0.5 dB
against ideal switching.

6. Design failures
==================

The first cut left the divider to start from the residue of the operating
point (1e-13 V at tt, 4e-15 V at ff_hot), which the first LO cycles amplified
to full swing within 0.5 ns. An exactly symmetric solution would have stayed
metastable. Every bench that runs the core now holds the master latch outputs
apart in the operating point with ``.ic``, which the transient releases at
once (see the top-cell notes).

In div.sp the split is the parameter ``split`` (200 mV by default, about a
latch swing, centred on vdd - 0.12 V), and the deck prints ``start_periods``,
the time for the master output to reach 0.1 V in LO periods, from a measure
that fails when it never does. Started from 1 mV at 0.3 V LO, the divider
reached 0.1 V within 0.17 LO periods at tt, 0.62 at ss_cold and 0.21 at
ff_hot, and divided by exactly 2 at both LO ends (``signoff sim
signoff/tacrx.toml div --corner tt,ss_cold,ff_hot --at lo_emf=0.3 --at
split=1e-3`` on commit 6eb22a7, rows divider_start_split and
divider_range_split). The start is this fast because the slave latch, which
the operating point leaves half tracking, already turns the 1 mV into a
73 mV split at tt before the transient begins (initial transient solution
in the run log).
