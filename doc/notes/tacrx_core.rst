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

Each latch has 186 ohm rppd loads to vdd, a clock pair, a data pair and a hold
pair, and a 432 ohm rppd tail. The tail is a resistor because the tail node
falls to about 0.5 V at each clock crossing. The output swing of about 0.3 V
keeps the data pair emitters near vdd - 0.15 V - Vbe, which leaves the clock
pair room for 0.3 V peak per side at its bases, and the data pair 0.38 V at
ff_hot. The latch outputs are joined directly to the next latch, and four
emitter followers with 1.27 kohm rppd pull-downs buffer them for the quads.
Each follower reaches its quad LO line through a 600 fF cap_cmim, and each LO
line takes vq through 2 kohm. The clock, data and hold pairs and the followers
are four repeated npn13G2 of Nx=1 each, and every quad device is eight. Both
latches carry the same loads, and all four quad inputs have the same coupler,
bias resistor and wire load. The swing, the couplers and the quad count are
set by the baseband offset (section 5). The core is drawn (section 7), and
every bench simulates its extracted netlist.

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
vdd          8.0 mA at 0.6 V LO drive, 7.7 mA at 0.3 V
vss          ground and substrate
===========  ==================================================================

3. Results
==========

The divider testbench (div.sp) holds tacrx_loin, tacrx_core, tacrx_bias fed
with 100 uA, both tacrx_mixgm stages driven by tacrx_lna with its ground
return tacrx_gndret and its rfin behind a 50 ohm source at rest, and both
tacrx_bbload cells. The LO comes from two 50 ohm sources (lo_emf
open-circuit per side). Up to commit 5bfc2e8 the mixer inputs sat behind a
20 ohm stand-in for the LNA tank instead, and every run in sections 3 and
3.1 was made that way (section 3.2 compares the two). The figures below were printed by
``signoff sim signoff/tacrx.toml div --corner tt,ss_cold,ff_hot -j 3`` on
commit 559f94f. Its twelve runs took 431 CPU seconds in all (AMD EPYC,
8 cores), on the schematic with its
estimated wire loads, before the core was redrawn for these changes; section 7
gives the figures of the extracted core.

=======  =========  ======  =====  ========  ========  =======
Corner   flo (GHz)  lo_emf  ratio  fout_ghz  swing_mv  core_ma
=======  =========  ======  =====  ========  ========  =======
tt       11.45      0.3     2      5.725     255.2     7.67
tt       11.45      0.6     2      5.725     301.3     8.00
tt       11.65      0.3     2      5.825     254.7     7.67
tt       11.65      0.6     2      5.825     300.6     8.00
ss_cold  11.45      0.3     2      5.725     265.8     6.42
ss_cold  11.45      0.6     2      5.725     312.8     6.75
ss_cold  11.65      0.3     2      5.825     264.9     6.42
ss_cold  11.65      0.6     2      5.825     311.6     6.75
ff_hot   11.45      0.3     2      5.725     242.1     9.15
ff_hot   11.45      0.6     2      5.725     287.6     9.50
ff_hot   11.65      0.3     2      5.825     242.0     9.15
ff_hot   11.65      0.6     2      5.825     287.3     9.50
=======  =========  ======  =====  ========  ========  =======

The ratio is printed to six digits and reads 2 in every run, against the limit
of 1.9999 to 2.0001. With no LO (``--at lo_emf=0``, tt) the latches run as a
ring at 9.18 GHz, so the divider's self-resonant input lies near 18.4 GHz,
well above the LO band.

On the circuit before the offset changes (133 ohm latch loads, 150 fF
couplers, four quad devices a side, commit ace0aaa), a run at 11.65 GHz and
lo_emf = 0.3 with the time step cut from 1/40 to 1/100 of an LO period read the
same ratio and a swing within 0.1 mV. An earlier form of the bench, with ideal
stand-ins for the mixer stages, bias lines and baseband loads, also read a
ratio of 2 at tt over a 10 ns window at 6 and 15 GHz with lo_emf = 0.3, and at
8, 11.45 and 11.65 GHz with lo_emf = 0.15. Neither run was repeated on the
present circuit.

3.1 Span, ESD and lock range
----------------------------

The divider must also divide at the ends of the whole span, LO 10.30 and
11.70 GHz, at both LO levels and every corner (row divider_span), and with
the kit's ESD diodes beside each LO pad at 0.3 V LO at ss_cold and ff_hot
(row divider_span_esd). ``esd = 1`` puts diodevdd_2kv and diodevss_2kv on
lop and lon in the divider testbench, about 50 fF a pad at its bias beside
the 100 fF pad. The rows keep the 3 ns start and the 30 ns count of the
locked rows. The figures below come from ``signoff sim signoff/tacrx.toml
div --corner CORNER --samples 0 -j 1`` on commit 958ce03 (runs
div-CORNER-958ce03), the extracted core. Every ratio reads 2.

=======  =========  ======  ====  ========  ========
Corner   flo (GHz)  lo_emf  ESD   swing_mv  core_ma
=======  =========  ======  ====  ========  ========
tt       10.30      0.3     no    248.1     7.67
tt       10.30      0.6     no    296.4     8.01
tt       11.70      0.3     no    237.0     7.67
tt       11.70      0.6     no    281.8     8.01
ss_cold  10.30      0.3     no    253.2     6.42
ss_cold  10.30      0.6     no    300.9     6.76
ss_cold  11.70      0.3     no    239.3     6.42
ss_cold  11.70      0.6     no    282.5     6.75
ss_cold  10.30      0.3     yes   252.0     6.41
ss_cold  11.70      0.3     yes   237.8     6.41
ff_hot   10.30      0.3     no    239.3     9.16
ff_hot   10.30      0.6     no    287.6     9.51
ff_hot   11.70      0.3     no    231.5     9.15
ff_hot   11.70      0.6     no    277.2     9.50
ff_hot   10.30      0.3     yes   237.5     9.15
ff_hot   11.70      0.3     yes   229.9     9.14
=======  =========  ======  ====  ========  ========

