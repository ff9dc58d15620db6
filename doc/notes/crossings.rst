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

Each block's shortest bench ran at every crossing: lna, bias, mixgm, div at
both ends of the LO range and both LO levels, and one rx run at the centre of
the LO range (11.55 GHz, 0.6 V open-circuit LO per side). op, whose row holds
at 2.7 V only, ran at the two crossings at 2.7 V. The rows of the
configuration carry the limits of the specification rows of the same name.

The run was ``make crossings JOBS=8`` (``signoff sim
crossings/tacrx_crossings.toml lna div op bias mixgm rx -j 8``) on commit
01a0776, with the core extracted from its layout as in the sign-off
configuration. Its 42 runs took 21.0 CPU-minutes and 2 min 59 s of wall time
on an AMD EPYC (8 cores). Two earlier runs met every row as well: one on the
schematic of commit 6eb22a7, before the quad drive and quad count were
changed for the baseband offset, and one on the extracted core of commit
b47c5ab, before its wiring was made symmetric.

2. Results
==========

Every row was met at every crossing. The figures are listed below, with the
limit of each row.

===========================  =========  =========  =========  =========  =========  ===========
Figure                       ss_fastrc  ff_slowrc  ss_high    ff_high    ss_low     Limit
                             low_cold   low_hot    cold       cold       hot
===========================  =========  =========  =========  =========  =========  ===========
rx gain_db                   23.86      25.21      25.72      25.66      22.74      >= 18
rx iq_gain_db                0.003      0.008      0.008      0.001      0.012      <= 0.4
rx iq_phase_deg              0.002      0.017      0.043      0.060      0.010      <= 3.7
rx power_mw                  41.6       41.5       51.9       58.9       39.5
rx vce_min_v (mixer, core)   0.503      0.402      0.551      0.498      0.434      0.45 cold,
                                                                                    0.35 hot
lna s11_db                   -20.4      -20.8      -19.0      -13.7      -14.9      <= -9
lna nf_db                    1.66       2.16       1.73       1.35       2.66       <= 4.5
lna mu_min                   1.146      1.109      1.107      1.144      1.106      >= 1
lna gain_db                  16.43      17.11      17.10      17.23      15.58
lna ic_ma                    4.96       4.85       5.08       5.99       4.34
op vce_max_v                 (2.3 V)    (2.3 V)    1.414      1.407      (2.3 V)    <= 1.5
div ratio, 4 runs each       2          2          2          2          2          1.9999 to
                                                                                    2.0001
div swing_mv, least          223.5      245.2      245.5      239.1      224.2
div start_periods, most      0.37       0.36       0.37       0.31       0.42
bias replica_ma              0.508      0.498      0.511      0.563      0.447
bias unit_ma                 0.478      0.608      0.554      0.519      0.581
bias vcas_v                  1.913      1.730      2.210      2.306      1.732
bias vbn_overshoot_pct       0.49       0.02       0.08       0.72       0.01
mixgm tail_ma                1.91       2.43       2.22       2.07       2.32
mixgm gm_ms                  15.2       13.7       14.4       16.7       12.8
===========================  =========  =========  =========  =========  =========  ===========

The least Vce of the mixer and core devices keeps the floor of its
temperature at every crossing, by 52 mV at the tightest (fast devices with
slow passives at 2.3 V and 85 C, 0.402 V against 0.35 V). The largest Vce at 2.7 V is that of the LNA
cascode xq2 at slow devices and -40 C (1.414 V), which is the ss_cold row at
2.7 V. div start_periods is printed with the 200 mV start of the rows here;
the start from 1 mV is a row of its own at the locked corners.

The crossings that cost most are slow devices at 2.3 V and 85 C, where the LNA
replica falls to 0.447 mA and the conversion gain to 22.7 dB (4.7 dB over
its limit), and fast devices at 2.7 V and -40 C, where S11 reads -13.7 dB
(4.7 dB of margin). The passive crossings move the tail unit current by
-13 % and +10 % against tt, and the conversion gain stays 5.9 dB over its
limit there.

3. Rows kept
============

No block missed a row at a crossing, so none was mended and no crossing row
was added to ``signoff/tacrx.toml`` or to ``signoff/pending``.
