==========
tacrx_bias
==========

1. Design
=========

The bias block builds every bias line of tacrx from the 100 uA reference
current that the bench sources into the iref pin. It uses npn13G2, rppd, rsil
and cap_cmim only. Every line is decoupled by a cap_cmim of 2.4 pF.

The reference device carries iref and sets the tail mirror line vbn through a
beta helper, so the eight tail bases of the two mixers do not load iref. The
reference emitter resistor and the 145 ohm tail-unit resistor are both rsil.
The Vbe gap between 100 uA and 0.55 mA is PTAT, and the +3100 ppm/K of rsil
nearly cancels it, so the unit current stays within 4 % from -40 to 85 C and
does not depend on vdd. Copies of the reference with a longer rsil resistor
sink the 57 uA offset currents.

vbm, vclk and vq are shunt regulators fed from vdd through an rppd. Each holds
its line at Vbe plus an offset current times an rppd, so the line follows Vbe
and moves with the rppd corner. vbm and vq stack a diode over the shunt device
and vclk has a collector resistor, which keeps every shunt Vce under 1.3 V at
2.7 V.

The LNA replica (Nx=1, base fed through 50 kohm) is fed from vbm through
1.17 kohm. Its current is the vbm offset over that resistor, in which the Vbe
terms cancel, so it depends on vdd only through the shunt current of the vbm
regulator. vcas is vdd less 110 uA through 2.55 kohm of rppd and 1.82 kohm of
rsil in series (section 4 gives the reason for the split). Its sink is a
reference copy under a cascode whose base is vq, which keeps both Vce between
0.54 V and 1.2 V.

2. Ports
========

The ports and the bias that each one supplies are listed below.

======  ============================================  =====================
Port    Level                                         Drive
======  ============================================  =====================
iref    1.70 V at tt, takes 100 uA                    input
vbn     Vbe(100 uA) + 143 mV, 0.93 V at tt            follower, 50 uA floor
vblna   replica Vbe at 0.5 mA, 0.88 V at tt           about 140 ohm
vcas    vdd - 0.48 V                                  4.3 kohm
vbm     1.49 V at tt                                  about 130 ohm
vq      2.03 V at tt                                  about 160 ohm
vclk    1.33 V at tt                                  about 270 ohm
======  ============================================  =====================

The drive of the regulated lines is the DC output resistance from a 20 uA load
step at tt in a check deck that is not part of the project. The vq regulator
has 35 uA of shunt current left at ss_cold, so its load must
stay under about 75 uA at 2.3 V and -40 C.

3. Results
==========

The figures below were printed by the bias testbench (bias.sp, run by
``signoff sim signoff/tacrx.toml bias`` at each corner on commit 8195bbf), with
each line loaded at its planned current and eight tail units on vbn. They are taken at
the end of an 80 ns transient that starts with a 200 ps vdd edge, and they
agree with the operating point within 1 mV at every corner.

=====================  ======  =======  ======
Figure                 tt      ss_cold  ff_hot
=====================  ======  =======  ======
vbn_v (V)              0.930   0.987    0.866
vblna_v (V)            0.879   0.939    0.813
vcas_v (V)             2.020   1.819    2.236
vbm_v (V)              1.486   1.559    1.400
vq_v (V)               2.025   2.124    1.907
vclk_v (V)             1.334   1.426    1.246
ibias_ma (mA)          1.81    1.17     2.60
unit_ma (mA)           0.552   0.554    0.531
replica_ma (mA)        0.514   0.479    0.553
vbn_overshoot_pct      0.10    0.09     0.36
=====================  ======  =======  ======

ibias_ma includes iref and the 0.12 mA of bench loads. vbn_overshoot_pct is
the overshoot of vbn after a 10 % step of iref, and shows the helper loop to
be well damped.

The same bench with the tt models at 2.3, 2.5 and 2.7 V gives a replica current
of 0.498, 0.514 and 0.525 mA, so the LNA current spreads by 5.4 % over the
supply range. At ss_cold it spreads by 6.8 % (0.479 to 0.511 mA) and at ff_hot
by 5.0 % (0.527 to 0.553 mA). The unit current changes by less than 0.1 % over
the supply range.

An operating point at 2.7 V at each of the three corners gives a largest bias
Vce of 1.37 V (beta helper, ff_hot). The least Vce at -40 C is 0.54 V (vcas
cascode at 2.3 V).

4. LNA cascode margin
=====================

