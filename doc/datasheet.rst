.. ---------------------------------------------------------------------------
.. datasheet.rst  datasheet of the tacrx receiver front end
.. ---------------------------------------------------------------------------

===============================================
tacrx 5 GHz direct-conversion receiver
===============================================

tacrx is the receiver front end of a 5 GHz Wi-Fi radio on IHP SG13G2. It
takes the antenna signal at a 50 ohm input and delivers differential I and Q
baseband outputs. One circuit covers the specified band, 5.725 to
5.825 GHz, and the band option, 5.15 to 5.35 GHz, with no band switch, and
the model gives its figures across 5.15 to 5.85 GHz. The LO arrives at twice
the RF frequency and is divided by two on chip into four quadrature phases,
so no polyphase filter is needed. The divided phases run at the RF inside
the core. What the 2x LO buys is an LO source that runs outside the
receive band, where in-band signals cannot pull it. The whole circuit is built from npn13G2, rsil, rppd and
cap_cmim, with lumped coils of Q = 12.

::

               +------+      +------------+      +-----------+      +------------+
   rfin ------>| LNA  |--+-->| I input    |----->| I quad    |----->| I load     |---> bbip, bbin
               +------+  |   | pair       |      |           |      +------------+
                         |   +------------+      |           |      +------------+
                         +-->| Q input    |----->| Q quad    |----->| Q load     |---> bbqp, bbqn
                             | pair       |      |           |      +------------+
                             +------------+      |           |
               +----------+                      | divide by |
   lop, lon -->| LO input |--------------------->| 2, EF     |
               +----------+                      +-----------+
               +----------+
   iref ------>| bias     |---> bias lines of every block
               +----------+
               +----------+
   en -------->| control  |---> bias switch, follower feet, holds
               +----------+

1. Description
==============

The LNA is an npn13G2 cascode with inductive emitter degeneration. A series cap_cmim
blocks DC at rfin, and the base and emitter coils set a 50 ohm input across
the band. The load tank is damped by a shunt rppd, which sets the LNA gain,
and two couplers carry its output to the two mixer input pairs. Each input
pair is resistively degenerated and takes the LNA output on one base while
the other base is held at AC ground, so the pair itself converts the
single-ended signal to a differential current.

The LO inputs are terminated in 50 ohm and drive a master-slave CML
divide-by-2. The master latch drives the I quad and the slave latch the Q
quad, each through emitter followers and couplers, so the two quads switch a
quarter of an output period apart. With the RF above LO/2 the Q output leads
I by 90 degrees, and below LO/2 it lags. The divider, followers and both
quads form the drawn switching core.

Each baseband output is loaded by 300 ohm of rppd to vdd, with a cap_cmim
filter across and to vdd. The bias block derives every bias line from the
reference current at iref. A control cell of the kit's hv MOS devices
decodes the enable input en. It switches the bias block's feeds from vdd and
the return of the core's emitter followers, and in power-down it holds every
bias line at vss. It carries no RF.

2. Pins
=======

The pins of the top cell tacrx are listed below. The levels at rest are
those that the lna bench read at tt in run CI-bb44ed4 (iref_v and
bb_cm_drop_v).

==========  =========  =======================================  ================================
Pin         Direction  Description                              Level
==========  =========  =======================================  ================================
rfin        input      RF input, 50 ohm, DC-blocked in the LNA  AC-coupled, no DC path
lop, lon    input      differential LO, 50 ohm terminations     AC-coupled, no DC path
iref        input      bias reference current                   1.70 V at tt, vss when off
en          input      enable, high = on, weak pull-down        CMOS at the vdd level
bbip, bbin  output     I baseband, differential                 common mode vdd - 0.33 V
bbqp, bbqn  output     Q baseband, differential                 common mode vdd - 0.33 V
vdd         supply     supply of every block                    section 3
vss         ground     ground and substrate                     0 V
vsslna      ground     return of the LNA emitter coil alone     0 V, own bond to the paddle
==========  =========  =======================================  ================================

vsslna carries the LNA's emitter current back to the package ground by its
own rail and down-bonds, apart from vss. Its return inductance adds to the
emitter coil, so the match holds only with a return close to the estimate of
the testbenches (111 pH and 60 mohm, four down-bonds and a TopMetal2 strap),
and the rows are also held with that estimate 50 % larger. The pads and
their ESD belong to the chip's pad ring. The rows take the specification's
100 fF pad, and further rows add the kit's ESD diodes at rfin and at the LO
pads with the rails at the pins. With the ESD diodes at rfin and the rail
bonds together, the input match fails the -9 dB row at the low end of the
band option at the fast corner.

2.1 Enable and power-down
-------------------------

en is a static CMOS input at the vdd level, high for operation. A weak
pull-down of rhigh to vss holds the receiver off when the pin is left open,
and draws a few microamps from the driver while en is high. The input switches
at about half the supply at every corner, within the band of 0.3 to 0.7 vdd
of the row en_threshold, and the decode draws no static current of its own
(table 4.4 gives both).

With en low the bias switch and the feet of the core's followers open, and
vclk, vq, vbm, vblna, vcas, vbn and iref are held at vss. The receiver then
draws leakage only, also with the LO running, and no HBT that conducts keeps
more than 1.5 V across it. A reference current left on flows to vss through
the hold on iref. After en rises the LNA current, every bias line and both
outputs' common mode settle within 1 % in about a tenth of a microsecond,
with the LO at rest. The rows off_current, off_stress_vce, off_stress_vbe and
wake_up of table 4.4 give the figures at each corner.