The diodes take 1.2 to 1.8 mV of swing. ``make lock-range`` sweeps the LO
from 9.5 to 12.5 GHz in 0.25 GHz steps at ss_cold and ff_hot with 0.3 V LO
(run lock-range on commit 958ce03, 26 runs). Every point read a ratio of 2,
so the divider holds at least 0.80 GHz beyond each end of the span at the
weaker LO level. The swing falls from 261 to 234 mV over the sweep at
ss_cold and from 242 to 226 mV at ff_hot. A first sweep at 20 steps an LO
period (commit 98c1ca0) read 2.014 at ss_cold and 9.5 GHz, where 30 steps
with KLU and 40 steps with the sparse solver both read 2, so that reading
was the time step's and not a slip (section 8).

3.2 LNA as the mixer load
-------------------------

The LNA's tank (85 ohm, 1.2 nH and 296 fF to vdd) and its couplers replaced
the 20 ohm stand-in on commit b0d5118. Every div run of the rows at ss_cold
and ff_hot was made before and after, 12 runs a corner (``signoff sim
signoff/tacrx.toml div --corner CORNER --samples 0 -j 2``, runs
loads-div-CORNER-5bfc2e8 and loads-div-CORNER-b0d5118). The ratio read 2
in all 48 runs. The runs most at risk are listed below, with the start of
the master output in LO periods.

=======  =========  ======  ===========  ===============  ===============
Corner   flo (GHz)  lo_emf  Condition    start, stand-in  start, LNA
=======  =========  ======  ===========  ===============  ===============
ss_cold  10.30      0.3     ESD          0.3456           0.3456
ss_cold  11.70      0.3     ESD          0.3915           0.3915
ss_cold  11.45      0.3     1 mV split   0.72420          0.72427
ss_cold  11.65      0.3     1 mV split   0.73308          0.73314
ff_hot   10.30      0.3     none         0.3031           0.3031
ff_hot   10.30      0.3     ESD          0.3084           0.3084
ff_hot   11.70      0.3     none         0.3398           0.3398
ff_hot   11.70      0.3     ESD          0.3463           0.3463
=======  =========  ======  ===========  ===============  ===============

The swing moved by at most 0.01 mV and the core current by at most
0.1 uA in any run. The core's own configuration, which lists tacrx_core
alone, takes the LNA, its coils and its return from the deck's includes:
``signoff sim signoff/tacrx_core.toml div --corner tt -j 2`` on commit
3059327 (run loads-core-div-tt-3059327) met core_divides in its 4 runs. The LNA's output reaches the divider only through the
input stages' collectors and the quad emitters, so its load leaves the
divider alone.

The LNA adds 49 circuit equations to the 1881 of the deck, and both decks
take 11542 time points and 38.7 thousand transient iterations (tt,
11.65 GHz, 0.3 V LO, ngspice ``rusage``). Its CPU cost was taken from
copies of the runs at 11.65 GHz and 0.3 V LO, run again with ``ngspice -b``
in pairs, the old and the new deck started together, on an AMD EPYC
(8 cores) shared with other jobs.

=======  =============================  =============================
Corner   stand-in, three pairs (s)      LNA, three pairs (s)
=======  =============================  =============================
tt       58.3, 41.2, 46.6               69.2, 41.0, 46.4
ss_cold  53.6, 60.6, 59.8               52.1, 61.5, 63.5
=======  =============================  =============================

Over the six pairs the new deck took 4.2 % more CPU, and over eight runs
of each deck made one at a time 0.5 % more, against a spread of some 15 % between
repeats of the same deck. The cost is therefore a few percent a run, about
1 CPU-minute over the 46 div runs of a CI run (24.0 CPU-minutes in the
estimate of the README, section 3.2).

4. Headroom
===========

The levels below come from a copy of div.sp that saves the inner nets, at
11.65 GHz and lo_emf = 0.6, run with ngspice on the circuit of commit 559f94f.
The window is 3 ns long and starts at 10 ns, because the quad LO lines settle
through 2 kohm and the 600 fF couplers with a time constant of about 1.3 ns.
The Vce figures are the least over the window unless marked otherwise.

==============================  =====  =======  ======
Level                           tt     ss_cold  ff_hot
==============================  =====  =======  ======
clock pair Vce (V)              0.83   0.52     1.14
clock pair Vce, mean (V)        1.00   0.69     1.31
clock pair Vce, highest (V)     1.25   0.93     1.55
data pair Vce (V)               0.45   0.53     0.38
hold pair Vce (V)               0.49   0.57     0.40
quad Vce (V)                    0.80   0.52     1.10
mixer pair Vce (V)              0.58   0.59     0.56
follower Vce, highest (V)       1.13   1.20     1.07
latch tail node, trough (V)     0.54   0.56     0.51
quad emitters, trough (V)       1.24   1.27     1.20
clock, differential peak (V)    0.56   0.58     0.54
quad LO, differential peak (V)  0.246  0.254    0.236
latch, differential peak (V)    0.300  0.311    0.287
vclk (V)                        1.34   1.43     1.25
vq (V)                          2.03   2.14     1.91
baseband common mode (V)        2.17   1.94     2.41
==============================  =====  =======  ======

Every conducting device keeps its Vce floor (0.45 V at -40 C, 0.35 V at
85 C). The data pair at ff_hot has the least margin, 0.03 V, and the quads at
ss_cold 0.07 V. The highest mean Vce at 2.7 V is the clock pair's 1.31 V. The
off clock device reaches 1.55 V at ff_hot for part of each cycle.

5. Baseband offset
==================