The tank of the LNA sits within 20 mV of vdd and the emitter of xq1 near
0 V, so at 2.7 V the two devices of the cascode share nearly the whole
supply. xq2 takes the vcas drop plus its own Vbe (about 0.83 V at ff_hot to
0.95 V at ss_cold, at 1.25 mA per Nx), and xq1 takes the rest. Both stay
80 mV under the 1.5 V rule only while the drop plus that Vbe lies between
1.28 V and 1.44 V, a window of 160 mV. The Vbe alone moves by about 120 mV
over the corners, falling with temperature.

A drop made of rppd alone moved the wrong way: 10 % smaller at the fast
passive corner (hot) and 10 % larger at the slow one (cold), so xq1 read
1.448 V at ff_hot and xq2 1.430 V at ss_cold. The drop is now split between
rppd (0.27 V at tt) and rsil (0.21 V at tt). The rsil part rises by 3100 ppm/K
and follows Vbe down in temperature, and the rppd part limits the spread
between the passive corners, which is 10 % for rppd and 14 % for rsil. The
split and the total were set so that the two bounds of the window bind
equally: xq2 at ss_cold and xq1 at ff_hot and at fast devices with fast
passives at -40 C.

The figures below are the largest mean Vce of xq1 and xq2, printed in the
op_vce.csv of the op testbench at 2.7 V. The rppd columns come from
``signoff sim`` of op on commit ace0aaa, the split columns from
``signoff sim signoff/tacrx.toml lna op --corner tt,ss_cold,ff_hot`` on
commit f9b5f14 and, for the crossing, from ``make crossings`` on commit
6eb22a7 (the crossing with the rppd drop ran from the same configuration
on the cells of ace0aaa).

======================================  ===========  ===========  ===========  ===========
Corner at 2.7 V                         xq1, rppd    xq2, rppd    xq1, split   xq2, split
======================================  ===========  ===========  ===========  ===========
tt, 27 C                                1.350        1.330        1.332        1.348
ss_cold (slow, slow passives, -40 C)    1.251        1.430        1.267        1.414
ff_hot (fast, fast passives, 85 C)      1.448        1.229        1.413        1.265
fast devices, fast passives, -40 C      1.384        1.293        1.407        1.271
======================================  ===========  ===========  ===========  ===========

The least margin is 86 mV (xq2 at ss_cold). Slow devices at 2.7 V and -40 C
with slow passives are the ss_cold row. No other HBT of the receiver comes
within 130 mV of 1.5 V at these corners; the next is the beta helper of the
bias block at 1.366 V at ff_hot. The LNA current moves by less than 0.15 mA,
its gain and noise figure by less than 0.03 dB and S11 by less than 0.12 dB
(lna testbench at tt, ss_cold and ff_hot, before and after).

5. Departures from the plan
===========================

The bias block draws 1.81 mA at tt against the planned 1.5 mA. The vbm
regulator must still deliver the 0.5 mA replica current at ss_cold with only
0.74 V across its feed resistor, so at tt its feed carries 0.92 mA.

vbm is 1.49 V at tt rather than 1.50 V. The mixer pair devices run at 0.275 mA
an instance, where Vbe is about 60 mV under its 1 mA value, so vbm = 1.50 V put
the pair emitters at 0.70 V.

The offsets are rppd drops and follow its corner. vq reaches 1.91 V at ff_hot
against the planned 1.97 V. The vcas drop is 0.48 V at ss_cold and 0.46 V at
ff_hot.

6. Design failures
==================

The failures met during design are listed below with their cause and fix.

=====================================  ======================================  =====================================
Failure                                Cause                                   Fix
=====================================  ======================================  =====================================
Tail unit at 0.461 mA, not 0.55 mA     The Vbe gap from 100 uA to 0.55 mA      Reference resistor set by simulation,
                                       includes the series base and emitter    1.43 kohm instead of 1.24 kohm
                                       drops, well above Vt ln 5.5
Reference Vce 1.70 V at -40 C          Collector sat on the iref pin at        5 kohm in the reference collector
                                       vbn + Vbe of the helper
vbn overshoot 18 % on a 10 % iref      0.6 pF at the reference node left the   2.4 pF at the reference node, now
step                                   helper loop poles too close             0.1 % overshoot
vclk shunt Vce 1.44 V at 2.7 V         Shunt device collector on the line      2 kohm collector resistor, Vce
and -40 C                                                                      1.16 V
LNA xq1 Vce 1.448 V at ff_hot and      rppd drop of vcas shrank at the fast    Drop split between rppd and rsil,
2.7 V, 52 mV under the rule            passive corner while Vbe fell hot       86 mV margin at every 2.7 V corner
=====================================  ======================================  =====================================
