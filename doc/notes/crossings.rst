.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

=====================
tacrx range crossings
=====================

1. Crossings
============

The locked corners move process, passives, supply and temperature together
(ss_cold and ff_hot). The specification's ranges also allow them to cross.
Five crossings were run, each once, outside CI, from the configuration
``crossings/tacrx_crossings.toml``. Slow devices are hbt = wcs with
process ss, fast devices hbt = bcs with process ff. Where the crossing names
no passives, rppd, rsil and cap_cmim follow the devices as in the locked
corners.

====================  =======  ======  ======  ======  ======
Corner                Devices  rppd,   cap     vdd     Temp
                               rsil
====================  =======  ======  ======  ======  ======
ss_fastrc_low_cold    slow     fast    fast    2.3 V   -40 C
ff_slowrc_low_hot     fast     slow    slow    2.3 V   85 C
ss_high_cold          slow     slow    slow    2.7 V   -40 C
ff_high_cold          fast     fast    fast    2.7 V   -40 C
ss_low_hot            slow     slow    slow    2.3 V   85 C
====================  =======  ======  ======  ======  ======

Each block's shortest bench ran at every crossing, with the conditions of
the rows below: lna with and without the kit's ESD diodes at rfin, bias,
mixgm, div at both ends of the LO range and of the span at both LO levels
and at the span's ends with the ESD diodes on the LO pads, and rx at the
centre of the LO range (11.55 GHz, 0.6 V open-circuit LO per side), at the
top of the LO range with 0.3 V LO, and at both LO ends of the band option
(10.30 and 10.70 GHz, 0.3 V LO, flo_mid = 10.5 GHz). op, whose row holds at
2.7 V only, ran at the two crossings at 2.7 V. The rows carry the limits of
the specification rows of the same name.

The run was ``make crossings JOBS=4`` (``signoff sim
crossings/tacrx_crossings.toml lna div op bias mixgm rx -j 4``) on commit
c785359, with the core extracted from its layout as in the sign-off
configuration, the LNA refit for the rail bonds (Le 120 pH, Lb 2.15 nH) and
the divider started from a 1 mV latch split (run crossings-c785359). Its 92
runs took 84.5 CPU-minutes (``/usr/bin/time`` over the whole target, drawing
of the core included) and 21 min 16 s of wall time on an idle AMD EPYC
(8 cores). The same configuration on commit 011b75e, before the refit and
with the 200 mV start, met every row as well (run loads-crossings-011b75e,
89.5 CPU-minutes and 30 min 7 s on the same machine shared with other jobs).
An earlier run of 42 runs, on commit 01a0776 before the LNA was re-centred
for 5.15 to 5.85 GHz, met every row it then held, as did runs on commits
6eb22a7 and b47c5ab before it.

2. Results
==========

Every row was met at every crossing. The figures are listed below with the
limit of each row. A figure over several runs is the worst of them: the
band option's figures cover both LO ends, and the divider's cover its ten
runs at each crossing.

=================================  =========  =========  =========  =========  =========  ===========
Figure                             ss_fastrc  ff_slowrc  ss_high    ff_high    ss_low     Limit
                                   low_cold   low_hot    cold       cold       hot
=================================  =========  =========  =========  =========  =========  ===========
rx gain_db, 11.55 GHz, 0.6 V       21.59      22.79      23.44      23.17      20.74      >= 18
rx gain_db, 11.65 GHz, 0.3 V       21.46      22.55      23.30      23.09      20.37      >= 18
rx gain_db, band option            21.75      23.27      23.93      23.11      21.52      >= 18
rx iq_gain_db, 11.55 GHz, 0.6 V    0.001      0.005      0.005      0.000      0.007      <= 0.4
rx iq_gain_db, 11.65 GHz, 0.3 V    0.002      0.004      0.005      0.000      0.006      <= 0.4
rx iq_gain_db, band option         0.003      0.005      0.007      0.003      0.007      <= 0.4
rx iq_phase_deg, 11.55 GHz, 0.6 V  0.005      0.052      0.001      0.007      0.063      <= 3.7
rx iq_phase_deg, 11.65 GHz, 0.3 V  0.044      0.082      0.058      0.039      0.092      <= 3.7
rx iq_phase_deg, band option       0.053      0.122      0.123      0.040      0.156      <= 3.7
rx power_mw, 11.55 GHz, 0.6 V      41.6       41.5       51.9       58.8       39.5
rx vce_min_v, least                0.504      0.402      0.551      0.500      0.434      0.45 cold,
                                                                                          0.35 hot
