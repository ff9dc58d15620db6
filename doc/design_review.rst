.. ---------------------------------------------------------------------------
.. design_review.rst  review of the tacrx plan and its coverage
.. ---------------------------------------------------------------------------

===================================
tacrx design review
===================================

1. Scope
========

The plan of tacrx was reviewed before design against the specification,
by reading and hand calculation only. Each finding was worked through a
concrete case at the worst corner. The table in section 2 gives the case,
its severity, the change made to the plan and the bench, test or run that
now covers it. No limit of the specification was eased by any fix.

2. Findings
===========

The findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt a matched LNA gives about 0.3 S from the pad. Into an
       undamped Q = 12 tank the LNA gain is 35 to 47 dB, so a -40 dBm
       tone drives the mixer pairs 1 to 7 dB into compression.
     - serious
     - Load tank de-Q'd by a shunt rppd to about 20 ohm (16 dB planned),
       rx tone at -50 dBm.
     - lna bench prints ``gain_db``; rows ``function_tt`` and
       ``conv_gain``; ``make compression`` runs rx at 10 dB more drive.
   * - 2
     - At ss_cold the quad emitters fall to vq - Vbe + Vt ln 2 at every
       LO crossing, leaving the mixer pair 0.33 V against a 0.45 V floor.
       The latch tail node had the same slip.
     - serious
     - Trough levels tabulated, vq = Vbe + 1.15 V, mixer tail
       degeneration at most 0.08 V, latch tails are resistors.
     - rx bench prints ``vce_min_v`` (least Vce of the mixer and core
       devices over the window) at every corner. The device tables show
       fT within 10 % of its 1 V value down to Vce = 0.35 V at 1 mA.
   * - 3
     - Every bench port returns to vss, so without a DC block at rfin the
       LNA base sits near 10 mV and the LNA is off.
     - serious
     - Series cap_cmim at rfin, part of the input match; base bias
       through a resistor.
     - lna and rx benches print the LNA collector current; row ``s11``.
   * - 4
     - A 30 ns chain run holds a fifth of a 20 MHz period, so the model
       cannot compare its gain with the transistors.
     - serious
     - The model chain uses the rx stimulus and window in its nominal
       runs; mismatch samples run the block runs alone.
     - Row ``model_agreement``: in each nominal corner run the model
       bench runs ``benches/rx.sp`` unchanged at both LO ends on the
       extracted core and compares the gain of each path (0.21 dB worst,
       run ds-859aeed); fault ``q_mixer_input``.
   * - 5
     - At flo = 11.65 GHz the tone lies below LO/2, so a fixed "Q lags
       I" expectation reads 180 degrees. Swapped lop and lon cannot be
       seen at all.
     - serious
     - Expected sign from the side of LO/2 and from the latch that drives
       the I quad. Only I/Q exchange and an inverted quad LO or output
       pair are claimed as caught.
     - ``tests/test_measure.py``: tones on both sides of LO/2, exchanged
       I and Q, inverted Q pair; rows ``iq_phase`` at both LO ends.
   * - 6
     - The 50 ns window holds 287.25 or 290.25 RF periods, so an FFT bin
       reads the pad amplitude 0.91 dB low and the gain 0.91 dB high.
     - serious
     - Every amplitude and phase is a least-squares projection onto
       cosine, sine and DC at exactly its own frequency.
     - ``tests/test_measure.py``: a tone of 287.25 periods read within
       0.01 dB.
   * - 7
     - At ff_hot and 2.7 V, an NPN sink under the vcas drop, a Vbe
       multiplier at vq and a beta helper on vdd each exceed 1.5 V.
     - serious
     - The 1.5 V rule covers the bias block, no Vbe multiplier above
       1.4 V, the vcas sink degenerated or stacked, beta helpers with
       collector resistors.
     - op bench: every HBT listed from the netlist by
       ``tacrx/measure.py``, row ``hbt_vce`` at every corner at 2.7 V.
   * - 8
     - A divider just outside its lock range slips every 20 ns or so and
       passes a 6 ns run with 1.999 to 2.001 bounds.
     - serious
     - Start from a real LO edge, judge after 3 ns over 30 ns, bounds
       1.9999 to 2.0001.
     - div bench, row ``divider_range`` at every corner.
   * - 9
     - At ss_cold with 0.6 V open-circuit LO per side, the clock pair Vce
       falls to 0.29 to 0.44 V.
     - serious
     - Nominal LO is 0.6 V open-circuit into the on-chip 50 ohm
       termination (0.3 V peak at the clock bases), and the divider must
       also divide at 0.3 V open-circuit.
     - Row ``divider_range`` with ``lo_emf`` 0.3 and 0.6.
   * - 10
     - The kit draws 10 % of emitter area per HBT instance whatever its
       Nx, so the clock pairs alone give 1.7 to 2.8 degrees at three
       sigma.
     - serious
     - Every matching-critical device is at least four repeated
       instances, mixer load and degeneration resistors at least 50 um2,
       I/Q budget redone at 10 % per instance.
     - Rows ``iq_gain_mismatch`` and ``iq_phase_mismatch`` (10 samples).
   * - 11
     - By the plan's own rates the sign-off run took 375 to 550
       CPU-minutes, over the CI limit on a 2-core machine.
     - serious
     - 10 ns settling, rx mismatch rows at the top of the band only,
       long transients timed in the first build, whole run under 180
       CPU-minutes.
     - CPU and wall times of rx, supply and the whole run recorded in the
       README.
   * - 12
     - The core's kind-analog configuration has no locked limits file of
       its own name.
     - none
     - No change: the lock check passes a configuration that includes
       the locked corners file. The core's own limits are locked with
       the layout work.
     - ``signoff/tacrx_core.limits.toml``, locked and included by
       ``signoff/tacrx_core.toml``, whose lock check passes.

