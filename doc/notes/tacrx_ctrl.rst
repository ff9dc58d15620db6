==========
tacrx_ctrl
==========

1. Design
=========

tacrx_ctrl decodes the enable input en and switches the receiver between
operation and power-down. It is the only cell of tacrx with MOS devices, all
of them the kit's 3.3 V sg13_hv_nmos and sg13_hv_pmos, because their gates
and drains see the full supply. Nothing in it carries RF.

en is a CMOS input at the vdd level. An rhigh resistor of 180 um pulls it to
vss, so an open pin reads as off. The input inverter (6 um over 2 um) trips
near 0.48 vdd at every corner, and two buffers make the enable line (on) and
the power-down line (off).

With en high, one hv PMOS of 600 um joins the switched bias rail vsw to vdd.
Every feed of tacrx_bias hangs from vsw: the shunt regulators of vbm, vclk and
vq, the beta helper and the vcas drop. An hv NMOS of 200 um closes the foot
under the four follower pull-downs of the core, whose own net leaves the core
as the port foot.

With en low the switch and the foot open, and seven hv NMOS holds of 10 um
pull vclk, vq, vbm, vblna, vcas, vbn and iref to vss. The core has no switch
in its rail. Its clock pairs stop because vclk is at vss, even with the LO
running, and its followers stop because their foot is open. The reference
current may stay on; the hold on iref takes it to vss, so the beta helper and
the reference device are off rather than saturated.

In power-down every HBT either carries no current or has its base at the
level of its emitter. The stacks that keep the full supply across one device
(the LNA cascode, the quads and the clock pairs) have their bases held at vss
through the holds and their emitters at vss, so they stand at BVCES rather
than BVCEO.

2. Ports
========

The ports are listed below.

=====  =========  ===========================================================
Port   Direction  Function
=====  =========  ===========================================================
en     input      enable, high = on, rhigh pull-down to vss
vsw    output     switched bias rail, vdd less 13 mV at ss_cold when on
foot   inout      return of the follower pull-downs, about 8 ohm to vss when on
vclk   inout      held at vss when off
vq     inout      held at vss when off
vbm    inout      held at vss when off
vblna  inout      held at vss when off
vcas   inout      held at vss when off
vbn    inout      held at vss when off
iref   inout      held at vss when off, the reference current flows to vss
vdd    supply
vss    ground
=====  =========  ===========================================================

3. Results
==========

The enable input was read by the ctrl testbench (ctrl.sp, a DC sweep of en
with the lines loaded, then the decode alone), run by
``signoff sim signoff/tacrx.toml ctrl`` at each corner on the cells of commit
0b7e404 (run modes-wake-0b7e404).

==================================  ======  =======  ======
Figure                              tt      ss_cold  ff_hot
==================================  ======  =======  ======
trip level of en (fraction of vdd)  0.477   0.466    0.486
pull-down current at en = vdd (uA)  4.29    2.71     7.06
decode current, en low (nA)         0.021   0.014    0.315
decode current, en high (nA)        0.009   0.003    0.464
==================================  ======  =======  ======

The power-down was read by the off testbench (off.sp, the whole receiver with
en held low from the start, the LO running at 0.6 V and the reference current
from its own supply) and the wake testbench (wake.sp, en rising at 10 ns with
a 1 ns edge, LO at rest, 1.2 us of record). The off figures come from run
modes-off-e25c756 (commit e25c756, with the LNA's cascode node capacitor of
section 4.5) and the wake-up from run modes-wake-0b7e404 (commit 0b7e404,
the same bias network). The stress runs are at 2.7 V with a 0 dBm tone at
rfin and 10 ns of record.

================================================  ======  =======  ======
Figure                                            tt      ss_cold  ff_hot
================================================  ======  =======  ======
off current, LO running (uA)                      0.0044  0.0048   0.0144
off current with the 0 dBm tone, 2.7 V (uA)       0.025   0.125    0.234
largest Vce of a device that conducts (V)         0.161   0.549    0.153
largest Vce of a device held off (V)              2.793   2.762    2.959
largest reverse Vbe (V)                           0.645   0.579    0.724
wake-up (ns)                                      89.5    112.5    70.5
================================================  ======  =======  ======

