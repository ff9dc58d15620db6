.. ---------------------------------------------------------------------------
.. datasheet.rst  datasheet of the tacrx receiver front end
.. ---------------------------------------------------------------------------

===============================================
tacrx 5.8 GHz direct-conversion receiver
===============================================

tacrx is the receiver front end of a 5.725 to 5.825 GHz Wi-Fi radio on IHP
SG13G2. It takes the antenna signal at a 50 ohm input and delivers
differential I and Q baseband outputs, with the conversion gain of
section 4 at every corner of supply, temperature and process. The LO
arrives at twice the RF frequency and is divided by two on chip into four
quadrature phases, so no LO energy lies in the receive band and no
polyphase filter is needed. The whole circuit is built from npn13G2, rsil,
rppd and cap_cmim, with lumped coils of Q = 12.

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
reference current at iref.

2. Pins
=======

The pins of the top cell tacrx are listed below.

==========  =========  =======================================  ================================
Pin         Direction  Description                              Level
==========  =========  =======================================  ================================
rfin        input      RF input, 50 ohm, DC-blocked in the LNA  AC-coupled, no DC path
lop, lon    input      differential LO, 50 ohm terminations     AC-coupled, no DC path
iref        input      bias reference current                   1.70 V at tt
bbip, bbin  output     I baseband, differential                 common mode vdd - 0.33 V
bbqp, bbqn  output     Q baseband, differential                 common mode vdd - 0.33 V
vdd         supply     supply of every block                    section 3
vss         ground     ground and substrate                     0 V
==========  =========  =======================================  ================================

3. Operating conditions
=======================

The receiver is specified over the conditions below, which are those of its
testbenches.

=============================  ======  ======  ======  =====================================================
Parameter                      Min     Typ     Max     Unit and note
=============================  ======  ======  ======  =====================================================
Supply voltage                 2.3     2.5     2.7     V
Temperature                    -40     27      85      C
RF band                        5.725           5.825   GHz
LO frequency                   11.45           11.65   GHz, differential
LO level                       0.3     0.6             V open-circuit per side from 50 ohm
Reference current                      100             uA, sourced from vdd into iref
RF test tone                           -50             dBm, 20 MHz from LO/2, inside the band
Output load                                            1 pF from each output to vss, 10 kohm across each pair
=============================  ======  ======  ======  =====================================================

The figures are held at three corners unless section 4 says otherwise:
tt (typical devices and passives, 2.5 V, 27 C), ss_cold (slow devices and
passives, 2.3 V, -40 C) and ff_hot (fast devices and passives, 2.7 V,
85 C). The typical LO level reaches the clock bases at about 0.3 V peak per
side. The rows at the lower LO level cover the weaker reading of the
specification's 300 mV peak per side from 50 ohm.

4. Electrical characteristics
=============================