3. Second review
================

A second reading of the plan against the specification found the case
below. It was checked by simulation and kept as rows of the project's own
configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - "300 mV peak per side from 50 ohm" may mean 0.3 V open-circuit.
       Gain, I/Q and supply rows ran at 0.6 V only, while the latch tails
       are resistors, so latch current, quad drive and clock-edge slope
       all fall with the weaker drive and the clock-pair share of the
       phase budget doubles.
     - serious
     - Own rows run conversion gain, I/Q gain and phase (nominal and
       under mismatch at the top of the band) and supply rejection at
       0.3 V open-circuit. The locked rows keep 0.6 V.
     - Rows ``conv_gain_lo_low``, ``iq_gain_lo_low``,
       ``iq_phase_lo_low``, ``iq_gain_mismatch_lo_low``,
       ``iq_phase_mismatch_lo_low`` and ``psrr_lo_low`` in
       ``signoff/tacrx.toml``.

4. Review of the first build
============================

The first build was reviewed against the specification and the plan after
run CI-f83e088. Each case below was worked through by simulation on the
schematic, and the fix is kept as a row, a run or a test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Supply rejection under mismatch ran at 0.6 V LO only, while at
       0.3 V it ran nominal only (88.9 dB) and mismatch limits it. Seed 7
       at 0.3 V read 44.7 dB against 47.3 dB at 0.6 V.
     - moderate
     - Own row at 0.3 V with 10 samples. Runs with mismatch left on in one
       group of devices at a time name the switching quads as the path
       (43.9 dB worst with the quads alone, 67.8 dB with the rest of the
       core, 73.2 dB with every other block). No circuit change: the
       worst sample keeps more than 4 dB of margin.
     - Row ``psrr_mismatch_lo_low`` (46.3 dB worst on commit 6eb22a7);
       supply note.
   * - 15
     - The LNA input device xq1 read Vce = 1.448 V at ff_hot and 2.7 V,
       52 mV under the 1.5 V rule, and the cascode xq2 1.430 V at
       ss_cold. The rppd drop of vcas shrinks at the fast passive corner
       while Vbe falls with temperature.
     - serious
     - vcas drop split between rppd and rsil, so it rises with
       temperature. The largest of xq1 and xq2 is now 1.414 V, 86 mV
       under the rule, at every corner and 2.7 V crossing. LNA gain and
       NF move by less than 0.03 dB, S11 by less than 0.15 dB, mu by
       less than 0.001.
     - Row ``hbt_vce``; op at the 2.7 V crossings in
       ``crossings/tacrx_crossings.toml``; bias note.
   * - 16
     - The sign-off run was over its CI budget before any extraction. An
       rx run took 62 CPU-seconds and saved every node (75.8 MB a run,
       2.4 GB in a CI run), and gear held the step at 2 ps.
     - moderate
     - Trapezoidal steps of at most 3 ps in rx and 4 ps in supply (gear
       at 4 ps read the gain 0.051 dB low, trapezoidal at 4 ps the I/Q
       phase at ff_hot 0.19 degrees high), 5 ns of settling in rx, and rx
       saves only the 45 vectors that ``tacrx/measure.py`` reads, with the
       mixer and core terminals named by net. The Vce measurement fails
       and names every terminal net that the raw file lacks. rx now takes
       41 s and supply 47 to 51 s against 62 to 65 s.
     - Checks against 1 ps runs and the run-time table in the README;
       ``tests/test_measure.py`` (unsaved net, terminal nets, worst of
       two devices in both orders).
   * - 17
     - The divider deck said that the divider starts from the residue of
       the operating point, while it sets ``.ic``. The 200 mV that
       ``.ic`` holds would also hide a divider that cannot leave a small
       split.
     - minor
     - Comment says what the deck does. A ``split`` parameter sets the
       ``.ic``, and the deck prints the start time in LO periods from a
       ``meas`` that fails when the master output never reaches 0.1 V.
       From 1 mV the divider starts within 0.62 LO periods (ss_cold).
     - Rows ``divider_start_split`` and ``divider_range_split`` (0.3 V
       LO, both LO ends). A copy of the deck whose threshold cannot be
       reached voided its run in ``signoff sim``.
   * - 18
     - ``make sim``, the command for the main job, ran 24 rx transients
       with mismatch and took 12 minutes.
     - minor
     - ``make sim`` runs the nominal receiver at tt at both LO ends
       (41 s of wall time), and ``make mismatch`` runs the rows under
       mismatch.
     - README, section 2.
   * - 19
     - The crossings of the ranges (slow devices with fast passives, fast
       devices with slow passives, slow and fast devices at 2.7 V and
       -40 C, slow devices at 2.3 V and 85 C) had not been run.
     - moderate
     - Each block's shortest bench ran once at each crossing. Every row
       was met; the nearest are the conversion gain of slow devices at
       2.3 V and 85 C (22.7 dB) and S11 of fast devices at 2.7 V and
       -40 C (-13.7 dB). The crossing that the vcas drop depends on is
       kept in CI.
     - ``make crossings``; crossings note; row ``hbt_vce_fast_cold``.
   * - 20
     - The baseband offset missed its stretch limit (sigma 3.65 mV on I
       and 2.48 mV on Q against 1 mV). The quad LO lines swung only
       0.15 V differential peak, so a quad Vbe mismatch moved each LO
       crossing and gave mV-level DC across the loads.
     - moderate
     - Runs with mismatch left on in one block at a time named the quads
       (1.68 and 3.01 mV alone) and the baseband load resistors (0.88 and
       0.80 mV). Three attempts were kept: load resistors of four times
       the area, a stronger quad drive (186 ohm latch loads, 600 fF
       couplers, 0.25 V at the quad bases) and eight quad devices a side.
       The schematic then read 0.54 and 0.97 mV. The data pair keeps
       0.38 V at ff_hot against its 0.35 V floor.
     - Rows ``offset_i`` and ``offset_q`` (stretch); rx ``vce_min_v`` at
       every corner; core note, section 5.
   * - 21
     - On the first drawn core, supply rejection fell from 86.1 to 49.4 dB
       at tt and from 75.3 to 44.3 dB at ss_cold (run CI-abaaba1). Each
       net of a differential pair saw other capacitances than its twin
       (fip to vdd 8.85 fF against fin 2.46 fF, mp to vss 15.9 fF against
       mn 18.5 fF), and vdd ripple turned differential through them.
     - serious
     - The wiring was made symmetric under the swap of every pair: quad
       collector lines trade places between channels, the follower outputs
       lie between two vdd lines, the latch outputs run between lines of
       one fixed net, and straps cross the same lines as their twins'.
       Supply rejection on the extracted core now reads 82.2 dB at tt and
       73.4 dB at ss_cold.
     - Rows ``psrr`` and ``psrr_lo_low`` on the extracted core; core
       note, sections 7.7 and 8.