The DC offset at the baseband outputs comes from the quads and from the
baseband load resistors. The kit gives every npn13G2 of Nx=1 a 10 % spread of
emitter area, about 2.6 mV of Vbe. A Vbe offset dV of a quad pair moves each
LO crossing by about dV/(pi A) of a period, where A is the differential LO
peak at the quad bases, and the pair's 1.1 mA then leaves a DC current behind.
With A near 0.15 V the quads were only half switched, and a pair of four
devices a side gave mV-level offsets across the 300 ohm loads. The 300 ohm
loads carry 1.1 mA each, so their own mismatch adds I dR directly.

5.1 Contributors
----------------

Each run below kept the kit's mismatch in one group of devices and switched
it off (instance parameter mm_ok=0) in every other npn13G2, rppd, rsil and
cap_cmim. The runs were made on scratch copies of commit ace0aaa with
``signoff sim signoff/tacrx.toml rx --corner tt --samples 10 --at flo=11.65e9
--at lo_emf=0.6 -j 3`` (the quad run without ``--at lo_emf=0.6``, which adds
the lo_emf = 0.3 runs and leaves the 0.6 ones unchanged). Each took 4.5 to
8 minutes of wall time on AMD EPYC (8 cores). The sigma is that of the ten
samples, as the offset rows take it.

===================================================  ===========  ===========
Mismatch on in                                       offset_i     offset_q
                                                     sigma (mV)   sigma (mV)
===================================================  ===========  ===========
every device                                         3.65         2.48
quads (32 npn13G2)                                   1.68         3.01
latches, followers, couplers, quad bias resistors    0.013        0.014
mixer input stages (tacrx_mixgm)                     0.001        0.002
baseband loads (resistors and filter capacitors)     0.88         0.80
bias, LNA and LO input                               0.001        0.000
===================================================  ===========  ===========

The run with every device reproduces run CI-f83e088 to the printed digits.
Switching a group off changes the sequence of random draws, so the samples of
one run are not those of another, and ten samples fix a sigma only to about
25 %. Taken over I and Q together, the quads give 2.4 mV and the loads 0.84 mV,
whose root sum of squares (2.6 mV) is near the 3.1 mV of every device. A
duty-cycle error common to both pairs of a quad cancels when the two mixer
currents are equal, which is why the latches, followers and couplers add
almost nothing.

5.2 Attempts
------------

Three changes were made in turn, each on top of the one before, and each run
with ``signoff sim signoff/tacrx.toml rx --corner tt --samples 10 --at
flo=11.65e9 -j 3`` on its own commit (AMD EPYC, 8 to 10 minutes of wall time,
1430 to 1690 CPU seconds).

========  =======  ====================================================  ========  ========
Attempt   Commit   Change                                                offset_i  offset_q
                                                                         (mV)      (mV)
========  =======  ====================================================  ========  ========
none      ace0aaa  as run CI-f83e088                                     3.65      2.48
1         55d64cb  load resistors 72 to 291 um2 (16 x 18.2 um), 300 ohm  3.39      2.11
2         c4e5934  latch loads 133 to 186 ohm, couplers 150 to 600 fF    1.73      1.18
3         559f94f  eight quad devices a side in place of four            0.54      0.97
========  =======  ====================================================  ========  ========

Attempts 1 and 2 keep the device count, so their samples are the same draws and
compare one by one. Attempt 2 raises the quad LO from 0.147 to 0.246 V
differential peak at tt and roughly halved every sample. Attempt 3 adds devices
and so draws anew. The quad estimate for it is a factor 0.75 (eight devices,
with the LO 5 % lower for the added base capacitance), so part of its fall from
attempt 2 is the draw. A second draw on the same commit (the command above with
``--seed 2 --at lo_emf=0.6``, 334 s of wall time, 901 CPU seconds) gave 0.77 mV
(I) and 0.94 mV (Q). Over the forty values of both draws the offset sigma is
about 0.82 mV, so the rows are met with a thin margin, and a draw of ten
samples can read above 1 mV (at that sigma about one draw in seven). At lo_emf
= 0.3, where no offset row is held, the fixed-seed run of attempt 3 gave 0.78
mV (I) and 1.34 mV (Q).

The same runs printed the binding figures at tt and 11.65 GHz below (gain and
power from the nominal run, the I/Q figures the worst of ten samples). The
column none takes gain, power and vce_min_v from the nominal run of the
contributor study and the I/Q figures from run CI-f83e088.

==============================  ======  ======  ======  ======  =====
Figure                          none    1       2       3       Limit
==============================  ======  ======  ======  ======  =====
gain_db                         24.61   24.62   24.89   24.85   >= 18
power_mw                        48.46   48.46   48.16   48.17   <= 70
vce_min_v                       0.506   0.506   0.454   0.453
iq_gain_db, mismatch            0.142   0.135   0.124   0.148   <= 0.4
iq_phase_deg, mismatch          1.37    1.37    1.54    1.60    <= 3.7
iq_gain_db, mismatch, 0.3 V     0.155   0.146   0.123   0.149   <= 0.4
iq_phase_deg, mismatch, 0.3 V   2.30    2.29    2.52    2.58    <= 3.7
==============================  ======  ======  ======  ======  =====

The larger latch swing costs headroom (section 4), and the I/Q phase under
mismatch grew by 0.2 to 0.3 deg. Both stay inside their limits. The gain rose
by 0.24 dB, as the quads now switch more fully.

Later runs of the offset rows on the same circuit read as below. On the
extracted core the latch swing is about 8 % lower (section 7.6), so the quad
drive is too, and the extracted devices take other draws than the schematic's.
offset_i stays over its stretch limit there and is listed in signoff/pending.

==================================================  ========  ========
Run                                                 offset_i  offset_q
                                                    (mV)      (mV)
==================================================  ========  ========
sch-d87da97, schematic with no wire loads           0.39      0.54
CI-abaaba1, extracted core of the first layout      1.13      0.85
CI-7cc2e1f, extracted core of the final layout      1.10      0.88
==================================================  ========  ========

5.3 Binding rows of attempt 3
-----------------------------

