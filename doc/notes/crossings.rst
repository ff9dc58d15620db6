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

The run was ``make crossings JOBS=3`` (``signoff sim
crossings/tacrx_crossings.toml lna div op bias mixgm rx -j 3``) on commit
011b75e, with the core extracted from its layout as in the sign-off
configuration and the LNA as the load of the mixer inputs in the divider
deck (run loads-crossings-011b75e). Its 92 runs took 89.5 CPU-minutes
(``/usr/bin/time`` over the whole target, drawing of the core included) and
30 min 7 s of wall time on an AMD EPYC (8 cores) shared with other jobs.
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
rx gain_db, 11.55 GHz, 0.6 V       23.15      24.25      24.88      24.79      22.09      >= 18
rx gain_db, 11.65 GHz, 0.3 V       23.01      23.99      24.73      24.71      21.70      >= 18
rx gain_db, band option            23.27      24.84      25.48      24.69      23.01      >= 18
rx iq_gain_db, 11.55 GHz, 0.6 V    0.001      0.005      0.004      0.000      0.007      <= 0.4
rx iq_gain_db, 11.65 GHz, 0.3 V    0.002      0.004      0.005      0.000      0.006      <= 0.4
rx iq_gain_db, band option         0.003      0.005      0.006      0.003      0.007      <= 0.4
rx iq_phase_deg, 11.55 GHz, 0.6 V  0.005      0.056      0.005      0.008      0.067      <= 3.7
rx iq_phase_deg, 11.65 GHz, 0.3 V  0.046      0.085      0.063      0.037      0.096      <= 3.7
rx iq_phase_deg, band option       0.052      0.120      0.120      0.040      0.153      <= 3.7
rx power_mw, 11.55 GHz, 0.6 V      41.7       41.6       52.0       59.1       39.6
rx vce_min_v, least                0.503      0.402      0.551      0.499      0.434      0.45 cold,
                                                                                          0.35 hot
lna s11_db, 5.725 to 5.825 GHz     -26.4      -15.1      -15.4      -16.3      -11.9      <= -9
lna s11_span_db                    -17.2      -14.8      -15.1      -13.5      -11.8      <= -9
lna s11_span_db, ESD               -15.1      -17.5      -17.3      -12.3      -13.5      <= -9
lna nf_db, 5.725 to 5.825 GHz      1.86       2.63       2.23       1.41       3.34       <= 4.5
lna nf_span_db                     1.87       2.65       2.25       1.42       3.36       <= 4.5
lna nf_span_db, ESD                1.86       2.60       2.20       1.42       3.29       <= 4.5
lna mu_min                         1.118      1.080      1.079      1.121      1.078      >= 1
lna gain_db                        15.71      16.15      16.27      16.35      14.93
lna ic_ma                          4.98       4.88       5.11       6.05       4.35
op vce_max_v                       (2.3 V)    (2.3 V)    1.414      1.406      (2.3 V)    <= 1.5
div ratio, 10 runs each            2          2          2          2          2          1.9999 to
                                                                                          2.0001
div swing_mv, least                221.7      243.2      243.7      237.3      221.8
div start_periods, most            0.38       0.37       0.38       0.32       0.43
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
(1.414 V), which is the ss_cold row at 2.7 V. div start_periods is printed
with the 200 mV start of the rows here; the start from 1 mV is a row of its
own at the locked corners. In the band option the rx runs at slow devices
and 85 C read a supply power of 38.8 mW and a least Vce of 0.466 V.

3. Nearest figures
==================

The figure nearest its limit at each crossing is listed below, from the
same run.

====================  ==============================================  ================
Crossing              Nearest figure                                  Margin
====================  ==============================================  ================
ss_fastrc_low_cold    vce_min_v 0.503 V, 11.55 GHz, 0.6 V LO          53 mV over 0.45
                      conv_gain_lo_low 23.01 dB, 11.65 GHz            5.0 dB
ff_slowrc_low_hot     vce_min_v 0.402 V, 11.55 GHz, 0.6 V LO          52 mV over 0.35
                      conv_gain_lo_low 23.99 dB, 11.65 GHz            6.0 dB
ss_high_cold          op vce_max_v 1.414 V                            86 mV under 1.5
                      mu_min 1.079                                    0.079
ff_high_cold          s11_span_esd -12.3 dB                           3.3 dB
                      op vce_max_v 1.406 V                            94 mV under 1.5
ss_low_hot            conv_gain_lo_low 21.70 dB, 11.65 GHz            3.7 dB
                      s11_span -11.8 dB, lna_nf_span 3.36 dB          2.8 dB, 1.14 dB
                      mu_min 1.078                                    0.078
====================  ==============================================  ================

The crossing that costs most is slow devices at 2.3 V and 85 C, where the
LNA current falls to 4.35 mA and its gain to 14.9 dB. There the conversion
gain at 11.65 GHz and 0.3 V LO is 21.70 dB, the match over the span
-11.8 dB and the LNA noise figure over the span 3.36 dB. Fast devices at
2.7 V and -40 C hold the span's worst match with the ESD diodes, -12.3 dB,
against -13.5 dB without them. The band option holds at least 23.0 dB of gain at
every crossing.

4. Rows kept
============

No block missed a row at a crossing, so none was mended and no crossing row
was added to ``signoff/tacrx.toml`` or to ``signoff/pending``.
