==========
tacrx_wake
==========

1. Design
=========

When en rises, tacrx_ctrl closes the bias switch and the follower foot and
releases the holds on the bias lines, and the divider starts with the LO
already running. In power-down the core carries no current, so its latches
rest at their loads with both outputs at vdd and no state is kept. The div
and rx decks hold the master latch split by an initial condition, which a
start from power-down cannot use, because the split decays within
picoseconds once the core is off. An exactly symmetric divider would then
start on round-off or not at all. The wake-up decks therefore hold no split,
and the static imbalance that starts the divider comes from the kit's
mismatch models, under fixed seeds.

signoff draws mismatch at any corner. ``signoff sim`` with ``--corner``
replaces the corners of every row, including the nameless row of a bench
with no row of its own, and its header then loads the kit's mismatch
sections of that corner (``hbt_wcs_mismatch``, ``res_wcs_mismatch``,
``cap_wcs_mismatch`` and ``mos_ss_mismatch`` at ss_cold, the bcs and ff
sections at ff_hot). ``--samples`` takes 0 or at least 2, so every point
runs as two samples, with seeds 1 and 2 under the default ``--seed 0``. The
kit draws in netlist order, and the rx and rx_wake decks instantiate the
receiver in the same order, so sample N of each is the same circuit.

2. Benches
==========

The two decks and the target that runs them are listed below. Neither deck
has a row, so CI never runs them.

==============  ================================================================
Item            Contents
==============  ================================================================
wake_div.sp     the div deck's circuit (core, LO input, bias, both mixer stages,
                the LNA as their load, baseband loads) with tacrx_ctrl and no
                latch split. The LO runs from t = 0, and en rises at 5 ns with
                a 1 ns edge through 100 ohm. The record runs 120 ns past en
                (tsettle), and a count window of 30 ns (twin) follows.
rx_wake.sp      the rx deck's circuit and stimulus with en low in the operating
                point, rising at 2 ns with a 1 ns edge through 100 ohm. The
                record ends 5 ns after the gain window.
make wake       wake_div at ss_cold with the LO at 11.70 GHz and at ff_hot at
                10.30 GHz, at both LO levels, then rx and rx_wake at tt,
                11.45 GHz and 0.6 V, each under samples 1 and 2, and a list of
                the figures
==============  ================================================================

