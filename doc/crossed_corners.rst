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
     - 65.5
     - 69.9
     - 56.2
     - 69.8
     - 67.4
     - 66.7
   * - ota_phase_margin
     - ``ota.phase_margin_deg``
     - >= 60 deg
     - 67.7
     - 63.2
     - 65.6
     - 61.9
     - 61.9
     - 67.5
   * - cmfb_phase_margin
     - ``ota.cmfb_phase_margin_deg``
     - >= 45 deg
     - 82
     - 80.5
     - 85.6
     - 83.9
     - 82.1
     - 81.1
   * - settling_error
     - ``settle.error_pct``
     - <= 0.1 %
     - 0.0264
     - 0.0367
     - 0.00746
     - 0.0301
     - 0.0228
     - 0.0443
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
     - 2.26
     - 1.34
     - 1.73
     - 1.08
     - 2.17
     - 1.25
   * - sample_input_error
     - ``sample.input_error_pct``
     - <= 0.5 % FS
     - 0.165
     - 0.233
     - 0.251
     - 0.315
     - 0.214
     - 0.32
   * - sample_input_error_ff_cold
     - ``sample.input_error_pct``
     - <= 0.5 % FS
     - 0.165
     - 0.233
     - 0.251
     - 0.315
     - 0.214
     - 0.32
   * - gated_phase_lag
     - ``sample.gated_lag_ns``
     - >= 0.5 ns
     - 1.88
     - 1.03
     - 1.37
     - 0.784
     - 1.77
     - 0.919
   * - gated_phase_gap
     - ``sample.gated_gap_ns``
     - >= 0.5 ns
     - 2.02
     - 1.15
     - 1.49
     - 0.944
     - 1.89
     - 1.09
   * - fs4_error
     - ``sample.fs4_error_pct``
     - not judged
     - -0.165
     - -0.158
     - -0.00546
     - -0.0048
     - -0.0512
     - -0.121
   * - pin_p0125_error
     - ``sample.pin_p0125_error_pct``
     - not judged
     - -0.0163
     - -0.117
     - -0.111
     - -0.104
     - 0.15
     - 0.208
   * - pin_n0125_error
     - ``sample.pin_n0125_error_pct``
     - not judged
     - -0.142
     - -0.177
     - -0.162
     - -0.0327
     - 0.137
     - 0.153
   * - pin_p0375_error
     - ``sample.pin_p0375_error_pct``
     - not judged
     - 0.0785
     - 0.233
     - 0.251
     - 0.315
     - -0.155
     - -0.0139
   * - pin_n0375_error
     - ``sample.pin_n0375_error_pct``
     - not judged
     - -0.0742
     - 0.0412
     - 0.116
     - 0.107
     - -0.199
     - -0.172
   * - pin_p0625_error
     - ``sample.pin_p0625_error_pct``
     - not judged
     - 0.0341
     - 0.00813
     - -0.0443
     - 0.0332
     - 0.182
     - 0.32
   * - pin_n0625_error
     - ``sample.pin_n0625_error_pct``
     - not judged
     - 0.0651
     - -0.0126
     - 0.0888
     - -0.106
     - -0.214
     - -0.121

Made by ``make crossed`` on revision af68acb, from the logs in
``build/crossed/BENCH/spec/BENCH/CORNER``. The settling row was run again on revision 2847697,
whose settle bench takes the step after twelve clocks (``signoff sim corners/crossed.toml settle``
at the six corners).

Current into vcm
----------------