The wake-up is set by vcas and the LNA current: the vcas line charges
through the 4.4 kohm of its drop, and the LNA current follows it. The bias
lines with shunt regulators settle in 45 to 80 ns, and the reference line
in 42 to 57 ns, because iref must charge its 2.4 pF from the held level. The
devices counted as conducting at ss_cold are the followers and latch pairs,
whose emitters float up to the open foot at a few picoamps (Vbe 0.53 V at
-40 C); their Vce is 0.54 V.

The bias switch and the foot cost little in operation. The rx runs at
ss_cold read a switch drop of 12.9 mV, shunt currents of 58, 89 and 54 uA for
vbm, vclk and vq, and a least switching Vce of 0.4636 V (run
modes-rx-ss-183705c), against 0.4629 V before the cell existed (run
base-rx-ss-472366a, commit 472366a). The conversion gain at ss_cold and
11.65 GHz moved from 23.212 to 23.204 dB, and the supply power from 39.11 to
38.84 mW, because the foot's 8 ohm takes a little of the follower current.

4. Design failures
==================

4.1 Operating point with KLU
----------------------------

Failing case: every rx run at ss_cold stopped with 'Transient op failed,
timestep too small' once the cell was in the top cell (run of the rx bench
on commit 4f4b201). The inverters sent the operating point into gmin
stepping, where KLU met a singular matrix at an internal node of the PSP
model. The sparse solver found the point. Fix: the KLU decks (rx, supply,
op, div and the model's lo deck) set the decode's enabled state as a
.nodeset.

4.2 Reference device at 1.5 V in power-down
-------------------------------------------

Failing case: with the reference current on and en low, the reference
current entered vbn through the base of the beta helper, whose feed was off,
and the reference device sat at Vce 1.505 V at tt with Vbe 0.57 V (first off
run on commit b8b6a17's predecessor). Fix: a hold on vbn. That left the
helper in deep saturation at -40 C, where the off run at ss_cold could not
take its first transient step (the HBT's temperature limit received NaN,
with or without self-heating, under every solver option tried). Final fix:
the hold on iref, which sends the reference current to vss and leaves both
devices off. A shared reference generator sees its output at vss, within
the compliance of a current source.

4.3 Off current read negative
-----------------------------

Failing case: the first off runs read -0.10 uA at tt. The supply current
carries up to 2.6 uA of LO displacement current and a settling tail of the
helper and the LO couplers for some 20 ns after the LO starts. Fix: the
record and its output grid hold whole LO periods at 20 points each, and the
figure is the magnitude of the mean over the last nanosecond. At 5 ns of
record the tail leaves a few tens of nanoamps (run modes-off-0b7e404).

4.4 Power-down from the operating state
---------------------------------------

Tried and dropped: an off deck that starts with en high and falls at 1 ns
still read 14 to 39 uA of supply current after 20 ns (run
modes-offedge-b8b6a17), because the followers charge the open foot through
an ever smaller current, which falls off only as 1/t. The deck now starts in
power-down, with the decode's off state as its .nodeset; from the zero guess
the operating point in power-down failed at tt.

4.5 Cascode at 0 dBm in power-down
----------------------------------

Failing case: at ff_hot, 2.7 V and a 0 dBm tone at rfin, xq2 of the LNA
reached Vce 3.31 V while its Vbe peaked at 0.61 V. With xq1 off the input
network swings xq1's base by about 0.7 V either way, and on the negative
half xq1's collector capacitance dragged col1 to -0.61 V, so xq2 conducted
from the tank at vdd (runs modes-stress-ff-4f4b201 and modes-off-0b7e404).
Fix: 100 fF of cap_cmim from col1 to vss in the LNA, which holds xq2's
forward Vbe at 0.26 V at ff_hot, so it stands at BVCES with its base at vss.
It costs up to 0.05 dB of LNA gain and 0.04 dB of noise figure. The attempts
and their runs are in the LNA note, sections 7.11 and 9.
