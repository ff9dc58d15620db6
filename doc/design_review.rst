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
       run ds-859aeed); fault ``q_mixer_input`` until finding 53, which
       replaced it by ``lna_q_coupler``.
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

5. Review of the second band
============================

The signed-off build of commit a7d1173 was reviewed for the band option,
5.15 to 5.35 GHz, and the plan's sections on the second band, the pads and
the ground (the design review of the plan, sections 13 to 17) were reviewed
before that work began. Each case below was worked through by simulation or
by the plan's own numbers, and its fix is kept as a row, a run or a test.
The core layout findings at the end of the table stay open until the core
is redrawn with the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The match centred at 5.775 GHz, swept over 5.15 to 5.85 GHz, read
       S11 of -8.96 dB at ff_hot and 5.15 GHz (-11.6 dB at tt). The
       series inductance of the input loop (3.04 nH) turned the 350 MHz
       offset into 13 ohm of reactance, and the fast corner resonates
       about 6 % high. The plan had counted 1.5 nH.
     - serious
     - Match re-centred at 5.5 GHz with a wider base-emitter MIM (411 fF)
       and DC block (2.4 pF), which cut the loop inductance to 2.27 nH.
       No band pin: one circuit holds S11 at -14 dB or better over the
       span at every corner, with the ESD diodes and with the return
       50 % larger.
     - Rows ``s11_span``, ``lna_nf_span``, ``s11_span_esd``,
       ``s11_span_return_high`` and their NF rows; LNA note, sections 5
       and 7.4.
   * - 23
     - The rx deck put its tone 20 MHz above LO/2 below 11.55 GHz, so at
       LO 10.70 GHz it lay at 5.37 GHz, outside the band option, and both
       low-band runs sat on one side of LO/2.
     - serious
     - The tone's side follows the centre of the row's LO range, a
       parameter of the row (``flo_mid``), so at 10.70 GHz the tone is
       5.33 GHz. The model bench places its tones the same way.
     - Rows ``conv_gain_band_option``, ``iq_gain_band_option`` and
       ``iq_phase_band_option``; ``tests/test_measure.py`` (tone on
       both sides, and the deck's expression).
   * - 24
     - The divider was shown at 10.30 GHz at tt only. ff_hot at 0.3 V and
       ss_cold at the top of the span are its risky cases, and the span's
       5.85 GHz end had no divider row.
     - serious
     - Rows at 10.30 and 11.70 GHz at both LO levels and every corner,
       with the deck's 30 ns window, and a lock-range sweep from 9.5 to
       12.5 GHz outside CI.
     - Rows ``divider_span`` and ``divider_span_esd``; ``make
       lock-range`` (core note, section 8).
   * - 25
     - The kit's ESD diodes add about 50 fF at rfin. On the old match they
       moved S11 over the band option to -8.1 dB at ff_hot. The
       specification fixes the pad at 100 fF, and placing the diodes in
       the cells would change the conditions of every locked row.
     - serious
     - The pads and their ESD belong to the chip's pad ring. The locked
       rows keep the 100 fF pad, and own rows add diodevdd_2kv and
       diodevss_2kv beside the rfin and LO pads in the testbenches.
     - Rows ``s11_span_esd``, ``lna_nf_span_esd`` and
       ``divider_span_esd``.
   * - 26
     - With 50 pH between the LNA's vss and the bench ground the LNA gain
       fell by 2.4 dB and mu fell to -1.56 at tt; with 100 pH mu stayed
       under 1 from 11 to 14 GHz and from 22.5 to 30 GHz. A die has at
       least that much between the LNA's ground and the ground of the
       source and the mixers.
     - serious
     - Le returns alone through its own pin, vsslna, with an estimate of
       the strap and down-bonds (111 pH, 60 mohm) in every deck that holds
       the LNA and Le refit (77 pH then, 120 pH since finding 44). The
       cascode base decoupler returns to vdd and the pad to vss, so with
       the rails at the pins the return closes no loop through the
       common-base stage.
     - Rows ``lna_stability_return``, ``lna_stability_return_high``,
       ``s11_span_return_high`` and ``lna_nf_span_return_high``; LNA note,
       sections 3 and 7.5.
   * - 27
     - The plan argued the band option from 1.5 nH of series inductance
       and 6 ohm of reactance, where the netlist held 3.04 nH and 13 ohm,
       so its margin was overstated and a return 50 % larger could use it
       up near 75 pH.
     - moderate
     - The plan restated with the netlist values; the return estimate
       states its basis, and the rows with it 50 % larger show the margin
       left.
     - Rows ``s11_span_return_high`` and ``lna_nf_span_return_high``.
   * - 28
     - Capacitance-only extraction cannot see the tens of pH of the LNA's
       emitter and base straps (about 0.2 ohm of input resistance a pH on
       the present match), so an extracted S11 would pass where silicon
       misses.
     - serious
     - The drawn LNA's script states the inductance and resistance of its
       straps from their drawn size, and the testbenches add them in
       series with Le and Lb. Open: the LNA is not drawn yet.
     - Comes with the drawing of the LNA.
   * - 29
     - The receiver had no vdd-to-vss decoupling of its own. A copy of the
       rx run at tt and 10.30 GHz with the supply behind 1 nH and 0.5 ohm
       read 23.39 dB against 24.50 dB with the supply at the pin, because
       the tank and the mixer reference bases close their RF current
       through the rail.
     - moderate
     - tacrx_decap (9.6 pF of cap_cmim) across the rails in the top cell,
       sized against the core's current at twice the LO, and the mixer
       reference-base decoupling returned to vdd, the rail of the tank.
     - Supply note, sections 6 and 7.
   * - 30
     - The lna and mixgm testbenches loaded the input stages with an ideal
       source through 24 ohm in place of the quads.
     - moderate
     - The input stages feed the extracted core and both baseband loads
       with the LO at rest.
     - LNA note, section 4.1; mixgm note.
   * - 31
     - The whole run took 131.8 CPU-minutes on the AMD EPYC kind (run
       CI-53edb02), and the second band's rows would add about 38. On 2
       cores of the Intel Xeon kind that is past the 120-minute limit of
       CI.
     - serious
     - The sparse solver KLU in the rx, supply and div transients, reltol
       1e-3 in rx, 30 steps an LO period in div, each checked against a
       tighter run; the low band's rows under mismatch from the model's
       block runs, with the chain agreement in that band as their warrant.
       No row was dropped or thinned.
     - README, section 3; ``ci_cpu_budget`` in the pending list until a
       run under 100 CPU-minutes.
   * - 32
     - The model referred IIP3 and IIP2 to the pad voltage as if the
       source were matched, up to 1.15 dB high where S11 is -17 dB.
     - moderate
     - Intercepts referred to the source's available power through the
       pad's transfer from the rf run.
     - ``tests/test_model.py``; model note, section 7.8.
   * - 33
     - The cascaded noise figure took the I path only, while the Q path
       has its own coupler, input stage and quad.
     - moderate
     - Noise of both paths, the worse taken.
     - ``tests/test_model_evaluate.py`` (either path the noisier); model
       note, section 7.9.
   * - 34
     - The check that a quad pair sits at its crossing refused only a
       steering of 1, which a fully switched pair passes, and the rf deck
       held no latch at rest.
     - moderate
     - Both latches start at their rest level, and the bench fails above a
       steering of 0.25.
     - ``tests/test_model_bench.py``; model note, section 7.10.
   * - 35
     - The evaluation that joins the block parameters had no test, so a
       swapped conjugate branch, a divisor of 1 for 2, a flipped
       pair-offset sign or a + for - in the IM3 difference would pass.
     - serious
     - Synthetic rf and lo runs of known parameters on both sides of LO/2.
     - ``tests/test_model_evaluate.py``; model note, section 7.11.
   * - 36
     - The datasheet script took the chain section of a nominal run and the
       supply section of a sample as optional, and never compared the
       chain's tone with the model's.
     - moderate
     - Both sections required; the bench and the script fail when the
       tones differ by more than 1 Hz.
     - ``tests/test_datasheet.py``; model note, section 7.12.
   * - 37
     - The datasheet's electrical tables were typed from earlier runs.
     - moderate
     - ``make datasheet`` writes the tables, the curves and the README's
       results from the report and the model runs of one named run.
     - ``tests/test_datasheet.py``.
   * - 38
     - The documents said that no LO energy lies in the receive band,
       while the divided phases run at the RF inside the core; rppd
       comments gave hand values (407 ohm for about 433, 2.4 kohm for
       about 2.58); the bbload note said that no capacitor returns to vss
       alone, which its wire capacitors contradict.
     - minor
     - The documents say what the 2x LO buys (an LO source outside the
       band, where in-band signals cannot pull it); the comments restated
       from the operating point; the bbload note names the capacitance to
       vss.
     - README, datasheet, cells and bbload note.
   * - 39
     - On extraction the mixer current inputs ip and in of the core differ
       by 4.6 fF (43.0 against 47.6 fF).
     - moderate
     - Open until the core is redrawn.
     - Core extraction; ``psrr_mismatch`` and the I/Q rows.
   * - 40
     - The latch load straps carry 0.48 mA average and 0.95 mA peak a cut
       at ff_hot, against the 0.4 mA a cut of the layout script's own
       rule.
     - moderate
     - Open until the core is redrawn.
     - Layout script's current-density table.
   * - 41
     - The followers sit centred at 34.8 um while their couplers and
       pull-downs mirror about 61.6 um.
     - minor
     - Open until the core is redrawn.
     - Core note, section 7.1.
   * - 42
     - The master and slave jumpers on the axis couple 0.82 fF of
       differential I to Q.
     - minor
     - Open until the core is redrawn.
     - Core extraction; ``iq_phase`` rows.
   * - 43
     - The bottom quad row repeats the palindromic top row, so the units
       of each switching pair have unequal second moments.
     - minor
     - Open until the core is redrawn.
     - Core note, section 7.2; ``iq_phase_mismatch`` and offset rows.

6. Review of the band-option build
==================================

The build of commit 5bfc2e8 (SIGNOFF PASS on both configurations) was
reviewed with the rails behind their bonds, the decks' stand-ins, the
provenance of the documents and the span model. Each case below was worked
through by simulation, by a copy of a run folder or by a mutation of the
code, and its fix is kept as a row, a run or a test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - A copy of the lna deck's S-parameter half with vdd and vss each
       behind 1 nH and 0.5 ohm and tacrx_decap across the die's rails read
       abs(S11) of 1.004 to 1.012 and mu of -0.65 to -0.93 near 1.1 to
       1.2 GHz at every corner, and S11 over the span of -9.4 dB at
       ff_hot. The 9.6 pF rings with the 2 nH of the bonds at 1.15 GHz,
       under the 1 GHz start of the stability row.
     - serious
     - tacrx_decap keeps 9.6 pF undamped for the rail at twice the LO and
       adds 19.2 pF through 6.9 ohm of rppd. The lna deck carries the
       bonds (``rail``), prints the least mu and the largest abs(S11) from
       0.1 to 40 GHz with their frequencies, and the datasheet states the
       bonds as the integrator's requirement. With the bonds 50 % larger
       S11 still read -8.35 dB at ff_hot, because the pad returns to the
       die's vss, which moves with the LNA current; Le was raised to
       120 pH and Lb to 2.15 nH, which costs about 1.5 dB of LNA gain.
     - Rows ``lna_stability_rail``, ``s11_span_rail``,
       ``lna_stability_rail_high`` and ``s11_span_rail_high``; supply
       note, section 7; LNA note, sections 4.4 and 7.8 to 7.10.
   * - 45
     - The least mu from 1 to 30 GHz sits at 30 GHz at every corner and
       reads the same with the ground return at 1, 1.5 and 2 times its
       estimate, because for a stage with little reverse gain mu is close
       to 1/abs(S22) at the band's end. A loop's dip inside the band would
       not show until it crossed 1.
     - moderate
     - The deck also prints the least mu from 1 to 29 GHz and its
       frequency. The row stays as it is.
     - lna deck figures ``mu_min_29`` and ``mu_min_29_ghz``; LNA note,
       section 4.4.
   * - 46
     - The div deck loaded the mixer inputs with a 20 ohm stand-in for an
       LNA tank that is now 85 ohm with 1.2 nH and 296 fF on vdd, and the
       model's tone deck fed the quad emitters from an ideal source
       through about 23 ohm in place of the core.
     - moderate
     - div.sp holds the LNA, its return and the 50 ohm source at rest; the
       ratio read 2 in all 48 runs before and after, and the start moved
       by under 0.0001 LO period. The core cannot replace the tone deck's
       stand-in, because with its LO at rest its latches run free as a
       6.9 GHz ring; held at rest by 10 nF across each latch in a copy of
       the deck, it moved the model's IIP3 and IIP2 by at most 0.17 dB at
       every corner, so the stand-in stays with those runs as its bound.
     - Rows ``divider_range``, ``divider_span`` and their siblings; core
       note, section 3.2; model note, sections 4.1 and 7.18.
   * - 47
     - The README named the band option's rx figures as 24.50 and 24.76 dB
       and its supply figure as 79.92 dB, while the generated table of the
       same README gave 24.22 dB and 78.1 dB; the datasheet's pin levels
       and clock-base swing named no run; the results block named the run
       folder by its path on one machine.
     - moderate
     - Figures in the prose name their run or come from the generator; the
       generator names the run and its commit.
     - ``tests/test_documents.py`` (a figure with a unit and no run in its
       paragraph fails); ``tests/test_datasheet.py`` (run names).
   * - 48
     - A copy of the datasheet's test run with nf_cascade set to 9.9 in
       values.csv and the report's conv_gain set to 11 was printed, beside
       a model table that read 3.3.
     - serious
     - The generator checks every model row of values.csv against its
       model run at that corner or sample, and the report's figure and
       verdict of every row against values.csv.
     - ``tests/test_datasheet.py`` (each edit alone and together).
   * - 49
     - The span's interpolation weight reversed, or the match replaced by
       0.5 in its IIP3, passed every test, because every synthetic LO run
       was the same. Points of the specified band were interpolated across
       the gap between 10.70 and 11.45 GHz, and held points were marked as
       interpolated.
     - moderate
     - Synthetic LO runs of unequal gain; points of each band from that
       band's own LO runs, the tone below LO/2 where the LO stays in range;
       a marker with three states (exact, interpolated, held).
     - ``tests/test_model_evaluate.py``; model note, sections 7.13 to
       7.15.
   * - 50
     - The model's supply rejection under mismatch read 59.21 dB at its
       worst sample, while the supply deck at 10.50 GHz and 0.3 V on the
       same seeds read 53.85 dB. The model's block decks placed their
       devices in another order than the top cell, so the kit drew other
       mismatch for the same seed.
     - moderate
     - Block decks in the top cell's order. ``make supply-model`` compares
       the two on the same 10 samples. The model still reads up to 8.0 dB
       above the deck, from a quad imbalance while switching that its DC
       pair offsets do not show. Open: the row stands because the deck
       itself keeps 13.85 dB over the limit.
     - ``make supply-model``; model note, sections 5.1, 5.2, 7.16 and
       7.17.
   * - 51
     - The LNA's cell said that the shunt holds the tank Q near 1 and its
       note near 2; the note called the paddle the ground that the mixers
       see, while they return to vss; the README said that the LNA's
       returns close no loop, which holds with ideal rails only; the note
       said that signoff refused flo_mid, which the rx deck now reads.
     - minor
     - Tank Q of 1.2 from a run in cell and note; the other sentences
       restated.
     - LNA note; README.
   * - 52
     - The crossings had been run on commit 01a0776, before the LNA was
       re-centred, and held no run of the band option, the weaker LO level
       at the top of the band, the span with the ESD diodes or the divider
       at the span's ends. Runs of the lna and rx decks at the crossings
       then read 21.70 dB of conversion gain at slow devices and passives,
       2.3 V and 85 C (LO 11.65 GHz, 0.3 V), and S11 over the span of
       -12.3 dB at fast devices, 2.7 V and -40 C with the ESD diodes.
     - moderate
     - The crossings configuration holds those runs with the
       specification's limits, and ran again on the refit match. Every row
       was met; the nearest are 20.37 dB of gain and an LNA noise figure of
       3.52 dB at slow devices, 2.3 V and 85 C, and S11 of -10.8 dB with the
       ESD diodes at fast devices, 2.7 V and -40 C (run crossings-c785359).
     - ``make crossings``; crossings note.
   * - 53
     - The run sat at its ceiling (94.8 CPU-minutes on an idle AMD EPYC for
       commit 5bfc2e8 in the plan's record), and the rail rows, the real
       load of the divider deck and the model's decks in the top cell's
       order each add CPU. On the machine of this build the same commit
       took 212.8 CPU-minutes (run CI-5bfc2e8), so no figure of one machine
       can stand for the kind.
     - serious
     - Two named cuts: the model's planted fault is caught by a row of its
       block runs, so its check reruns 10 block-only samples in place of
       three nominal model runs with nine rx chain runs, and the rows of
       the small divider split share their runs with divider_range. This
       build took 212.9 CPU-minutes on the machine where the build before
       it took 212.8 (run CI-e6041da). Open: no run under 100 CPU-minutes
       exists.
     - README, section 3.1; ``ci_cpu_budget`` in the pending list.

7. Review of the power-down
===========================

The power-down was built from the plan's section on the modes, as changed
by findings 18, 19, 21 and 22 of the plan's review, which are taken up
first below. The cases after them were met while the control cell and its
benches were built, each worked through by simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With the bias feeds off and the sink of vcas dead, vcas would float
       to vdd, and the LNA's input device would keep about 2.2 V of Vce at
       2.7 V with an open base; the quads would hang on a floating vq.
     - serious
     - tacrx_ctrl holds vclk, vq, vbm, vblna, vcas, vbn and iref at vss
       through hv NMOS devices of 10 um, so the devices that keep the full
       supply (the LNA cascode, the quads, the clock pairs) have base and
       emitter at vss, and every other device has no current.
     - Rows ``off_stress_vce`` and ``off_stress_vbe`` at every corner
       (2.7 V, LO running, 0 dBm at rfin); finding 58.
   * - 19
     - A switch in the core's rail would take its drop off the clock
       pairs' Vce at 2.3 V and -40 C; a bias switch of 30 to 60 mV would
       take vq or vbm out of regulation.
     - serious
     - No switch in the core's rail: the core stops with vclk at vss and
       the followers' foot open. The bias switch is an hv PMOS of 600 um,
       12.9 mV at ss_cold (run modes-rx-ss-183705c), where the least
       switching Vce read 0.4636 V against 0.4629 V before (run
       base-rx-ss-472366a).
     - Rows ``bias_switch_drop``, ``shunt_current`` and
       ``switching_vce_min`` at ss_cold.
   * - 54
     - Every rx run at ss_cold stopped with 'Transient op failed' once the
       control cell was in the top cell: its inverters sent the operating
       point into gmin stepping, where KLU met a singular matrix at an
       internal node of the PSP model.
     - moderate
     - The KLU decks set the decode's enabled state as a .nodeset.
     - Every row of the rx, supply, op, div and model decks; tacrx_ctrl
       note, section 4.1.
   * - 55
     - With the reference current on in power-down it entered vbn through
       the beta helper, whose feed was off, and the reference device sat
       at Vce 1.505 V with 0.57 V of Vbe at tt. A hold on vbn alone left the
       helper in deep saturation, where the off run at ss_cold could not
       take its first transient step.
     - serious
     - The hold on iref sends the reference current to vss, so the helper
       and the reference device are off.
     - Rows ``off_current`` and ``off_stress_vce``; tacrx_ctrl note,
       section 4.2.
   * - 56
     - The off current read -0.10 uA at tt: the mean of the supply
       current carried the LO's displacement current and the settling of
       the couplers after the LO starts.
     - moderate
     - The off deck's record and output grid hold whole LO periods, and
       the figure is the magnitude of the mean; its tests give a known
       current, a factor of two and a current into the supply.
     - Row ``off_current``; tests/test_modes_measure.py.
   * - 57
     - An off deck that starts on and falls into power-down still read 14
       to 39 uA after 20 ns, because the followers charge their open foot
       through a current that falls only as 1/t.
     - moderate
     - The off deck starts in power-down, with the decode's off state as
       its .nodeset.
     - Row ``off_current``; tacrx_ctrl note, section 4.4.
   * - 58
     - At ff_hot, 2.7 V and a 0 dBm tone at rfin in power-down, xq2 of the
       LNA reached Vce 3.31 V with 0.61 V of forward Vbe: the tone swings
       xq1's base, and on the negative half xq1's collector capacitance
       dragged col1 to -0.61 V, so xq2 drew current from the tank.
     - serious
     - 100 fF of cap_cmim from col1 to vss holds xq2's forward Vbe at
       0.26 V (run modes-off-e25c756), at a cost of up to 0.05 dB of LNA
       gain and 0.04 dB of noise figure. A hold level on vcas was weighed
       and left, because it would draw some 0.4 mA in power-down.
     - Row ``off_stress_vce``; LNA note, sections 7.11 and 9; tacrx_ctrl
       note, section 4.5.
   * - 21
     - The decks hold the master latch split by .ic; from power-down the
       split decays within picoseconds once the core is off, so a
       symmetric divider would start on round-off or not at all.
     - moderate
     - The wake_div deck holds no split and runs under the kit's mismatch
       at fixed seeds, at ss_cold with the LO at 11.70 GHz and at ff_hot
       at 10.30 GHz, both LO levels, and the rx_wake deck reads the chain's
       gain 1 us after en rises at tt. On the final circuit every divider
       run divided by 2, the master output reaching 0.1 V 48 to 54 ns after
       en at ss_cold and 33 to 36 ns at ff_hot (runs wake-div-ss-03-c2408c7,
       wake-div-ss-06-c2408c7, wake-div-ff-03-c2408c7 and
       wake-div-ff-06-c2408c7).
     - ``make wake``, outside CI; tacrx_wake note. In CI the wake_up row
       and the divider start rows.
   * - 22
     - The run sat at its ceiling, and the count of the modes left out the
       long runs: a divider record from power-down at every corner and LO
       end would cost some 30 CPU-minutes.
     - serious
     - The divider and chain from power-down run outside CI (``make
       wake``, about 1.4 CPU-hours); the off and wake decks run the whole
       receiver at a coarse step or a short LO record. The control cell
       itself made every deck slower (about 10 % a transient step for its
       PSP devices, and gmin stepping in the operating points), and the
       cuts of the lna, op and model decks and the shared runs of
       lna_stability_return pay back about 5 CPU-minutes a run (README,
       section 3.2).
     - README, section 3.1; ``ci_cpu_budget`` in the pending list.
   * - 59
     - The first whole run of the power-down build (run CI-c4d6640) failed
       its fault check: with the planted fault lna_emitter_coil the lna deck
       at ff_hot found no operating point, so row s11 gave no value there
       instead of failing. The control cell's .nodeset alone sent the
       faulted circuit's Newton steps astray.
     - serious
     - The lna deck's .nodeset also places the bias lines near their
       levels. Every lna row reads as before at every corner and condition
       (run lna-nodeset-eeb3bb6), and the faulted copy misses s11 at all
       three corners (-3.19 dB at ff_hot).
     - The ``lna_emitter_coil`` fault of signoff/tacrx.toml; LNA note,
       section 7.14.

8. Review of the ESD diodes with the rail bonds
===============================================

The top cell was run with the kit's ESD diodes at rfin and one bond of
1 nH and 0.5 ohm on each rail together, a case that no row holds.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - S11 fails the -9 dB limit at the low end of the band option at the
       fast corner.
     - moderate
     - No circuit change. The documents state the case as failing.
     - Datasheet, sections 2 and 3; LNA note, section 5; README.
