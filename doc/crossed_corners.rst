Crossed corners and mismatch
============================

The locked corners pair slow transistors with cold and the low supply, and fast transistors with
hot and the high supply. The runs below cross them, set the passives against the transistors, and
add the current that the core returns into the external vcm and the threshold mismatch of the
comparators. They are made outside CI, each by its own make target, and every figure is read from
the run logs of that target.

Crossed corners
---------------

Each bench runs once at each crossed corner with vcm at 0.9 V and the references at 1.2 V and 0.6 V.
The passives follow the transistors except at the last two corners, where they go against them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature (C)
     - Supply (V)
     - Resistors and capacitors
   * - ``ss_85c_1v62``
     - ss
     - 85
     - 1.62
     - high
   * - ``ss_m40c_1v98``
     - ss
     - -40
     - 1.98
     - high
   * - ``ff_85c_1v62``
     - ff
     - 85
     - 1.62
     - low
   * - ``ff_m40c_1v98``
     - ff
     - -40
     - 1.98
     - low
   * - ``ss_m40c_1v62_rc_low``
     - ss
     - -40
     - 1.62
     - low
   * - ``ff_85c_1v98_rc_high``
     - ff
     - 85
     - 1.98
     - high

The rows are those of the specification at the locked corners, with the clock generator's
non-overlap and the input error of the stage-1 sampling bench. The sampling bench's single levels
are shown without a judgement, because its row bounds the worst of them. A figure that misses its
bound is marked fail, and one that is absent from its log is marked missing.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - ``ss_85c_1v62``
     - ``ss_m40c_1v98``
     - ``ff_85c_1v62``
     - ``ff_m40c_1v98``
     - ``ss_m40c_1v62_rc_low``
     - ``ff_85c_1v98_rc_high``
   * - ota_dc_gain
     - ``ota.dc_gain_db``
     - >= 56 dB
     - 64.1
     - 67.7
     - 53.7 fail
     - 68.5
     - 65.6
     - 66.4
   * - ota_phase_margin
     - ``ota.phase_margin_deg``
     - >= 60 deg
     - 72.6
     - 70
     - 70.8
     - 68.8
     - 68.1
     - 73.3
   * - cmfb_phase_margin
     - ``ota.cmfb_phase_margin_deg``
     - >= 45 deg
     - 79.5
     - 79.1
     - 82.3
     - 81.8
     - 80.6
     - 78.9
   * - settling_error
     - ``settle.error_pct``
     - <= 0.1 %
     - 0.00817
     - 0.00556
     - 0.0319
     - 0.00264
     - 0.00854
     - 0.00167
   * - bias_startup
     - ``bias.startup_us``
     - <= 10 us
     - 0
     - 0
     - 0
     - 0
     - 0.0373
     - 0
   * - decision_time
     - ``comparator.decision_ns``
     - <= 5 ns (stretch)
     - 2.1
     - 1.43
     - 1.55
     - 1.08
     - 2.36
     - 1.22
   * - nonoverlap
     - ``clockgen.nonoverlap_ns``
     - >= 1 ns
     - 2.22
     - 1.32
     - 1.65
     - 1.03
     - 2.13
     - 1.2
   * - sample_input_error
     - ``sample.input_error_pct``
     - <= 0.5 % FS
     - 0.245
     - 0.275
     - 0.378
     - 0.295
     - 0.381
     - 0.234
   * - gated_phase_lag
     - ``sample.gated_lag_ns``
     - >= 0.5 ns
     - 2
     - 1.12
     - 1.5
     - 0.865
     - 1.95
     - 0.998
   * - gated_phase_gap
     - ``sample.gated_gap_ns``
     - >= 0.5 ns
     - 1.98
     - 1.18
     - 1.49
     - 0.94
     - 1.88
     - 1.09
   * - fs4_error
     - ``sample.fs4_error_pct``
     - not judged
     - -0.245
     - -0.24
     - -0.378
     - -0.121
     - -0.381
     - -0.234
   * - pin_p0125_error
     - ``sample.pin_p0125_error_pct``
     - not judged
     - -0.11
     - 0.122
     - 0.0222
     - -0.229
     - -0.254
     - 0.00722
   * - pin_n0125_error
     - ``sample.pin_n0125_error_pct``
     - not judged
     - 0.128
     - -0.207
     - 0.139
     - 0.026
     - -0.251
     - -0.168
   * - pin_p0375_error
     - ``sample.pin_p0375_error_pct``
     - not judged
     - 0.158
     - -0.089
     - -0.03
     - 0.211
     - 0.0858
     - 0.121
   * - pin_n0375_error
     - ``sample.pin_n0375_error_pct``
     - not judged
     - 0.11
     - -0.275
     - 0.0217
     - -0.0611
     - -0.153
     - -0.113
   * - pin_p0625_error
     - ``sample.pin_p0625_error_pct``
     - not judged
     - 0.084
     - 0.0801
     - 0.0103
     - 0.155
     - -0.221
     - 0.135
   * - pin_n0625_error
     - ``sample.pin_n0625_error_pct``
     - not judged
     - -0.00449
     - -0.222
     - -0.156
     - -0.295
     - 0.0419
     - -0.015