Attempt 3 is kept, with the two before it. The rows that the changes can move
were rerun on commit 559f94f with the commands below (AMD EPYC).

===============================  ===============================================================
Run                              Command
===============================  ===============================================================
rx, tt, 11.45 GHz                ``signoff sim signoff/tacrx.toml rx --corner tt --samples 0 --at flo=11.45e9 -j 1``
rx, ss_cold and ff_hot           ``signoff sim signoff/tacrx.toml rx --corner ss_cold,ff_hot --samples 0 --at flo=11.65e9 -j 2``
div, three corners               ``signoff sim signoff/tacrx.toml div --corner tt,ss_cold,ff_hot -j 3``
op, ff_hot                       ``signoff sim signoff/tacrx.toml op --corner ff_hot -j 1``
supply, tt, ten samples          ``signoff sim signoff/tacrx.toml supply --corner tt --samples 10 -j 3``
===============================  ===============================================================

They gave the figures below, against those of run CI-f83e088 on the circuit
before.

====================================  ===========  ===========  ==============
Figure                                CI-f83e088   559f94f      Limit
====================================  ===========  ===========  ==============
gain, tt, worse LO end (dB)           24.61        24.85        >= 18
gain, tt, worse LO end, 0.3 V (dB)    24.36        24.81        >= 18
iq_gain, tt, worse LO end (dB)        0.003        0.001        <= 0.4
iq_phase, tt, worse LO end (deg)      0.013        0.006        <= 3.7
power, tt (mW)                        48.5         48.2         <= 70
gain, ss_cold, 11.65 GHz (dB)                      25.63        >= 18
gain, ff_hot, 11.65 GHz (dB)          23.15        23.65        >= 18
gain, ff_hot, 11.65 GHz, 0.3 V (dB)   22.75        23.58        >= 18
vce_min_v, ss_cold (V)                0.542        0.513        >= 0.45
vce_min_v, ff_hot (V)                 0.429        0.376        >= 0.35
hbt_vce, ff_hot, 2.7 V (V)            1.448        1.448        <= 1.5
divider_range, 12 runs                2.0000       2.0000       1.9999 to 2.0001
psrr, tt (dB)                         92.9         85.7         >= 40
psrr_mismatch, worst of 10 (dB)       47.3         53.3         >= 40
psrr_lo_low, tt (dB)                  92.0         84.4         >= 40
====================================  ===========  ===========  ==============

The tt figures of commit 559f94f take the worse of the 11.45 GHz run above
and the nominal 11.65 GHz run of attempt 3. The vce_min_v figures of run
CI-f83e088 were printed at 11.45 GHz, which the README gives as within 2 mV of
11.65 GHz. The least Vce at ff_hot belongs to the data pair, and its 26 mV
margin is the cost of the larger swing. The supply rejection fell in the
typical run and rose in the worst sample. Every figure stays inside its
limit. The core's own configuration
(``signoff sim signoff/tacrx_core.toml div -j 3``, on commit 50e0349, whose
netlist is that of 559f94f) read a ratio of 2 in all twelve runs of
core_divides, in 152 s of wall time and 450 CPU seconds (AMD EPYC).

5.4 Layout
----------

Against the schematic the drawn core was started from, the layout must now
carry:

- latch loads of rppd w=4u l=2.6u (186 ohm) in place of l=1.8u, four of them
- couplers of cap_cmim 20 x 20 um (600 fF) in place of 10 x 10 um, four of them
- eight npn13G2 (Nx=1) for each quad device in place of four, 64 in the two
  quads, with the same nets

The baseband loads are not drawn yet. They now take rppd w=16u l=18.2u.

5.5 Samples of the power-down build
-----------------------------------

