.. ---------------------------------------------------------------------------
.. tacrx_supply.rst  supply ripple rejection of the receiver
.. ---------------------------------------------------------------------------

============================
tacrx supply ripple rejection
============================

1. Design
=========

The supply testbench (supply.sp) puts a 10 mV, 20 MHz ripple on vdd with the
LO running and the RF port terminated, and reads the ripple at the
differential baseband outputs by projection at exactly 20 MHz. Every block of
the receiver is differential or returns its AC ground to vdd, so a matched
receiver rejects the ripple to the numerical floor of the run (about 87 dB
at tt). What remains under mismatch is set by how far one path of a block
differs from its twin.

2. Results
==========

The rows below were run by ``signoff sim signoff/tacrx.toml supply --corner tt``
with 10 samples (seeds 1 to 10). The figure is the worse of I and Q for the
worst sample.

=======================  ========  ================  =================  ===============
Row                      LO level  Worst sample      Run                Deck
=======================  ========  ================  =================  ===============
psrr_mismatch            0.6 V     47.3 dB           CI-f83e088         gear, 2 ps
psrr_mismatch_lo_low     0.3 V     44.7 dB, no. 7    working tree of    gear, 2 ps
                                                     commit ace0aaa
psrr_mismatch_lo_low     0.3 V     ROW2 dB, no. 7    commit 6eb22a7     trapezoidal,
                                                                        4 ps
=======================  ========  ================  =================  ===============

The nominal rows read 92.9 dB (psrr) and 92.0 dB (psrr_lo_low) in run
CI-f83e088 and 87 dB on the present deck. Near 1 uV of output ripple these
figures read the integration error of the run rather than the circuit.

3. Path under mismatch
======================

The path was found by runs in which the mismatch of one group of devices
was left on and every other kit device of the receiver had its instance
parameter mm_ok set to 0 (npn13G2, rppd, rsil and cap_cmim all have it). The
variants were made in scratch copies of the sample runs of
psrr_mismatch_lo_low (0.3 V LO, tt, seeds 1 to 10, 10 ns settling,
trapezoidal 4 ps steps) and run with the same ngspice set-up as
``signoff sim``. A device with mm_ok = 0 draws no number, so each variant is a
new draw of the devices left on and not a part of the sample of the same
seed. The groups are therefore compared by their spread over the 10 seeds.

======================================  ===========  ===========  ==========
Mismatch left on                        Worst (dB)   Best (dB)    Worst seed
======================================  ===========  ===========  ==========
every device (the row)                  44.9         53.2         7
tacrx_core, every device                46.2         57.5         5
the 32 quad HBTs of tacrx_core alone    43.9         54.2         4
tacrx_core without the quad HBTs        67.8         87.4         3
every block but tacrx_core              73.2         89.3         3
======================================  ===========  ===========  ==========

A run of seed 7 with each block alone confirmed the order: tacrx_core alone
gave 53.2 dB, tacrx_bbload 79.1 dB, tacrx_mixgm 80.5 dB and tacrx_bias,
tacrx_lna and tacrx_loin over 90 dB.

The ripple under mismatch is therefore carried by the switching quads. vdd
moves the quad collectors through the baseband loads and the quad bases
through vq and the LO followers, and a quad whose four devices differ in
area steers the mixer current unevenly as those levels move, so part of the
common-mode ripple leaves as a differential current. The same quad mismatch
sets the baseband offset, and a change of the quads moves both figures. The
runs did not separate the collector path from the base path.

The weaker LO level costs about 2.5 dB against 0.6 V, because the quads
switch more slowly and spend longer in the region where their mismatch
counts. The worst sample keeps 4.7 dB over the 40 dB limit.