The figures of wake_div are measured in the deck. start_ns runs from en
crossing half the supply to the first time the master output reaches 0.1 V
differential, counted from t = 0, so an output that moved before en would
read negative. full_ns runs to the first time the output reaches 90 % of the
lesser peak of the count window. The ratio counts rising crossings over the
count window, from the first to the last, as the div deck does, and
swing_mv and core_ma are taken over the same window. rx_wake's figures come
from ``python3 -m tacrx.measure rx_wake``, which finds en's crossing of half
the supply in the record and takes the rx figures over the 50 ns that end
1 us after it (the deck's tgain).

Both decks keep the step of the deck they come from (30 steps an LO period
with KLU for wake_div, 3 ps with the trapezoidal rule, KLU and reltol 1e-3
for rx_wake).

3. Results
==========

3.1 Divider
-----------

Every divider run below was made with ``signoff sim signoff/tacrx.toml
wake_div --corner CORNER --samples 2 --at flo=FLO --at lo_emf=LEVEL -j 2``
on the extracted core, with the run folder named in the table.

The table gives both samples of each run. The ratio is printed to six
digits, against the 1.9999 to 2.0001 of the divider rows.

=======  =========  ======  ======  =======  ========  =======  ========  =======  ======================
Corner   flo (GHz)  lo_emf  Sample  Ratio    start_ns  full_ns  swing_mv  core_ma  Run
=======  =========  ======  ======  =======  ========  =======  ========  =======  ======================
ss_cold  11.70      0.3     1       2        33.55     53.56    243.5     6.38     wake-div-ss-3362d2b
ss_cold  11.70      0.3     2       2        33.21     51.76    241.6     6.34     wake-div-ss-3362d2b
ss_cold  11.70      0.6     1       2        28.17     52.27    287.1     6.71     wake-div-ss-06-6904e0c
ss_cold  11.70      0.6     2       1.99999  28.00     50.56    285.2     6.68     wake-div-ss-06-6904e0c
ff_hot   10.30      0.3     1       2.00001  15.94     22.35    244.6     9.01     wake-div-ff-03-6904e0c
ff_hot   10.30      0.3     2       2        15.95     22.16    241.8     8.96     wake-div-ff-03-6904e0c
ff_hot   10.30      0.6     1       2        13.81     21.96    293.5     9.36     wake-div-ff-06-6904e0c
ff_hot   10.30      0.6     2       2        13.91     21.67    291.0     9.31     wake-div-ff-06-6904e0c
=======  =========  ======  ======  =======  ========  =======  ========  =======  ======================

Run wake-div-ss-3362d2b was made on commit 3362d2b and the others on commit
6904e0c, whose wake_div deck, cells and layout are the same. The divider
divides by 2 in every run, with the count window from 125 to 155 ns. At
ss_cold the master output reaches 0.1 V about 33 ns after en at 0.3 V LO and
28 ns at 0.6 V, and its full swing 51 to 54 ns after en, well inside the
98.5 ns that the wake deck reads for the bias lines at ss_cold (run
m-wake-ss, commit 30e9d14). At ff_hot it
starts after 14 to 16 ns. The two samples differ by at most 0.34 ns in the
start and 1.8 ns in full_ns, so the start is set by the bias current coming
up rather than by the size of the imbalance.

A run without mismatch (``--samples 0``) at ff_hot, 10.30 GHz and 0.3 V
(run wake-div-ff-nominal-6904e0c, commit 6904e0c) also started, after
16.14 ns, with full swing after 22.45 ns and a ratio of 2. The extracted core
is therefore not exactly symmetric, and its own parasitic imbalance is enough
to start the divider. The samples show that the kit's mismatch does not stop
it or move the start by more than 0.2 ns there. No run without mismatch was
made at ss_cold.

3.2 Chain
---------

The chain ran as ``signoff sim signoff/tacrx.toml rx rx_wake --corner tt
--samples 2 --at flo=11.45e9 --at flo_mid=11.55e9 --at lo_emf=0.6 -j 2`` on
commit 6904e0c (run wake-rx-tt-6904e0c), with the -50 dBm tone at
5.745 GHz. The rx deck runs with en high from before the run and the latch
split of its operating point, the rx_wake deck from power-down, and each
sample is the same circuit in both decks. The table gives the worse of the
I and Q gains (gain_db), and the I/Q phase error beside it.

=======  =================  ================  ==========  ==============  ================
Sample   rx gain_db         rx_wake gain_db   Difference  rx iq_phase     rx_wake iq_phase
=======  =================  ================  ==========  ==============  ================
none     22.3301 dB         (not run)
1        22.4379 dB         22.4404 dB        +0.0025 dB  0.182 deg       0.177 deg
2        22.2266 dB         22.2251 dB        -0.0015 dB  1.003 deg       1.001 deg
=======  =================  ================  ==========  ==============  ================

In run wake-rx-tt-6904e0c, 1 us after en crossed half the supply (at
2.503 ns), the gain of each sample is within 0.003 dB of its steady gain, and
its phase error within 0.006 degrees. The supply power and the LNA current
read the same as the rx deck's to 0.001 mW and 0.0001 mA. The nominal rx
run reads 22.33 dB at 11.45 GHz and 0.6 V on this branch, where run
CI-e6041da read 22.25 dB for conv_gain at tt over both ends of the LO range
on the receiver before its power-down.

A shorter run of rx_wake with the gain window ending 100 ns after en
(``--at tgain=100n``, run probe-rxwake-tt-36d3896, commit 36d3896) read
22.19 dB for sample 1 and 22.14 dB for sample 2, 0.25 and 0.09 dB under
their steady gains, with the LNA current at 4.92 and 4.89 mA against 5.30
and 5.26 mA. At 100 ns the bias is still coming up, as the wake deck's
83 ns at tt, set by vcas and the LNA current (run m-wake-tt, commit
30e9d14), implies.

3.3 The final power-down circuit
---------------------------------

The runs above were made before tacrx_ctrl held iref and vbn and before its
holds were widened to 10 um; vbn then stayed biased in power-down. The whole
``make wake JOBS=3`` ran again on commit c2408c7, whose cells are those of
the CI build, in 89.5 CPU-minutes of user time and 44 min 28 s of wall time
(AMD EPYC, 8 cores shared with other jobs). Every divider run divided by 2.
The later start comes from the reference line, which now charges from vss
once en rises.

=======  =========  ======  ======  =======  ========  =======  =========================
Corner   flo (GHz)  lo_emf  Sample  Ratio    start_ns  full_ns  Run
=======  =========  ======  ======  =======  ========  =======  =========================
ss_cold  11.70      0.3     1       2        54.24     72.70    wake-div-ss-03-c2408c7
ss_cold  11.70      0.3     2       2        53.30     73.30    wake-div-ss-03-c2408c7
ss_cold  11.70      0.6     1       2        49.28     71.67    wake-div-ss-06-c2408c7
ss_cold  11.70      0.6     2       2        48.34     72.44    wake-div-ss-06-c2408c7
ff_hot   10.30      0.3     1       2        35.65     41.86    wake-div-ff-03-c2408c7
ff_hot   10.30      0.3     2       2        34.88     41.67    wake-div-ff-03-c2408c7
ff_hot   10.30      0.6     1       2        33.42     41.38    wake-div-ff-06-c2408c7
ff_hot   10.30      0.6     2       2        32.65     41.18    wake-div-ff-06-c2408c7
=======  =========  ======  ======  =======  ========  =======  =========================

The chain at tt (run wake-rx-tt-c2408c7) read a gain 1 us after en of
22.5244 dB and 22.2754 dB for samples 1 and 2, against 22.5255 dB and
22.2791 dB in the steady rx runs of the same samples, so the gain is within
0.004 dB of its final value. The post-processing of the run used the
measurement code of commit fec702f, because at c2408c7 the chain figures
also asked for the bias switch's vectors, which the rx_wake deck does not
save; the simulations are those of c2408c7.

4. Run time
===========

Every time below was taken on an AMD EPYC with 8 cores, shared with other
jobs. The CPU time of each sim is from ``/usr/bin/time`` (user and system)
around it, and the time of each run is the wall time between its deck and
its log. A run is one ngspice thread, and the run times of each sim add up
to its CPU time within 5 s.

===========================  ====  ==============  =========================================
Run                          Runs  CPU of the sim  Each run
===========================  ====  ==============  =========================================
wake-div-ss-3362d2b          2     737.0 s         374 s and 368 s
wake-div-ss-06-6904e0c       2     582.5 s         291 s and 288 s
wake-div-ff-03-6904e0c       2     357.4 s         179 s and 174 s
wake-div-ff-06-6904e0c       2     350.9 s         173 s and 175 s
wake-div-ff-nominal-6904e0c  1     208.9 s         208 s
wake-rx-tt-6904e0c           5     3092.1 s        rx 93 to 106 s, rx_wake 1405 s and 1390 s
probe-rxwake-tt-36d3896      2     349.4 s         172 s and 181 s
===========================  ====  ==============  =========================================

A whole ``make wake`` on this machine therefore takes about 1.4 CPU-hours
(the four divider sims and the chain sim above), most of it in the two
rx_wake runs. The target was not run end to end. Its sims were run one at a
time with the commands it holds, and its last step, which lists the figures
and fails on a run that printed none, was run alone with
``WAKE_COMMIT=6904e0c``, where it listed every figure, and with a commit
that has no folders, where it failed. No existing deck was changed.

5. Failures met
===============

The first wake_div runs at ss_cold (run wake-div-ss-eb1d068, commit
eb1d068, 11.70 GHz and 0.3 V) stopped at once with "timestep too small" at
the initial timepoint, on xbias.xqref in sample 1 and on the LNA's xq2 in
sample 2. Both devices carry no current in power-down, and at -40 C the
kit's HBT with self-heating stalls there. ngspice takes a tenth of the
print step as its first step, which was 0.29 ps with the print step equal
to the 2.85 ps maximum step. Scratch runs 15 ns long in folders
probe-wakediv-ss-gear and probe-wakediv-ss-nom, most of them without
mismatch, failed in the same way with gear, without KLU, with rshunt of
1 Gohm, with gmin of 1e-15, without the deck's .nodeset and with the LO at
rest, and ran through with a 100 ps print step. The deck now
prints at 100 ps (a first step of 10 ps) and keeps 1/(30 flo) as its
maximum step, and every later run started. The wake deck, with its 500 ps
maximum step, never met this.