Made by ``make crossed`` on revision ea8136d with uncommitted changes, from the logs in
``build/crossed/BENCH/spec/BENCH/CORNER``.

Current into vcm
----------------

The pmos wells of the switches that sit near mid-rail are tied to vcm, so a node above vcm forward
biases a junction into the external vcm. The whole core is powered up from a 1 us supply ramp and
runs 40 clocks with a small input (power-up), and then 40 clocks with +-0.6 V a side, twice full
scale, so that both integrators rail (overload). The vcm source sits behind 20 ohm with 100 pF on
the pin. Drawn current flows out of the source into the core, and returned current flows back into
it. The well currents are the junction currents of every pmos with its well on vcm, positive into
the well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - power-up, ``ss_cold``
     - power-up, ``ff_hot``
     - overload, ``ss_cold``
     - overload, ``ff_hot``
   * - mean current drawn from the vcm source
     - uA
     - -5.08
     - -11.4
     - 0.461
     - -64
   * - peak current drawn from the vcm source
     - uA
     - 90.1
     - 916
     - 54.8
     - 34.9
   * - peak current returned into the vcm source
     - uA
     - 74.6
     - 539
     - 46.3
     - 146
   * - largest one-clock mean returned into the vcm source
     - uA
     - 69.4
     - 473
     - 0.0956
     - 73.2
   * - mean current of all vcm wells
     - uA
     - 3.18e-05
     - 3.07
     - 0.0295
     - 64.3
   * - peak current of all vcm wells
     - uA
     - 0.734
     - 841
     - 7.7
     - 577
   * - peak well current, stage-1 switches
     - uA
     - 9e-06
     - 8.13
     - 0.013
     - 41.1
   * - peak well current, stage-2 switches
     - uA
     - 0.00595
     - 419
     - 0.0701
     - 91.8
   * - peak well current, OTA1 CMFB switches
     - uA
     - 0.00258
     - 100
     - 0.0303
     - 40.7
   * - peak well current, OTA2 CMFB switches
     - uA
     - 0.734
     - 669
     - 7.69
     - 441
   * - highest stage-1 output
     - V
     - 1.57
     - 1.66
     - 1.64
     - 1.64
   * - highest stage-2 output
     - V
     - 1.73
     - 1.77
     - 1.79
     - 1.79

The gates whose wells carry more than 0.1 uA at their peak in either run are listed below.