The LNA gained a capacitor (cap_cmim, 100 fF at the cascode node) for the
power-down, and the kit draws mismatch device by device in netlist order,
so the same ten seeds now draw other samples for every device after it, the
core included. With those samples the offset rows read 0.825 mV for I and
0.795 mV for Q at tt and 11.65 GHz (run offset-tt-fec702f, 10 samples, on
the cells of commit fec702f, the same as the CI build's), against 1.062
and 1.054 mV for the samples of run CI-e6041da. The core itself did not
change: the rows are met with this draw of ten samples, not by a repair,
and the spread between the two draws shows how little ten samples fix a
sigma near 1 mV.

6. Differences from the plan
============================

The quads keep 0.52 V at ss_cold, not the 0.70 V that the plan gives at
2.3 V. The bias block sets vq at 2.14 V there (the plan has 2.10 V), the
baseband common mode sits at 1.94 V (the plan has 2.00 V, taken at 1 mA with a
typical resistor), and the larger LO swing lifts the quad emitters at its
peaks. The margin to the 0.45 V floor is 0.07 V.

The resistor tails carry 1.6 mA a latch at tt and 0.6 V drive, because the
tail node rides at 0.68 V mean. The core draws 8.0 mA against the planned
7.8 mA, and its current rises with the LO drive.

The plan gives no LO amplitude at the quad bases. The couplers and the latch
swing set about 0.25 V differential peak there, chosen for the baseband offset
(section 5). A tanh estimate for a sine of that amplitude puts the switching
loss at about 0.17 dB against ideal switching, against 0.5 dB at the 0.15 V of
the first cut.

7. Layout
=========

7.1 Floorplan
-------------

layout/tacrx_core.py draws the core with gdstk from the kit's fixed npn13G2
cell (Nx = 1, read from sg13g2_pr.gds) and from rppd and cmim cells that the
kit's PCells write, one PCell a run, into build/gds/pcells (layout/pcells.py).
``make layout`` runs both and writes build/gds/tacrx_core.gds. The cell
measures 260.4 x 117.3 um and holds 128 npn13G2, 14 rppd and 4 cap_cmim.

One half of the core holds a latch, its four followers with their couplers
and pull-downs, the two bias resistors of its LO lines and one quad. The other
half is the same cell mirrored about the core axis (x = 0), so the master
latch and the I quad lie on the left and the slave latch and the Q quad on the
right. Only the six Metal5 jumpers that cross the axis (sp, sn, mn, mp, clkp,
clkn), the via stacks at the ends of the LO routes and the port labels are
drawn in the top cell.

The half cell names its nets neutrally: la and lb are the LO lines (lip and
lin on the left, lqp and lqn on the right), ca and cb the quad collectors
(bbip and bbin, bbqp and bbqn), ea and eb the quad emitters (ip and in, qp
and qn), fa and fb the follower outputs. The bands of one half are listed
below from the bottom up (y of the row centres or lines, in um).

==========================  =============  ========================================
Band                        y              Contents
==========================  =============  ========================================
vss rail 0                  -1.5           Metal3, 3 um
Quad lines, bottom          1.1 - 7.1      ca, eb, ea, cb in Metal3, 0.8 um
Quad, bottom row (flipped)  9.0            16 npn13G2
LO lines                    10.7 and 14.0  lb, la in Metal3, 0.4 um
Quad, top row               15.7           16 npn13G2
Quad lines, top             17.6 - 23.6    ca, ea, eb, cb in Metal3, 0.8 um
vss rail 2                  26.2           Metal3, 3 um
Couplers and pull-downs     29.8 - 49.8    2 cap_cmim 20 x 20 um, 2 rppd 2 / 9.5 um
Follower outputs, vdd       52.2 - 57.8    vdd, fb, fa, vdd in Metal3
Followers (flipped)         60.1           8 npn13G2
Follower bases              60.5 - 65.3    vss, oa, vss, ob, vss in Metal3
vss rail 1                  71.1           Metal3, 3 um
Tail resistor               74.7 - 81.1    rppd 4 / 6.4 um
Clock lines                 82.7 - 85.1    ckh, tail, ckt in Metal3
Clock pair                  86.6           8 npn13G2
Data bases                  88.1 - 92.5    trk, ia, hold, ib, trk in Metal3
Data pair                   93.7           8 npn13G2
Latch outputs               94.9 - 99.7    hold, oa, hold, ob, hold in Metal3
Hold pair                   100.8          8 npn13G2
Latch outputs               102.0 - 106.8  hold, oa, hold, ob, hold in Metal3
Loads                       105.8 - 108.4  2 rppd 4 / 2.6 um
vdd rail                    111.8          Metal3, 5 um
==========================  =============  ========================================

The quad rows reach 115.2 um from the axis and the latch and follower rows
61.6 um, with the quad trunks and the supply trunks beyond the quad rows. The couplers and
pull-downs sit above the quad centre (61.6 um from the axis), and the latch
and its followers are centred at 34.8 um.

Each npn13G2 pin reaches its net through a short vertical Metal2 strap to a
horizontal Metal3 line: the collector strap at 0.6 um left of the cell
centre, the base strap at the centre (0.6 um left in the flipped quad row)
and the emitter strap 0.6 um right. No strap crosses another strap, so every
row can take any mix of nets. Metal4 joins the lines of one net across rows:
the quad lines at the outer edge of each half, the latch outputs and hold
lines in three straps (oa, hold, ob at 63.0, 64.4 and 65.8 um) just beyond
the latch rows. Metal4 also brings the nets that cross the axis to the
jumpers at its inner edge. The vss trunk (Metal4, outer edge) joins the three
vss rails, the vss lines of the follower band and the substrate ties, which are Cont and Metal1 on the ring of
every npn13G2 cell in the clock, follower and quad rows. The data and hold
rows carry no tie, so that no vss line runs under their output lines; the
hold-pair cells lie 17.1 um (centre to tie) from the clock-row ties. The
coupler's top plate (TopMetal1) takes the follower output and its bottom
plate (Metal5) the LO line, as the schematic orders them.

The circuit maps onto itself when the two sides of every differential pair
are exchanged (mp with mn, sp with sn, fip with fin, fqp with fqn, lip with
lin, lqp with lqn, bbip with bbin, bbqp with bbqn), because the master takes
the slave output inverted. In the half cell this is the exchange of oa with
ob, ia with ib, fa with fb, la with lb and ca with cb. The wiring is drawn so
that each net of a pair sees the same capacitance to every other net as its
twin sees to the image of that net, for a supply ripple reaches the
baseband output only through the difference. The rules below give that.

- Each latch output line runs between two lines of one fixed net: vss in the
  follower base band, hold in the two bands beside the hold pair. Both
  outputs of a latch run out to the same x, and their outer straps span the
  same rows.
- In the data base band ia and ib each lie between a hold line and a track
  line (trk is drawn twice, joined by the data-pair emitter straps).
- The follower outputs run between two vdd lines (the lower one carries no
  current).
- In the quad bands ca lies next to ea and the top row in one channel, and
  cb next to ea and the bottom row in the other. A vss rail lies beyond each
  channel. The quad trunks run in the order eb, ca, ea, cb, eb, so that ea
  and eb each lie beside both collector trunks.
- Every strap that crosses one line of a pair on its way to its own line is
  matched by a strap of the twin net that crosses the other, carried on past
  its own line where needed (the reach argument of the strap helper). For the
  same reason the clock row takes the order a b b a b a a b, so that the hold
  collector straps, which rise past ia and ib, lie beside as many ia as ib
  base straps.
- The clock jumpers lie 6.5 and 7.3 um above the data row, apart from the
  latch jumpers.

7.2 Matching order
------------------

The order of each matched array, listed from the axis outwards in the left
half and mirrored in the right, is given below. Each device's centroid lies at
the centre of its array.

=================  ==================  ============================================
Array              Order               Devices
=================  ==================  ============================================
Clock pair         a b b a b a a b     a: collector on mtrack, b: on mhold
Data pair          a b b a a b b a     a: p side (mp), b: n side (mn)
Hold pair          a b b a a b b a     a: collector on mn, b: collector on mp
Followers          a b b a a b b a     a: fip, b: fin
Quad, top row      1 2 3 4 4 3 2 1     1 xiap, 2 xian, 3 xibp, 4 xibn
Quad, bottom row   top row reversed    the same for four units a device
=================  ==================  ============================================

QUAD_UNITS and PAIR_UNITS at the head of the script set the counts. A quad
row repeats 1 2 3 4 and 4 3 2 1 in turn, one group for every two units. With six
or eight units a quad device, and the schematic grown to match, the same
script drew cells of 206.8 and 260.4 um width that passed drc and lvs
(``signoff run signoff/tacrx_core.toml --only drc,lvs`` on a copy of the
tree). The coupler, bias, load, tail and pull-down sizes are the PCell names
at the head of the script, and the places that depend on them follow.

7.3 LO routes
-------------

Each coupler's bottom plate is left by a 0.5 um Metal5 route that runs 1.0 um
down from the plate, jogs sideways and drops to its LO line between the quad
rows, where one Via4 and one Via3 end it. The la jog is 4.34 um and the lb
jog 1.0 um, because the lb line lies 3.34 um lower, so both routes measure
19.5 um with two bends and two vias. Both LO lines run 110.8 um in Metal3 along
the quad and end at 1.6 um from the axis beside the bias resistors. The
extraction of the present layout (every extracted capacitor on the net,
commit 594e57f of section 7.7) gives 27.0 fF on lip and lqp and 26.8 fF on lin and
lqn, of which 4.9 fF lies between the two lines of a quad.

7.4 Supplies and current density
--------------------------------

The kit's rule for DC current (process specification, maximum current
densities, 11 years at 105 C) is 1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5 for lines wider than 0.3 um (0.6 mA for 0.2 to 0.3 um), 15 mA/um on
TopMetal1 and 0.4 mA a Via1 to Via4. The core draws 9.63 mA at ff_hot and
0.6 V drive, so each half carries at most 4.8 mA. The lines that carry DC are
listed below.