3. Operating conditions
=======================

The receiver is specified over the conditions below, which are those of its
testbenches.

=============================  ======  ======  ======  =====================================================
Parameter                      Min     Typ     Max     Unit and note
=============================  ======  ======  ======  =====================================================
Supply voltage                 2.3     2.5     2.7     V
Temperature                    -40     27      85      C
RF band, specified             5.725           5.825   GHz
RF band, option                5.15            5.35    GHz
RF span of the model           5.15            5.85    GHz, between the bands from the model alone
LO frequency, specified band   11.45           11.65   GHz, differential
LO frequency, band option      10.30           10.70   GHz, differential
LO level                       0.3     0.6             V open-circuit per side from 50 ohm
Reference current                      100             uA, sourced from vdd into iref
RF test tone                           -50             dBm, 20 MHz from LO/2, inside the band
Output load                                            1 pF from each output to vss, 10 kohm across each pair
=============================  ======  ======  ======  =====================================================

Each of vdd and vss must be bonded with at least one bond of at most 1 nH
and 0.5 ohm. The rows lna_stability_rail and s11_span_rail hold at every
corner in that case without the ESD diodes at rfin, and their rows with the
bonds 50 % larger too (run CI-bb44ed4, section 4).

The figures are held at three corners unless section 4 says otherwise:
tt (typical devices and passives, 2.5 V, 27 C), ss_cold (slow devices and
passives, 2.3 V, -40 C) and ff_hot (fast devices and passives, 2.7 V,
85 C). The LO terminations match the source, so the typical LO level
reaches the clock bases at about half its open-circuit amplitude. The rows at the lower LO level cover the weaker reading of the
specification's 300 mV peak per side from 50 ohm.

4. Electrical characteristics
=============================

The tables of this section are generated by ``make datasheet`` from the
report of one whole ``signoff run`` of ``signoff/tacrx.toml`` and the model
runs of that run, and name the run and its commit. Each row of the
sign-off configuration is listed under its band with its limit, the worst
value at each corner on the side of that limit (over both ends of the LO
range and every other condition of the row), and for rows under mismatch
the judged figure of the 10 fixed-seed samples at tt. The Source column
names the circuit that a figure was simulated on (section 6). The rows of
the band option for I/Q and supply rejection under mismatch come from the
model's block runs of its samples. The model's agreement with the rx chain
in that band is the warrant of the I/Q rows. The supply row rests on a
comparison with the supply testbench on the same samples, where the model
reads up to 8.0 dB above the testbench and the testbench keeps 13.85 dB over
the limit (runs supply-model-86d381b-deck and supply-model-76a645b-model,
model note, section 5.2). The model tables give the model's own
figures in each band.

.. include:: datasheet_tables.rst

5. Typical curves
=================

The curves below are drawn by ``make datasheet`` from the model runs of the
sign-off run named in section 4. Across the span, a square marks a point
whose LO run (or two-tone run, for IIP3) was made at that point. The curve
between such points is interpolated between the runs on either side, and
held at the outermost run beyond them.
The grey bands are the specified band and the band option.

.. figure:: plots/datasheet_gain_nf.png

   Conversion gain of I and Q and cascaded noise figure (estimate) from 5.15
   to 5.85 GHz, model, with the rx chain on the extracted core at its tones.

.. figure:: plots/datasheet_s11.png

   Input reflection from 5.15 to 5.85 GHz at the three corners, from the
   model's rf block run, against the -9 dB limit.

.. figure:: plots/datasheet_iip3.png

   Input IIP3 in available source power from 5.15 to 5.85 GHz, model, from
   a two-tone run in each band.

.. figure:: plots/datasheet_iq.png

   I/Q gain and phase error of each mismatch sample at the top LO of each
   band, model, against the 0.4 dB and 3.7 degree limits.

.. figure:: plots/datasheet_psrr.png

   Supply rejection against ripple frequency at the three corners with the
   LO at the top of each band, and of the worst sample of each band, model,
   against the 40 dB limit.

.. figure:: plots/datasheet_compression.png

   Gain change against available source power at the three corners, model,
   the third-order estimate from the cascaded IIP3 of the specified band.

.. figure:: plots/tacrx_core_layout.png

   Layout of the switching core, with the I quad and master latch on the
   left and the Q quad and slave latch on the right.

6. Notes
========

The Source column names the circuit that a figure was simulated on.
"extracted" means the switching core as extracted from its layout
(capacitance only), with every other block as its schematic with estimated
pad and wire loads. "schematic" means a testbench that holds schematics
alone, such as the LNA testbench. "model" means the Python model, whose
parameters come from block runs at the same corner or sample with the
extracted core. The rx chain points of section 5 are transistor runs on
the extracted core.

The cascaded noise figure is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise of the
clocked mixer cannot be simulated. The model cascades the LNA figure from
.noise with a mixer noise estimated from .noise in its switching states,
and takes the worse of the I and Q paths.

IIP3 and IIP2 are given as the available power of the 50 ohm source, so
the match of the input is part of them.

Each model block run draws its own mismatch, so a model sample is not the
circuit of the chain's sample of the same seed. The model's offsets leave
out LO self-mixing through the LNA, and its supply rejection the path
through the LO waveform, so they are estimates beside the transistor rows.
The tacrx_model note gives the equations and the comparison with the chain.