.. list-table::
   :header-rows: 1

   * - Gate
     - Peak at ``ss_cold`` (uA)
     - Peak at ``ff_hot`` (uA)
   * - ``xcore.xint2.xota.xmw10``
     - 7.69
     - 441
   * - ``xcore.xint2.xota.xmw12``
     - below 0.1
     - 325
   * - ``xcore.xint2.xca1p``
     - below 0.1
     - 149
   * - ``xcore.xint2.xca1n``
     - below 0.1
     - 110
   * - ``xcore.xint2.xca2n``
     - below 0.1
     - 105
   * - ``xcore.xint2.xca2p``
     - below 0.1
     - 101
   * - ``xcore.xint1.xota.xmw10``
     - below 0.1
     - 66.8
   * - ``xcore.xint1.xota.xmw12``
     - below 0.1
     - 45.1
   * - ``xcore.xint2.xota.xmw2``
     - below 0.1
     - 7.63
   * - ``xcore.xint1.xinp1``
     - below 0.1
     - 7.35
   * - ``xcore.xint1.xinp4``
     - below 0.1
     - 7.35
   * - ``xcore.xint1.xinp2``
     - below 0.1
     - 7.35
   * - ``xcore.xint1.xinp3``
     - below 0.1
     - 7.35
   * - ``xcore.xint1.xota.xmw2``
     - below 0.1
     - 7.32
   * - ``xcore.xint2.xota.xmw4``
     - below 0.1
     - 4.42
   * - ``xcore.xint1.xzerop``
     - below 0.1
     - 3.31
   * - ``xcore.xint1.xfs4p2``
     - below 0.1
     - 3.31
   * - ``xcore.xint1.xfs4p1``
     - below 0.1
     - 3.31
   * - ``xcore.xint1.xfs4p3``
     - below 0.1
     - 3.31
   * - ``xcore.xint1.xota.xmw4``
     - below 0.1
     - 3.29
   * - ``xcore.xint1.xsum2p``
     - below 0.1
     - 1.71
   * - ``xcore.xint1.xsum1p``
     - below 0.1
     - 1.71
   * - ``xcore.xint1.xsum1n``
     - below 0.1
     - 1.56
   * - ``xcore.xint1.xsum2n``
     - below 0.1
     - 1.56
   * - ``xcore.xint1.xcmp``
     - below 0.1
     - 0.857
   * - ``xcore.xint1.xcmn``
     - below 0.1
     - 0.748
   * - ``xcore.xint2.xcb0p``
     - below 0.1
     - 0.711
   * - ``xcore.xint2.xcb0n``
     - below 0.1
     - 0.493
   * - ``xcore.xint2.xshare2p``
     - below 0.1
     - 0.491
   * - ``xcore.xint2.xshare2n``
     - below 0.1
     - 0.377
   * - ``xcore.xint2.xcc2.xc0p``
     - below 0.1
     - 0.118
   * - ``xcore.xint2.xcc3.xc0p``
     - below 0.1
     - 0.118
   * - ``xcore.xint2.xcc1.xc0p``
     - below 0.1
     - 0.118

Made by ``make vcm-well`` on revision 44ce35c with uncommitted changes, from the logs in
``build/vcm-well/spec/vcmwell/CORNER``.

Comparator threshold mismatch
-----------------------------

The comparator bench runs 30 fixed-seed mismatch samples at ``tt`` in two settings. For the stage-1
comparator both references sit at vcm and the ideal threshold is zero. For a flash comparator the
references are ladder taps 16 and 8 and the threshold is read against the unloaded ladder ratio.
Thresholds are in mV, and sigma is the one that signoff judges.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
     - Bound on sigma
   * - stage-1
     - 30
     - 0.483
     - 1.74
     - -2.62
     - 3.88
     - <= 3
   * - flash (taps 16 and 8)
     - 30
     - -3.07
     - 1.89
     - -6.5
     - 0.5
     - <= 3

Made by ``make comparator-mismatch`` on revision 39d69ed with uncommitted changes, from the logs in
``build/comparator-mismatch/spec/threshold``.