A pmos well of a mid-rail gate on vcm would be forward biased into the external vcm by any node
above it. The stage-1 gates therefore have their wells on vrefp, the top of the input range, and the
stage-2 gates and both amplifiers' cmfb switches sit on a well node held at the higher of vdd and
vcm. The DAC gates, each with a terminal on vrefp or vrefn, have their wells on vrefp in both
stages. The references, vcm and the input may come up before the supply or after it. The whole core
is powered up from a 1 us supply ramp with the references, vcm and the input already up, and runs 40
clocks with a small input (power-up), and then 40 clocks with +-0.6 V a side, twice full scale, so
that both integrators rail (overload). A second run ramps the references, vcm and the input in 1 us
from 1.5 us, after the supply, and runs to 24 clocks past the ramp (supply first). Each source sits
behind 20 ohm with 100 pF on the pin. Drawn current flows out of a source into the core, and
returned current flows back into it, so current returned into vdd back-powers the supply. The well
currents are the junction currents of the pmos of every mid-rail gate and every DAC gate, positive
into the well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - power-up, ``ss_cold``
     - power-up, ``ff_hot``
     - supply first, ``ss_cold``
     - supply first, ``ff_hot``
     - overload, ``ss_cold``
     - overload, ``ff_hot``
   * - mean current drawn from the vcm source
     - uA
     - -37.3
     - -21.6
     - 16.6
     - 15.6
     - 0.931
     - -0.25
   * - peak current drawn from the vcm source
     - uA
     - 99.8
     - 188
     - 143
     - 228
     - 88.3
     - 65.6
   * - peak current returned into the vcm source
     - uA
     - 489
     - 373
     - 51.4
     - 382
     - 21.4
     - 31.5
   * - largest one-clock mean returned into the vcm source
     - uA
     - 471
     - 364
     - 2.58
     - 17.2
     - -0.481
     - 0.724
   * - peak current drawn from the vrefp source
     - uA
     - 793
     - 2332
     - 217
     - 254
     - 78.3
     - 88.1
   * - largest one-clock mean drawn from the vrefp source
     - uA
     - 743
     - 2211
     - 131
     - 132
     - 7.32
     - 8.42
   * - peak current returned into the vrefp source
     - uA
     - 15.3
     - 18.5
     - 30.4
     - 39
     - 14.6
     - 13.8
   * - peak current drawn from the vrefn source
     - uA
     - 20.8
     - 56.6
     - 133
     - 142
     - 15.7
     - 54.1
   * - peak current returned into the vrefn source
     - uA
     - 223
     - 1941
     - 143
     - 168
     - 136
     - 154
   * - peak current returned into the vdd source
     - uA
     - 195
     - 266
     - 76.7
     - 198
     - -8.06
     - 156
   * - largest one-clock mean returned into the vdd source
     - uA
     - -1.61
     - -3.49
     - -1.03
     - -1.76
     - -155
     - -312
   * - mean current of all mid-rail wells
     - uA
     - -4.86e-05
     - 0.000249
     - -5.21e-05
     - -0.000199
     - -5.28e-05
     - -8.57e-05
   * - peak current of all mid-rail wells
     - uA
     - -1.2e-05
     - 1.16
     - -5.21e-05
     - -0.000199
     - -4.04e-05
     - 0.00122
   * - peak well current, stage-1 switches
     - uA
     - -2.15e-06
     - 1.16
     - -6e-06
     - -1.51e-05
     - -5.3e-06
     - 0.0014
   * - peak well current, stage-2 switches
     - uA
     - 1.21e-06
     - 0.000718
     - -2.3e-05
     - -4.19e-05
     - -1.2e-05
     - -3.08e-05
   * - peak well current, OTA1 CMFB switches
     - uA
     - -4.12e-06
     - -3.35e-05
     - -1.13e-05
     - -7.07e-05
     - -1.07e-05
     - -6.88e-05
   * - peak well current, OTA2 CMFB switches
     - uA
     - -4.12e-06
     - 0.000163
     - -1.18e-05
     - -7.16e-05
     - -1.14e-05
     - -5.32e-05
   * - peak well current, DAC reference gates of both stages
     - uA
     - -8.46e-06
     - 0.00547
     - -1.2e-05
     - -7.12e-05
     - -9.1e-06
     - 0.0249
   * - highest stage-1 output
     - V
     - 1.47
     - 1.96
     - 1.17
     - 1.47
     - 1.65
     - 1.89
   * - highest stage-2 output
     - V
     - 1.62
     - 2.05
     - 1.52
     - 1.73
     - 1.79
     - 2.1

The gates whose wells carry more than 0.1 uA at their peak in any run are listed below.

.. list-table::
   :header-rows: 1

   * - Gate
     - Peak at ``ss_cold`` (uA)
     - Peak at ``ff_hot`` (uA)
   * - ``xcore.xint1.xsumn``
     - below 0.1
     - 0.757
   * - ``xcore.xint1.xsump``
     - below 0.1
     - 0.402

Made by ``make vcm-well`` on revision 55f80dc, from the logs in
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

Test codes at mismatch samples
------------------------------

The offset bench and the testmode bench run at the first 4 fixed-seed mismatch samples at ``tt``,
because signoff runs samples from the first. The testmode bench runs the whole core with its logic
once for the gain code (tm = 10, +FS/4 selected) and once for the zero code (tm = 01, vcm selected).
The first instances of liamash_core are those of the offset bench in the same order, so a sample
gives the devices of stage 1 the same mismatch in both benches, and the offset (mV) is that of the
offset bench. The tester's gain is the gain code less the zero code, over 192. The gain error is
judged against +-4% and the zero code against +-8 codes.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset (mV)
     - Gain code
     - Gain error (%)
     - Zero code
     - Tester's gain
   * - 1
     - 1.13
     - 194
     - 1.04
     - 0
     - 1.010
   * - 2
     - 2.13
     - 194
     - 1.04
     - 2
     - 1.000
   * - 3
     - 0.45
     - 190
     - -1.04
     - 0
     - 0.990
   * - 4
     - -1.26
     - 190
     - -1.04
     - -2
     - 1.000

The most negative offset is -1.26 mV, at sample 4, with a gain code of 190, a zero code of -2 and a
tester's gain of 1.000. The most positive offset is 2.13 mV, at sample 2, with a gain code of 194, a
zero code of 2 and a tester's gain of 1.000.

Made by ``make code-extremes`` on revision 7b75ffb, from the logs in ``build/code-extremes``.

Sine records at the ends of the swing
-------------------------------------

The sine bench records 1024 clocks of the whole core with its logic, liamash_int1 from its
extraction, at two settings where the amplifiers swing near the ends of their headroom. The figures
before the replica cascode bias come from the same commands on revision af5c072. One record of this
loop scatters by about 1.5 dB in SNDR, and its in-band HD3 near -75 dBc is mostly quantization
noise, so the ota bench's gain over the swing is the figure that judges the amplifiers.

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - SNDR before (dB)
     - HD3 before (dBc)
     - SNDR (dB)
     - HD3 (dBc)
   * - -3 dBFS at ff_hot with the supply at 1.62 V
     - ``signoff sim signoff/liamash.toml sine --corner ff_hot --at vdd=1.62``
     - 68.42
     - -69.67
     - 68.21
     - -68.84
   * - -1 dBFS at ss_cold
     - ``signoff sim signoff/liamash.toml sine --corner ss_cold --at level_dbfs=-1``
     - 67.24
     - -67.79
     - 68.55
     - -70.15

Made by ``make swing-records`` on revision 3654074, from the logs in ``build/swing-records``.