===========================  ======  =========  ==================  ===========
Line                         Layer   Width, um  Current             mA/um
===========================  ======  =========  ==================  ===========
vdd rail                     Metal3  5.0        4.8 mA a side       0.96
vdd trunk, followers         Metal4  4.0        under 4.8 mA        under 1.2
vss rails 1 and 2            Metal3  3.0        under 4.8 mA        under 1.6
vss trunk                    Metal4  4.0        under 4.8 mA        under 1.2
Quad collector and emitter   Metal3  0.8        1.1 mA              1.4
Latch tail line              Metal3  1.2        1.6 mA (tt)         1.3
Latch output lines           Metal3  0.6        0.8 mA mean (tt)    1.3
Hold line, clock pair        Metal3  0.6        0.8 mA mean (tt)    1.3
Hold lines, hold pair        Metal3  3 x 0.4    0.8 mA mean (tt)    0.7
Follower outputs             Metal3  0.8        1.2 mA (tt)         1.5
===========================  ======  =========  ==================  ===========

The three hold lines beside the data pair are joined at every hold-pair
emitter strap and at the hold strap, so they share the current evenly. The
hold lines beside the hold pair, the vss lines of the follower base band, the
lower vdd line of the follower band and vss rail 0 carry no current. They are
there for the symmetry of section 7.1.

The resistor straps carry two vias a level at the loads (0.8 mA mean), five
at the tails and four at the pull-downs. Every npn13G2 strap has one via a
level. A latch unit carries 0.4 mA at its peak at tt and half that on
average, a follower unit 0.3 mA and a quad unit 0.28 mA.

7.5 Sign-off
------------

``signoff run signoff/tacrx_core.toml -j 4`` on commit b027422 gave SIGNOFF
PASS: zero errors in the kit's KLayout deck, an LVS match (146 devices, 13
ports), the extraction (833.7 fF of wiring), core_divides met in all 12 runs
on the extracted core, and the planted fault core_lo_via caught by lvs. The
run took 2 min 40 s of wall time and 9 min 55 s of CPU (AMD EPYC, 8 cores).
The same command on commit b4f3dbe, whose layout is the same, printed the
same figures. On commit a3fdc81, before the symmetric wiring, it gave the
same verdict with 502.5 fF of wiring.

The divider runs of that sign-off printed a ratio of 2 everywhere and the
swings below (peak of v(mp) - v(mn), mV).

=======  ==================  ==================  =======
Corner   lo_emf 0.3 (mV)     lo_emf 0.6 (mV)     core_ma
         11.45 / 11.65 GHz   11.45 / 11.65 GHz   at 0.6
=======  ==================  ==================  =======
tt       238.9 / 237.4       284.4 / 282.1       8.01
ss_cold  241.7 / 239.8       286.2 / 283.5       6.75
ff_hot   232.9 / 231.9       279.4 / 278.0       9.50
=======  ==================  ==================  =======

7.6 Extraction against the schematic
------------------------------------

The figures below set the extracted core of the final layout (run
CI-7cc2e1f, ``.ci/run`` on a clean clone of commit 7cc2e1f) against the
core's schematic, which no longer carries estimated wire loads (run
sch-d87da97, ``signoff sim signoff/tacrx.toml rx supply lna div op
--schematic -j 7`` on commit d87da97, whose circuit is the same). The div
runs are at 11.45 GHz.

=======  ======  =================  ================
Corner   lo_emf  swing_mv sch / ex  core_ma sch / ex
=======  ======  =================  ================
tt       0.3     259.9 / 238.9      7.67 / 7.67
tt       0.6     308.7 / 284.4      8.01 / 8.01
ss_cold  0.3     274.3 / 241.7      6.42 / 6.42
ss_cold  0.6     324.5 / 286.2      6.75 / 6.75
ff_hot   0.3     243.6 / 232.9      9.16 / 9.15
ff_hot   0.6     291.6 / 279.4      9.50 / 9.50
=======  ======  =================  ================

