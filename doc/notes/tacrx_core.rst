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
pair, and a 407 ohm rppd tail. The tail is a resistor because the tail node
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
set by the baseband offset (section 5).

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
with 100 uA, both tacrx_mixgm stages behind a 20 ohm stand-in for the LNA
output, and both tacrx_bbload cells. The LO comes from two 50 ohm sources
(lo_emf open-circuit per side). The figures below were printed by
``signoff sim signoff/tacrx.toml div --corner tt,ss_cold,ff_hot -j 3`` on
commit 559f94f. Its twelve runs took 431 CPU seconds in all (AMD EPYC,
8 cores).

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

7. Design failures
==================

The first cut left the divider to start from the residue of the operating
point (1e-13 V at tt, 4e-15 V at ff_hot), which the first LO cycles amplified
to full swing within 0.5 ns. An exactly symmetric solution would have stayed
metastable. Every bench that runs the core now holds the master latch outputs
apart in the operating point with ``.ic``, which the transient releases at
once (see the top-cell notes).
