==========================
tacrx_lna and tacrx_coil
==========================

1. Design
=========

tacrx_lna is a cascode of two npn13G2 with inductive emitter degeneration.
The RF pad (100 fF, estimate) is followed by a series cap_cmim DC block Cb and
the base coil Lb. A cap_cmim across base and emitter widens the input
capacitance, because the bare Nx = 10 device shows only 70 fF (fT of 250 GHz
at 0.5 mA per Nx) and would need about 10 nH of base coil. With the added
236 fF, Lb falls to 2.92 nH and the emitter coil Le sets the real part of the
input at 50 ohm. The input Q is close to 1, so the match is far wider than the
band.

The load is a tank of coil and cap_cmim returned to vdd and damped by a shunt
rppd, which holds the tank Q near 1 and sets the gain. Two 1 pF couplers carry
the tank voltage to the two mixer input bases.

The devices and their sizes are listed below.

=========  ===============================  =====================================
Device     Size                             Reason
=========  ===============================  =====================================
Cb         cap_cmim 26 x 26 um, 1.0 pF      DC block, part of the match
Lb         2.92 nH, Q = 12                  input resonance at 5.775 GHz
Cx         cap_cmim 12.5 x 12.5 um, 236 fF  shortens Lb, lowers its noise
Le         122 pH, Q = 12                   50 ohm real input
R_B        rppd 1 x 19.2 um, 5.0 kohm       base feed, 50 kohm over total Nx
Q1         npn13G2 Nx = 10, one instance    5.0 mA at 0.5 mA per Nx
Q2         npn13G2 Nx = 4                   higher Vbe keeps Q1 under 1.5 V
Ccas       cap_cmim 40 x 40 um, 2.4 pF      cascode base decoupler
Lt         1.2 nH, Q = 12                   tank, with Ct and the mixer loads
Ct         cap_cmim 14 x 14 um, 296 fF      tank
Rt         rppd 6 x 1 um, 55 ohm            tank damping, sets the gain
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
vcas     about vdd - 0.48 V, draws the base current of Q2, decoupled in the cell
vdd      5 mA through the tank coil
vss      ground
=======  ========================================================================

3. Results
==========

The testbench ``lna.sp`` biases the LNA from ``tacrx_bias`` and loads outi
and outq with both ``tacrx_mixgm`` stages, whose collectors return to 1.15 V
through 24 ohm (the emitter impedance of a quad pair at its crossing). The
figures below were printed by ``lna.sp`` in the whole sign-off run of
``.ci/run`` on commit f83e088.

==========  ========  ========  ========  ===================
Figure      tt        ss_cold   ff_hot    Limit
==========  ========  ========  ========  ===================
s11_db      -33.1     -18.3     -16.8     -9 or less
nf_db       1.93      1.73      2.06      4.5 or less
mu_min      1.130     1.107     1.144     1 or more
==========  ========  ========  ========  ===================

A first cut of the testbench, run in plain ngspice with the corner headers of
the PDK, loaded the couplers with a stand-in for each mixer input (700 ohm to
1.5 V and 150 fF) and fed vblna from a replica with an ideal 0.5 mA source.
It read a gain of 16.49 dB and a collector current of 4.89 mA at tt, with
mu_min of 1.049. With the real mixer stages and bias block, a
``signoff sim`` run of the same testbench at tt read mu_min 1.130, a gain
of 16.87 dB and 5.07 mA.

The noise figure is taken from .noise with a noiseless 50 ohm source resistor
(``noisy=0``) and adds 4 k T0 R with T0 = 290 K, so it does not follow the corner
temperature. Before trusting it, a lone rppd was run through .noise and gave
the thermal noise of its resistance.

The stability factor mu is taken from .sp from 1 to 30 GHz, with port 2 at
outi through a 20 pF DC block and a reference of 1 kohm, so that the port loads
outi about as a probe would. Its least value falls at 30 GHz in every corner.

The greatest Vce at 2.7 V is that of Q1, 1.41 V at ff_hot (Q2 reads 1.27 V),
from the operating point of the same testbench. The least is Q1 at ss_cold,
0.89 V. These figures predate the split vcas drop. The drop now sets the
margin of Q1 and Q2 to the 1.5 V rule, as given in tacrx_bias, section 4
(LNA cascode margin), where the largest of the two at 2.7 V is 1.414 V.

4. Coil check
=============

Each coil is a series L and R with R = 2 pi f0 L / Q at f0 = 5.8 GHz and Q = 12,
and a winding capacitance estimated as 4 fF + 6 fF per nH. The values below
were checked with an AC run of tacrx_coil at 5.8 GHz and tt.

======  ========  ==============  =========  =====================
Coil    L         2 pi f0 L / Q   Q, cw = 0  Q with default cw
======  ========  ==============  =========  =====================
Lb      2.92 nH   8.87 ohm        12.00      10.99
Le      122 pH    0.37 ohm        12.00
Lt      1.2 nH    3.64 ohm        12.00      11.78
======  ========  ==============  =========  =====================

The series R also sets the DC drop of Lt, 18 mV at 5 mA, which overstates the
drop of a real coil.

5. Design failures
==================

5.1 First match missed S11
--------------------------

The first cut (Lb 2 nH, Le 120 pH, damping rppd of about 41 ohm) read
s11_db = -7.7 at tt, with an input impedance of 34.8 - j32.8 ohm at
5.775 GHz, and a gain of 13.7 dB. The hand estimate of Lb was short of the
resonance. Lb, Le and the damping resistor were then fitted together in the
testbench to 2.92 nH, 122 pH and 55 ohm.

5.2 Stability factor read near 1 with a high-impedance port
------------------------------------------------------------

With port 2 at 1 kohm, mu_min read 1.003. The tank and couplers present about
50 ohm at outi, so S22 against 1 kohm is near 1 and mu sits near 1 whatever
the margin. Unconditional stability does not depend on the reference, so the
testbench renormalises port 2 to 50 ohm before computing mu. The
renormalised value matched a run with a 50 ohm port 2 to all printed digits.

5.3 ngspice hazards met in the testbench
----------------------------------------

A ``save`` of a few nodes in the control block removed the S-parameter and
noise vectors, so the testbench saves everything (the runs are short). A
``meas`` on the .sp result inside the control block crashed ngspice 45, so
the testbench uses vector functions. ``gt`` is an operator in control
expressions and cannot name a vector.

6. Differences from the plan
============================

The plan puts the transconductance from the pad near 0.3 S and the tank
damping near 20 ohm for 16 dB. With the base-emitter capacitor the
transconductance is lower, and a 20.6 ohm damping rppd gave 9.0 dB at tt in the
same testbench. The damping resistor is therefore 55 ohm for 16.5 dB.

The plan gives the LNA input collector as 1.42 V at 2.7 V and 85 C. The
testbench reads a Vce of 1.41 V for Q1 at ff_hot, with a Nx = 4 cascode whose
higher current density adds to its Vbe.

The planted fault that writes Le ten times its value (1.22 nH) gave
s11_db = -2.7 at tt in a design run of the same testbench.
