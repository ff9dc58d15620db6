============
tacrx_bbload
============

1. Design
=========

Each baseband output is loaded by 300 ohm of rppd (16 x 18.2 um, 291 um2)
from vdd, which puts the common mode at vdd - 0.33 V with 1.1 mA a side. The
loads carry their full current, so their mismatch appears directly as offset.
At the first cut's 72 um2 they alone gave 0.84 mV of offset sigma (tacrx_core
note, section 5.1), and four times the area halves that to an estimated
0.42 mV. A 0.3 pF cap_cmim across the outputs and 0.2 pF from each output to
vdd form the filter. The filter capacitors return to vdd or sit across the
outputs, so their mismatch cannot make supply ripple differential. Some
capacitance still returns to vss: the 10 fF wire estimate of each output, the
collector-substrate capacitance of the quads and the 1 pF input of the next
stage. Ripple on vdd divides between each 300 ohm load and that capacitance,
so an imbalance dC between the two outputs turns the ripple differential by
2 pi f R dC, which is 3.8e-4 (-68 dB) for 10 fF at 20 MHz. The supply rows
measure the whole path, this one included.

2. Results
==========

The figures below come from an AC run at tt of a check deck that is not part
of the project, made on the first cut with 72 um2 loads and not repeated on
the larger ones. It drives the outputs with a differential current and loads
each with 1 pF to vss and 10 kohm across the pair, as the receiver testbench
does.

==================================  ==========
Figure                              tt
==================================  ==========
Differential load at 20 MHz         282 ohm
Differential pole                   311 MHz
Phase lag at 20 MHz                 3.7 deg
Differential load at 5.8 GHz        15.2 ohm
Differential load at 11.6 GHz       7.6 ohm
==================================  ==========

No design failure was met. The block has no testbench of its own yet.
