.. ---------------------------------------------------------------------------
.. tacrx_top.rst  design notes of the top cell and its benches
.. ---------------------------------------------------------------------------

==========================
tacrx top cell and benches
==========================

1. Design
=========

The top cell ``tacrx`` joins the seven leaf cells with no element between
them but estimated route capacitances (20 fF on each LNA-to-mixer route,
15 fF on each mixer-to-quad route and clock line, 30 fF on each baseband
output). The I and Q routes carry equal estimates, so the schematic sets no
I/Q imbalance of its own. The rx, supply and op benches instantiate the top
cell, feed it from ``{vdd}`` through the bench's own sources, and draw iref
(100 uA) from vdd so that power includes it.

The I quad is switched by the master latch and the Q quad by the slave. With
the tone above LO/2 the Q output leads I by 90 degrees, and below LO/2 it
lags. The first rx run at tt read the phase error as 0.01 degrees with this
convention at both ends of the LO range, so the circuit and the measurement
agree.

2. Band option
==============

The band option (5.15 to 5.35 GHz, LO 10.30 to 10.70 GHz) runs the rx
testbench with flo_mid = 10.5e9, so the tone lies 20 MHz inside the band on
the side that flips between the two LO ends (5.17 GHz at 10.30 GHz, 5.33 GHz
at 10.70 GHz). Both LO levels were run at tt, and 0.3 V open-circuit read the
lower gain and the larger phase error at both ends, so the rows
conv_gain_band_option, iq_gain_band_option, iq_phase_band_option and
power_band_option hold that level. The figures below come from
``signoff sim signoff/tacrx.toml rx --corner CORNER --samples 0 --at
flo=10.30e9,10.70e9 --at flo_mid=10.5e9 --at lo_emf=LEVEL -j 2`` on commit
1c7513d (runs band-rx-CORNER-1c7513d), the extracted core.

=======  =========  ========  =========  ==========  =========  =========
Corner   LO (GHz)   LO level  Gain       I/Q gain    I/Q phase  Power
=======  =========  ========  =========  ==========  =========  =========
tt       10.30      0.3 V     24.502 dB  0.0032 dB   0.079 deg  47.35 mW
tt       10.70      0.3 V     24.764 dB  0.0024 dB   0.059 deg  47.35 mW
tt       10.30      0.6 V     24.576 dB  0.0032 dB   0.046 deg  48.19 mW
tt       10.70      0.6 V     24.847 dB  0.0027 dB   0.028 deg  48.19 mW
ss_cold  10.30      0.3 V     26.279 dB  0.0035 dB   0.109 deg  38.40 mW
ss_cold  10.70      0.3 V     26.341 dB  0.0048 dB   0.074 deg  38.40 mW
ff_hot   10.30      0.3 V     22.468 dB  0.0025 dB   0.059 deg  59.05 mW
ff_hot   10.70      0.3 V     22.834 dB  0.0004 dB   0.038 deg  59.04 mW
=======  =========  ========  =========  ==========  =========  =========

Power is held at tt alone, and the 0.6 V level draws 0.84 mW more than the
0.3 V level of the row. The least Vce of the mixer and core devices in these
runs is 0.460 V at ff_hot and 0.535 V at ss_cold, over the floors of 0.35 V
at 85 C and 0.45 V at -40 C.

3. Design failures
==================

3.1 Window shorter than its own check
-------------------------------------

The first rx runs failed in the post-processing with "record spans 5e-08 s,
the window needs 5e-08 s". With ``.options interp`` the first saved point
falls one 5 ps step after the start of saving, so a record saved from 10 ns
spans 49.995 ns. Saving now starts at 9.95 ns, and the projection takes the
last 50 ns of the record.

3.2 Divider start left to solver residue
----------------------------------------

The divider left its symmetric operating point only through numerical
residue (about 1e-13 V), and an exactly symmetric solution would have stayed
at the metastable point. Every bench that runs the core now holds the master
latch outputs apart in the operating point with ``.ic`` (vdd - 0.02 V and
vdd - 0.22 V), which the transient releases at once. The operating point then
needs gmin stepping, which converges.

3.3 Sparse solver slowed by the control cell in the op deck
-----------------------------------------------------------

With tacrx_ctrl in the top cell, a run of the op deck at tt and 2.7 V took
48.8 s of CPU against 17.0 s without the cell, with the same 3007 time
points and 10 880 iterations (copies of runs ctrl-op-tt-307eb3a and
ctrl-op-tt-472366a, ``ngspice -b``, AMD EPYC shared with other jobs). Its
factorization took 23.6 s against 2.8 s. The sparse solver takes its pivot
order in the operating point, which needs gmin stepping in this deck, and
the order that it found with the cell in place filled the matrix far more.
At ss_cold the same deck factorized in 2.8 s. The deck now takes KLU, which
orders the matrix by its structure, and the run at tt took 14.8 s. The mean
and least Vce of all 167 HBTs read the same to the 0.1 mV of op_vce.csv as
with the sparse solver at ss_cold and at ff_hot and -40 C (README, section
3.2).