The transistor rows below come from run CI-7cc2e1f, which ran ``.ci/run`` on
a clean clone of commit 7cc2e1f and ``signoff run`` whole on both
configurations, and the model rows from run ds-859aeed (section 6). Typ is
the tt figure, and Min or Max is the worst over the three corners on the
side of the specification's limit. The corner of the worst figure is given
with the conditions. Rows under mismatch give the worst of 10 fixed-seed
samples at tt (the offset rows their standard deviation), so they have no
Typ. The LO runs at its typical level and at both ends of its range unless
the conditions say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 34 7 7 7 6 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Conversion gain
     - worse of I and Q, min at ff_hot, 11.65 GHz
     - 23.32
     - 24.57
     -
     - dB
     - extracted core
     - CI-7cc2e1f
   * - Conversion gain
     - LO 0.3 V, min at ff_hot, 11.65 GHz
     - 23.16
     - 24.47
     -
     - dB
     - extracted core
     - CI-7cc2e1f
   * - Model conversion gain against the rx chain
     - magnitude of the difference, both paths and LO ends, max at ss_cold
     -
     - 0.144
     - 0.208
     - dB
     - model and extracted core
     - ds-859aeed
   * - Cascaded noise figure
     - estimate, worst in band, max at ff_hot
     -
     - 3.30
     - 3.48
     - dB
     - model
     - ds-859aeed
   * - Input IIP3
     - two tones at 5.75 and 5.80 GHz, cascade, min at ff_hot
     - -14.56
     - -14.27
     -
     - dBm
     - model
     - ds-859aeed
   * - Input IIP2
     - worst of 10 samples (sample 10), tt, 11.65 GHz
     - 60.9
     -
     -
     - dBm
     - model
     - ds-859aeed
   * - Input reflection S11
     - worst in band, max at ff_hot
     -
     - -33.18
     - -16.89
     - dB
     - schematic
     - CI-7cc2e1f
   * - LNA noise figure
     - .noise, worst in band, max at ff_hot
     -
     - 1.932
     - 2.063
     - dB
     - schematic
     - CI-7cc2e1f
   * - LNA stability factor mu
     - least from 1 to 30 GHz, min at ss_cold
     - 1.107
     - 1.130
     -
     -
     - schematic
     - CI-7cc2e1f
   * - I/Q gain imbalance
     - magnitude, max at ss_cold, 11.45 GHz
     -
     - 0.0094
     - 0.0169
     - dB
     - extracted core
     - CI-7cc2e1f
   * - I/Q gain imbalance
     - LO 0.3 V, max at ss_cold, 11.45 GHz
     -
     - 0.0094
     - 0.0168
     - dB
     - extracted core
     - CI-7cc2e1f
   * - I/Q phase error
     - magnitude, max at ss_cold, 11.45 GHz
     -
     - 0.0824
     - 0.116
     - deg
     - extracted core
     - CI-7cc2e1f
   * - I/Q phase error
     - LO 0.3 V, max at ss_cold, 11.45 GHz
     -
     - 0.105
     - 0.155
     - deg
     - extracted core
     - CI-7cc2e1f
   * - I/Q gain imbalance under mismatch
     - LO 11.65 GHz, worst sample (sample 4)
     -
     -
     - 0.187
     - dB
     - extracted core
     - CI-7cc2e1f
   * - I/Q gain imbalance under mismatch
     - LO 0.3 V and 11.65 GHz, worst sample (sample 4)
     -
     -
     - 0.201
     - dB
     - extracted core
     - CI-7cc2e1f
   * - I/Q phase error under mismatch
     - LO 11.65 GHz, worst sample (sample 10)
     -
     -
     - 1.454
     - deg
     - extracted core
     - CI-7cc2e1f
   * - I/Q phase error under mismatch
     - LO 0.3 V and 11.65 GHz, worst sample (sample 10)
     -
     -
     - 1.595
     - deg
     - extracted core
     - CI-7cc2e1f
   * - I/Q gain imbalance under mismatch
     - model, LO 11.65 GHz, worst sample (sample 10)
     -
     -
     - 0.165
     - dB
     - model
     - ds-859aeed
   * - I/Q phase error under mismatch
     - model, LO 11.65 GHz, worst sample (sample 6)
     -
     -
     - 1.01
     - deg
     - model
     - ds-859aeed
   * - Supply rejection
     - 10 mV, 20 MHz ripple on vdd, LO at 11.55 GHz, worse of I and Q, min
       at ss_cold
     - 73.47
     - 81.67
     -
     - dB
     - extracted core
     - CI-7cc2e1f
   * - Supply rejection
     - as above, LO 0.3 V, min at ss_cold
     - 73.96
     - 84.69
     -
     - dB
     - extracted core
     - CI-7cc2e1f
   * - Supply rejection under mismatch
     - as above, worst sample (sample 10)
     - 54.44
     -
     -
     - dB
     - extracted core
     - CI-7cc2e1f
   * - Supply rejection under mismatch
     - as above, LO 0.3 V, worst sample (sample 10)
     - 53.56
     -
     -
     - dB
     - extracted core
     - CI-7cc2e1f
   * - Supply rejection under mismatch
     - model, 20 MHz, worst sample (sample 10)
     - 59.1
     -
     -
     - dB
     - model
     - ds-859aeed
   * - Supply power
     - tt only, 2.5 V, 27 C, LO running, iref included
     -
     - 48.16
     -
     - mW
     - extracted core
     - CI-7cc2e1f
   * - Largest HBT collector-emitter voltage
     - operating point at 2.7 V, max at ss_cold
     -
     - 1.348
     - 1.414
     - V
     - extracted core
     - CI-7cc2e1f
   * - Largest HBT collector-emitter voltage
     - 2.7 V, fast devices and passives at -40 C
     -
     -
     - 1.407
     - V
     - extracted core
     - CI-7cc2e1f
   * - LO over divider output frequency
     - both LO levels
     - 2.000
     - 2.000
     - 2.000
     -
     - extracted core
     - CI-7cc2e1f
   * - LO over divider output frequency
     - LO 0.3 V, start from a 1 mV latch split
     - 2.000
     - 2.000
     - 2.000
     -
     - extracted core
     - CI-7cc2e1f
   * - Divider start time
     - LO 0.3 V, from a 1 mV latch split, max at tt, 11.65 GHz
     -
     - 0.777
     - 0.777
     - LO periods
     - extracted core
     - CI-7cc2e1f
   * - Baseband DC offset, I
     - LO 11.65 GHz, standard deviation, before trim
     -
     -
     - 1.103
     - mV
     - extracted core
     - CI-7cc2e1f
   * - Baseband DC offset, Q
     - LO 11.65 GHz, standard deviation, before trim
     -
     -
     - 0.875
     - mV
     - extracted core
     - CI-7cc2e1f
   * - Baseband DC offset, I
     - model, LO 11.65 GHz, standard deviation, no LO self-mixing
     -
     -
     - 1.75
     - mV
     - model
     - ds-859aeed
   * - Baseband DC offset, Q
     - model, LO 11.65 GHz, standard deviation, no LO self-mixing
     -
     -
     - 1.01
     - mV
     - model
     - ds-859aeed