lna s11_db, 5.725 to 5.825 GHz     -18.7      -15.0      -14.9      -12.5      -12.7      <= -9
lna s11_span_db                    -16.9      -14.7      -14.6      -11.6      -12.5      <= -9
lna s11_span_db, ESD               -15.0      -16.6      -15.9      -10.8      -14.3      <= -9
lna nf_db, 5.725 to 5.825 GHz      1.94       2.77       2.34       1.48       3.50       <= 4.5
lna nf_span_db                     1.95       2.80       2.36       1.49       3.52       <= 4.5
lna nf_span_db, ESD                1.94       2.74       2.31       1.49       3.44       <= 4.5
lna mu_min                         1.118      1.080      1.079      1.121      1.078      >= 1
lna gain_db                        14.15      14.69      14.84      14.73      13.59
lna ic_ma                          4.94       4.84       5.07       5.94       4.33
op vce_max_v                       (2.3 V)    (2.3 V)    1.413      1.407      (2.3 V)    <= 1.5
div ratio, 10 runs each            2          2          2          2          2          1.9999 to
                                                                                          2.0001
div swing_mv, least                221.7      243.2      243.6      237.3      221.8
div start_periods, most            0.77       0.19       0.74       0.63       0.23
bias replica_ma                    0.508      0.498      0.511      0.563      0.447
bias unit_ma                       0.478      0.608      0.554      0.519      0.581
bias vcas_v                        1.913      1.730      2.210      2.306      1.732
bias vbn_overshoot_pct             0.49       0.02       0.08       0.72       0.01
mixgm tail_ma                      1.91       2.43       2.22       2.07       2.32
mixgm gm_ms                        15.2       13.6       14.4       16.7       12.7
=================================  =========  =========  =========  =========  =========  ===========

The least Vce of the mixer and core devices keeps the floor of its
temperature at every crossing, by 52 mV at the tightest (fast devices with
slow passives at 2.3 V and 85 C, 0.402 V against 0.35 V). The largest Vce
at 2.7 V is that of the LNA cascode xq2 at slow devices and -40 C
(1.413 V), which is the ss_cold row at 2.7 V. div start_periods is printed
with the 1 mV start that every divider row now takes.

3. Nearest figures
==================

The figure nearest its limit at each crossing is listed below, from the
same run.

====================  ==============================================  ================
Crossing              Nearest figure                                  Margin
====================  ==============================================  ================
ss_fastrc_low_cold    vce_min_v 0.504 V, 11.55 GHz, 0.6 V LO          54 mV over 0.45
                      conv_gain_lo_low 21.46 dB, 11.65 GHz            3.5 dB
ff_slowrc_low_hot     vce_min_v 0.402 V, 11.55 GHz, 0.6 V LO          52 mV over 0.35
                      conv_gain_lo_low 22.55 dB, 11.65 GHz            4.6 dB
ss_high_cold          op vce_max_v 1.413 V                            87 mV under 1.5
                      mu_min 1.079                                    0.079
ff_high_cold          s11_span_esd -10.8 dB                           1.8 dB
                      op vce_max_v 1.407 V                            93 mV under 1.5
ss_low_hot            conv_gain_lo_low 20.37 dB, 11.65 GHz            2.4 dB
                      s11_span -12.5 dB, lna_nf_span 3.52 dB          3.5 dB, 0.98 dB
                      mu_min 1.078                                    0.078
====================  ==============================================  ================

The crossing that costs most is slow devices at 2.3 V and 85 C, where the
LNA current falls to 4.33 mA and its gain to 13.6 dB. There the conversion
gain at 11.65 GHz and 0.3 V LO is 20.37 dB and the LNA noise figure over
the span 3.52 dB. Fast devices at 2.7 V and -40 C hold the span's worst
match, -10.8 dB with the ESD diodes and -11.6 dB without them, against
-12.3 and -13.5 dB before the refit for the rail bonds (LNA note, section
7.10; run loads-crossings-011b75e). The refit cost 1.3 to 1.7 dB of
conversion gain at the crossings against that run. The band option holds
at least 21.5 dB of gain at every crossing.

4. Rows kept
============

No block missed a row at a crossing, so none was mended and no crossing row
was added to ``signoff/tacrx.toml`` or to ``signoff/pending``.