The ratio read 2 in every run. The core current is set by the resistor tails
and pull-downs, so the wiring leaves it alone. The latch swing falls by 11
to 38 mV with the wiring, about 58 fF on each latch output (section 7.7).
The smaller swing gives back headroom to the data and clock pairs.

The rx bench at tt gave the figures below in the same two runs.

=======================  ==================  ==================
Figure                   Schematic           Extracted core
=======================  ==================  ==================
gain_db, 11.45 GHz       25.02               24.69
gain_db, 11.65 GHz       24.91               24.57
gain_db at 0.3 V LO      24.99               24.60
iq_gain_db, worst        0.0057              0.0094
iq_phase_deg, worst      0.049               0.082
power_mw                 48.16               48.16
vce_min_v                0.441               0.486
=======================  ==================  ==================

The gain falls by 0.33 to 0.39 dB with the smaller quad drive that the
lower latch swing gives, and the I/Q errors stay under 0.1 degree and
0.01 dB at tt. Over the corners the extracted core's least Vce of the mixer
and core devices is 0.463 V at ss_cold (floor 0.45 V, the master hold-side
clock pair) and 0.423 V at ff_hot (floor 0.35 V, the master data pair), where
the schematic read 0.497 and 0.365 V. The device tables (doc/hbt_ft_vce.csv)
put fT at ss_cold within 4 % of its 0.45 V value down to Vce = 0.35 V, so
the floors keep margin of their own. The first layout, before the wiring
was made symmetric, read 24.47 dB and 0.076 degrees at tt and 11.65 GHz on
the circuit with four quad devices a side (commit 8a64ef4).

7.7 Symmetry and supply rejection
---------------------------------

The supply row (10 mV ripple at 20 MHz on vdd, the differential baseband
output, LO running, no mismatch) is met with 86.1 dB at tt on the schematic.
Run CI-abaaba1 on the extracted core of the first layout gave 49.4 dB at tt
and 44.3 dB at ss_cold (75.3 dB at ss_cold on the schematic). The lines of the
first layout gave each net of a pair other neighbours than its twin, so the
ripple, which moves both nets of a pair alike, drove them through unequal
capacitances. The wiring was then redrawn by the rules of section 7.1, one
step a commit, and each step was judged by the pair differences of its
extraction (``signoff extract signoff/tacrx_core.toml``, each extracted
capacitor set against the capacitor between the images of its two nets) and
by ``signoff sim signoff/tacrx.toml supply --corner tt,ss_cold --samples 0
-j 4``.

==========  ==============================================  ==========  ===========  ============
Commit      Change                                          Sum of      psrr tt      psrr ss_cold
                                                            pair diff.  (dB)         (dB)
                                                            (fF)
==========  ==============================================  ==========  ===========  ============
abaaba1     first layout (run CI-abaaba1)                   75.8        49.4         44.3
94d7077     quad collector lines trade places, vss rail 0,  19.7        62.8         58.6
            follower outputs between two vdd lines
591e0f3     latch bands and straps alike for both outputs,  10.4        65.8         66.3
            latch straps beside the rows
3364387     output lines of one length, clock jumpers       9.5         66.4         64.7
            apart
594e57f     output lines between hold and vss lines         5.8         82.2         73.4
==========  ==============================================  ==========  ===========  ============

The sum runs over every capacitor of the extraction and its image, each pair
counted once (727 to 834 fF of wiring in all). The figures of the last row
are those of commit 28d2adc too, whose extraction is the same capacitor for
capacitor. The largest pair differences before and after are listed below,
the positive net first (fF).

=====================  =============  =============
Capacitor and image    abaaba1        594e57f
=====================  =============  =============
bbip-ip, bbin-ip       12.56 / 4.32   8.84 / 8.76
bbip-in, bbin-in       4.30 / 12.86   9.44 / 9.66
fip-vdd, fin-vdd       8.85 / 2.46    9.66 / 9.78
mp-vss, mn-vss         15.90 / 18.50  17.13 / 17.30
bbip-vss, bbin-vss     16.79 / 14.28  17.51 / 17.38
fip-vss, fin-vss       7.50 / 9.80    8.65 / 8.65
mp-shold, mn-shold     0.06 / 1.94    4.39 / 4.42
mp-vdd, mn-vdd         1.55 / 2.31    0.14 / 0.15
mhold-mp, mhold-mn     10.62 / 9.89   20.66 / 20.44
mp-mtrack, mn-mtrack   1.15 / 0.80    0.86 / 0.82
mp-sn, mn-sp           0.98 / 0.28    0.27 / 0.29
mp-sp, mn-sn           1.19 / 0.86    0.52 / 0.86
clkp-mp, clkp-mn       0.82 / 0.19    0.20 / 0.28
fip-lip, fin-lin       1.43 / 1.73    1.40 / 1.41
lip-vss, lin-vss       13.94 / 13.77  13.90 / 13.71
=====================  =============  =============

Copies of a tt run folder with the extracted capacitors of chosen nets made
symmetric by hand (each averaged with its image), one ngspice run each, show
which differences still cost rejection. On commit 591e0f3 every capacitor
made symmetric gave 83.7 dB, those of the latch outputs alone 84.2 dB,
against 65.8 dB as drawn. On commit 3364387 (66.4 dB as drawn) the latch
outputs' capacitors to vss alone gave 75.2 dB, to the track nodes alone
70.8 dB, and to each other, the clocks, hold and tail nodes and vdd 65.9 dB.
The rejection is therefore lost mostly where the latch outputs, which carry
the ripple as a common-mode signal through their loads, see a fixed net
unequally.

The rows that the wiring can move were rerun on the extracted core of commit
046aa78 (whose extraction is that of 594e57f) with ``signoff sim
signoff/tacrx.toml rx supply --corner tt,ss_cold,ff_hot --samples 0 -j 4``
and are set below against run CI-abaaba1 (worst over both LO ends, 11.45 and
11.65 GHz).