5. Typical curves
=================

The curves below were drawn by ``make datasheet`` in run ds-859aeed, which
runs the model bench at the three corners with its 10 samples at tt and
then ``python3 -m tacrx.datasheet``. The plot script prints one line a corner
and figure, with the run folder of each corner.

.. figure:: plots/datasheet_gain_nf.png

   Conversion gain of I and Q and cascaded noise figure (estimate) across the
   band, model, with the rx chain on the extracted core at LO/2.

.. figure:: plots/datasheet_s11.png

   Input reflection across the band at the three corners, model, against
   the -9 dB limit.

.. figure:: plots/datasheet_iq.png

   I/Q gain and phase error of each mismatch sample at both ends of the LO
   range, model, against the 0.4 dB and 3.7 degree limits.

.. figure:: plots/datasheet_psrr.png

   Supply rejection against ripple frequency at the three corners and of the
   worst sample, model, against the 40 dB limit.

.. figure:: plots/datasheet_compression.png

   Gain change against RF input level at the three corners, model, the
   third-order estimate from the cascaded IIP3.

.. figure:: plots/tacrx_core_layout.png

   Layout of the switching core, with the I quad and master latch on the
   left and the Q quad and slave latch on the right.

6. Notes
========

The Source column names the circuit that a figure was simulated on.
"extracted core" means the switching core as extracted from its layout
(capacitance only), with every other block as its schematic with estimated
pad and wire loads. "schematic" means the LNA testbench, which holds the LNA
schematic alone with the same estimates. The curves of section 5 come from
the Python model, whose parameters come from block runs at the same corner,
except the rx chain points, which are transistor runs on the extracted core.

The cascaded noise figure is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise of the
clocked mixer cannot be simulated. The model cascades the LNA figure from
.noise with a mixer noise estimated from .noise in its switching states.

The I offset misses the stretch limit of 1 mV on the extracted core and is
listed as open. The schematic read 0.39 mV in run sch-d87da97 (``signoff
sim`` with every block schematic on commit d87da97, whose circuit equals
that of 7cc2e1f). The extracted core draws other samples and drives the
quads about 8 % less (tacrx_core note, section 5).

The rows with the source "model" come from run ds-859aeed (``make
datasheet`` on commit 859aeed: the model bench at the three corners and its
10 samples at tt). The model takes its parameters from block runs at the
same corner with the extracted core, and in its nominal runs compares its
conversion gain with the rx chain on the extracted core, which is the row
of the model's agreement. Each block run draws its own mismatch, so a
model sample is not the circuit of the chain's sample of the same seed. The
model's offsets leave out LO self-mixing through the LNA, and its supply
rejection the path through the LO waveform, so they are estimates beside
the transistor rows. The tacrx_model note gives the equations and the
comparison.
