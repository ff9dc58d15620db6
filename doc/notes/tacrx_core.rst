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
with 100 uA, both tacrx_mixgm stages behind a 20 ohm stand-in for the LNA
output, and both tacrx_bbload cells. The LO comes from two 50 ohm sources
(lo_emf open-circuit per side). The figures below were printed by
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

7. Layout
=========

7.1 Floorplan
-------------

layout/tacrx_core.py draws the core with gdstk from the kit's fixed npn13G2
cell (Nx = 1, read from sg13g2_pr.gds) and from rppd and cmim cells that the
kit's PCells write, one PCell a run, into build/gds/pcells (layout/pcells.py).
``make layout`` runs both and writes build/gds/tacrx_core.gds. The cell
measures 260.4 x 109.0 um and holds 128 npn13G2, 14 rppd and 4 cap_cmim.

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
Quad lines, bottom          1.1 - 7.1      cb, eb, ea, ca in Metal3, 0.8 um
Quad, bottom row (flipped)  9.0            16 npn13G2
LO lines                    10.7 and 14.0  lb, la in Metal3, 0.4 um
Quad, top row               15.7           16 npn13G2
Quad lines, top             17.6 - 23.6    cb, eb, ea, ca in Metal3, 0.8 um
vss rail 2                  26.2           Metal3, 3 um
Couplers and pull-downs     29.8 - 49.8    2 cap_cmim 20 x 20 um, 2 rppd 2 / 9.5 um
Follower outputs, vdd       52.2 - 55.9    fb, fa, vdd in Metal3
Followers (flipped)         58.2           8 npn13G2
vss rail 1                  66.2           Metal3, 3 um
Tail resistor               69.8 - 76.2    rppd 4 / 6.4 um
Clock pair                  81.7           8 npn13G2
Data pair                   88.8           8 npn13G2
Hold pair                   95.9           8 npn13G2
Loads                       100.9 - 103.5  2 rppd 4 / 2.6 um
vdd rail                    106.9          Metal3, 5 um
==========================  =============  ========================================

The quad rows reach 115.2 um from the axis and the latch and follower rows
61.6 um, with the supply trunks beyond the quad rows. The couplers and
pull-downs sit above the quad centre (61.6 um from the axis), and the latch
and its followers are centred at 34.8 um.

Each npn13G2 pin reaches its net through a short vertical Metal2 strap to a
horizontal Metal3 line: the collector strap at 0.6 um left of the cell
centre, the base strap at the centre (0.6 um left in the flipped quad row)
and the emitter strap 0.6 um right. No strap crosses another strap, so every
row can take any mix of nets. Metal4 joins the lines of one net across rows,
at the outer edge of each half, and brings the nets that cross the axis to
the jumpers at its inner edge. The vss trunk (Metal4, outer edge) joins both
vss rails and the substrate ties, which are Cont and Metal1 on the ring of
every npn13G2 cell in the clock, follower and quad rows. The data and hold
rows carry no tie, so that no vss line runs under their output lines; the
hold-pair cells lie 17.1 um (centre to tie) from the clock-row ties. The
coupler's top plate (TopMetal1) takes the follower output and its bottom
plate (Metal5) the LO line, as the schematic orders them.

7.2 Matching order
------------------

The order of each matched array, listed from the axis outwards in the left
half and mirrored in the right, is given below. Each device's centroid lies at
the centre of its array.

=================  ==================  ============================================
Array              Order               Devices
=================  ==================  ============================================
Clock pair         a b b a a b b a     a: collector on mtrack, b: on mhold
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
19.5 um with two bends and two vias. Both LO lines run 57.2 um in Metal3 along
the quad and end at 1.6 um from the axis beside the bias resistors. The
extraction gives 14.5 fF on lip and lqp and 14.3 fF on lin and lqn, of which
2.9 fF lies between the two lines of a quad.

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
Follower outputs             Metal3  0.8        1.2 mA (tt)         1.5
===========================  ======  =========  ==================  ===========

The resistor straps carry two vias a level at the loads (0.8 mA mean), five
at the tails and four at the pull-downs. Every npn13G2 strap has one via a
level. A latch unit carries 0.4 mA at its peak at tt and half that on
average, a follower unit 0.3 mA and a quad unit 0.28 mA.