====================================  ===========  ===========  ===========
Figure                                CI-abaaba1   046aa78      Limit
====================================  ===========  ===========  ===========
gain, worst (dB, ff_hot)              23.34        23.32        >= 18
gain at 0.3 V, worst (dB, ff_hot)                  23.16        >= 18
iq_gain, worst (dB)                   0.019        0.017        <= 0.4
iq_phase, worst (deg, ss_cold)        0.19         0.12         <= 3.7
iq_phase at 0.3 V, worst (deg)                     0.15         <= 3.7
power, worst (mW, ff_hot)                          59.95        <= 70
psrr, tt (dB)                         49.4         82.2         >= 40
psrr, ss_cold (dB)                    44.3         73.4         >= 40
psrr, ff_hot (dB)                                  82.6         >= 40
psrr_lo_low, worst (dB, ss_cold)      47.6         73.5         >= 40
vce_min_v, ff_hot (V)                              0.423
====================================  ===========  ===========  ===========

The gain moved by 0.02 dB and the I/Q errors fell. The supply rejection
lies 3.9 dB under the schematic at tt and 1.9 dB at ss_cold.

The shield lines add load. Each latch output carries 57.7 to 57.9 fF of
extracted wiring, 20.4 to 20.7 fF of it to its own latch's hold node, and
the output lines of a band now lie 0.6 um from a shield on each side.
The remaining differences lie in the axis jumpers (mp-sp against mn-sn), in
the LO lines and in the quad emitter lines, each under 0.35 fF.

8. Design failures
==================

The first cut left the divider to start from the residue of the operating
point (1e-13 V at tt, 4e-15 V at ff_hot), which the first LO cycles amplified
to full swing within 0.5 ns. An exactly symmetric solution would have stayed
metastable. Every bench that runs the core now holds the master latch outputs
apart in the operating point with ``.ic``, which the transient releases at
once (see the top-cell notes).

In div.sp the split is the parameter ``split``, centred on vdd - 0.12 V. It
was 200 mV by default, about a latch swing, and is 1 mV since the rows of
the small split share their runs with divider_range (README, section 3),
so every divider row now starts from 1 mV. The deck prints ``start_periods``,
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

The divider deck's count of output periods once read a ratio of 1.9883
with the divider locked (ss_cold, 11.45 GHz, 0.3 V LO, 1 mV split, at 20 time
steps an LO period, commit 1c7513d). It counted every rising crossing in a
step that ended after tskip, while ``meas`` put the first crossing after
tskip, so a crossing in the step across tskip was counted without its
period. At 40 steps an LO period the same run read 2 by chance of where the
steps fell. The deck now counts the crossings from tfirst to tlast, and the
run reads 2 at either step. The 20-step deck was dropped all the same,
because its lock-range sweep (commit 98c1ca0) read 2.00005 at ff_hot and
11.75 GHz and 2.014 at ss_cold and 9.5 GHz, both at 0.3 V LO, where 30 and
40 steps read 2. The deck now takes 30 steps an LO period.

The layout met the failures below, each with its cause and fix.

- KLayout pSD.b (0.31 um): the loads' pSD lay 0.21 um from the pSD ring of
  the hold-pair cells. The loads moved 0.4 um up.
- KLayout V3.b1: via arrays of more than 3 x 3 cuts need more space than the
  0.26 um first drawn. Every array is now drawn at 0.30 um.
- KLayout M4.b: the hold strap at the outer edge lay 0.2 um from the strap
  of the n-side output. The outer straps were spaced again.
- LVS refused the schematic's estimated wire loads as ideal elements. They
  were removed, as the plan foresees for a drawn block.
- LVS found 35 nets against 31: on each side the fin or fqn line fell into
  three pieces, and no follower output matched.
  The common-centroid helper took the count of each device as the number of
  ABBA groups, so every latch and follower row held two units a device, and
  the follower output lines, sized from that short row, missed a pull-down and
  a coupler. The helper now takes the count of each device (half of it for
  each quad row), and the lines reach the pull-downs whatever the row length.
- The first extraction put 11 fF between bbip and in but 2.4 fF between bbip
  and ip, because the quad lines ran ea, eb, ca, cb in both channels. They
  now run in mirrored order (ca, ea, eb, cb above the quad, cb, eb, ea, ca
  below) at a 2 um pitch, which gives every line the same neighbours.
- The same extraction put 58 to 66 fF on each latch output, 32 fF of it
  between mp and mn, where the output lines of a latch ran side by side
  0.4 um apart over 55 um. The lines are now 1.0 um or more apart with the
  hold line between them, clear of the vdd trunk, and the data and hold rows
  lost their tie lines, which ran under the mn and sn lines. The outputs now
  carry 37 to 40 fF.
- The LO lines of a quad ran 0.4 um apart and coupled 8.3 fF. They now lie
  3.34 um apart, each 1.2 um from a row's tie line, which cut the coupling to
  2.9 fF and raised the rx gain on the extracted core from 24.39 to 24.47 dB
  at tt and 11.65 GHz.
- The first straps of the resistors held one or two vias, which carry 0.4 mA
  each under the kit's rule, against the 1.6 mA of a tail. The tail straps
  now hold five vias a level, the pull-downs four and the loads two.
- Supply rejection on the extracted core fell to 49.4 dB at tt and 44.3 dB
  at ss_cold (run CI-abaaba1), against 86.1 and 75.3 dB on the schematic.
  The lines gave each net of a differential pair other neighbours than its
  twin (fip 8.85 fF to vdd against 2.46 fF on fin, bbip 12.6 fF to ip against
  4.3 fF on bbin, mp 15.9 fF to vss against 18.5 fF on mn), so the ripple,
  common to both nets of a pair, reached them through unequal capacitances.
  The wiring was redrawn so that every net of a pair sees the same
  capacitances as its twin (sections 7.1 and 7.7). The supply bench then
  gave 82.2 dB at tt and 73.4 dB at ss_cold on commit 594e57f.
