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

2. Design failures
==================

2.1 Window shorter than its own check
-------------------------------------

The first rx runs failed in the post-processing with "record spans 5e-08 s,
the window needs 5e-08 s". With ``.options interp`` the first saved point
falls one 5 ps step after the start of saving, so a record saved from 10 ns
spans 49.995 ns. Saving now starts at 9.95 ns, and the projection takes the
last 50 ns of the record.

2.2 Divider start left to solver residue
----------------------------------------

The divider left its symmetric operating point only through numerical
residue (about 1e-13 V), and an exactly symmetric solution would have stayed
at the metastable point. Every bench that runs the core now holds the master
latch outputs apart in the operating point with ``.ic`` (vdd - 0.02 V and
vdd - 0.22 V), which the transient releases at once. The operating point then
needs gmin stepping, which converges.
