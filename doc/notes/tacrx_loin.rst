==========
tacrx_loin
==========

1. Design
=========

The LO input brings the differential LO from its pads to the clock bases of
the switching core. Each side has a pad of 100 fF (estimate), a 2 pF cap_cmim
coupler (7 ohm at 11.5 GHz) and a 50 ohm rppd termination to vclk, which sets
the clock common mode. A 50 ohm source then sees a nearly matched load, and the
nominal drive of 0.6 V open-circuit reaches the clock bases at about 0.28 V
peak per side. A 1 pF cap_cmim decouples vclk at the centre of the
termination, so any common-mode LO closes locally.

2. Ports
========

The ports are listed below.

==========  ==================================================================
Port        Bias
==========  ==================================================================
lop, lon    LO inputs, 50 ohm to vclk through 2 pF, no DC path
clkp, clkn  clock outputs at vclk, loaded by the core's clock pairs
vclk        clock common mode from tacrx_bias, about 2.5 uA of base current
vss         ground and substrate
==========  ==================================================================

3. Results
==========

In the divider testbench (div.sp) at 11.65 GHz and lo_emf = 0.6, the clock
bases carry 0.56 V differential peak at tt, 0.58 V at ss_cold and 0.54 V at
ff_hot. The block draws only the clock base current. The
earlier form of the bench, which fed vclk through 500 ohm, read a drop that puts
it near 2.5 uA at tt, against the 0.1 mA of the plan. No design failure was met.