7.5 Sign-off
------------

``signoff run signoff/tacrx_core.toml -j 2`` on commit a3fdc81 gave SIGNOFF
PASS: zero errors in the kit's KLayout deck, an LVS match, the extraction
(502.5 fF of wiring), core_divides met in all 12 runs on the extracted core,
and the planted fault core_lo_via caught by lvs. The whole run took 3 min
40 s of wall time and 7 min 2 s of CPU on this machine (AMD EPYC, 8 cores).
The same command on commit 8a64ef4, whose layout is the same, printed the
same figures.

7.6 Extraction against the schematic
------------------------------------

The div figures below were printed in that run on the extracted core and are
set against the schematic's figures of section 3, which carried the
estimated wire loads.

=======  =========  ======  =================  ================
Corner   flo (GHz)  lo_emf  swing_mv sch / ex  core_ma sch / ex
=======  =========  ======  =================  ================
tt       11.45      0.3     185.7 / 188.0      7.78 / 7.78
tt       11.45      0.6     220.7 / 228.6      8.12 / 8.13
tt       11.65      0.3     185.7 / 187.7      7.78 / 7.78
tt       11.65      0.6     220.6 / 228.0      8.12 / 8.13
ss_cold  11.45      0.6     233.6 / 240.0      6.86 / 6.86
ff_hot   11.45      0.6     208.5 / 215.0      9.62 / 9.63
=======  =========  ======  =================  ================

The ratio read 2 in every run. The core current is set by the resistor tails
and pull-downs, so the wiring leaves it alone. The swing (the peak of
v(mp) - v(mn)) rose by 7 to 8 mV at 0.6 V drive, although the latch outputs
carry 37.4 fF (mp), 40.3 fF (mn), 38.9 fF (sp) and 38.4 fF (sn) against the
15 fF estimate, 9.9 fF of it between the two outputs of a latch. The rise
comes from the latch tail nodes, which the schematic left bare and which
carry 22.5 fF each once drawn, two thirds of it to the clock lines. The same bench
at tt, 11.65 GHz and 0.6 V printed 228.0 mV on the extracted netlist
simulated as the core's schematic, 218.3 mV with the capacitors of mtail and
stail taken out, and 222.7 mV on the schematic with no wire load at all.

The rx bench on the extracted core, ``signoff sim signoff/tacrx.toml rx
--corner tt --samples 0 --at flo=11.65e9`` on commit 8a64ef4, is set against
the same command on a configuration under build/ that simulates the schematic
with its estimated wire loads. Each command ran lo_emf = 0.6 V and the
project's own row at 0.3 V.

===================  =========================  ==========================
Figure               Schematic, estimated wire  Extracted core
===================  =========================  ==========================
gain_db              24.61 (I 24.62, Q 24.61)   24.47 (I 24.48, Q 24.47)
iq_gain_db           0.0029                     0.0041
iq_phase_deg         0.0032                     0.076
gain_db at 0.3 V     24.36                      24.15
iq_phase at 0.3 V    0.0040                     0.097
power_mw             48.46                      48.47
vce_min_v            0.506                      0.541
CPU a run            60 s                       64 s
===================  =========================  ==========================

The CPU time is half the user time of the two runs that each command ran side
by side (AMD EPYC, 8 cores). The gain falls by 0.14 dB and the I/Q phase
error rises to 0.08 deg, against limits of 18 dB and 3.7 deg. With no wire
load at all the schematic read 24.77 dB. Three more runs of the same command
at 0.6 V drive, each on the extracted netlist of commit f642df4 (which
differs only in a narrower tail line) with the capacitors of one group of
nets taken out, show where the loss lies. Without those of the latch nets the
gain read 24.66 dB and the phase error 0.0075 deg, without those of the
follower and LO nets 24.60 dB and 0.069 deg, and without those of the quad
collector and emitter nets 24.53 dB and 0.076 deg. The latch wiring therefore
sets most of the loss and all of the phase error. The two halves are mirror
images, but the master takes the slave output inverted, so the lines that
cross the axis give mn 2.9 fF more than mp while sp and sn differ by 0.5 fF.

8. Design failures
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
