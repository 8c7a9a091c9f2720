liamash
=======

liamash is a fully differential MASH 1-1 switched-capacitor sigma-delta modulator on SKY130 for
the receive baseband of a low-power sub-GHz radio. It converts a 125 kHz band at an 8 MHz clock
(oversampling ratio 32) and returns two raw streams, a 1-bit stream from stage 1 and a 2-bit
stream from stage 2, which a decimator outside the macro recombines. A production test mode
returns a serial gain-check code to a tester.

Stage 1 is a first-order loop with a 1-bit quantizer: a parasitic-insensitive integrator around a
folded-cascode amplifier with switched-capacitor common-mode feedback, followed by a StrongARM
comparator. Stage 2 is the same integrator, fed with the quantization error of stage 1 and
followed by a 2-bit flash of three StrongARM comparators on a res_high_po ladder. Because the
multi-bit quantizer sits only in the last stage, the error of its 3-element DAC reaches the output
shaped by (1 - z^-1) and needs no trim. A non-overlapping clock generator and a cascode
constant-gm bias complete the macro. The clock, the references and the common mode come from
outside.

.. image:: liamash_int1_layout.png
   :width: 45%

The stage-1 integrator (above) is drawn and every figure that involves it comes from its
extraction. The other blocks are simulated from their schematics with junction areas and
estimated wire loads.

Operation
---------

Voltages are normalized to the differential reference vrefp - vrefn = 0.6 V, so full scale is
+-1 (+-0.6 V differential). At clock n the comparators decide Y1[n] = sign(V1[n]) and Y2[n] in
{+-1, +-1/3}, with flash thresholds at 0 and +-1/3 of full scale on V2, and the integrators move by

    V1[n+1] = V1[n] + g1 (X[n] - Y1[n])

    V2[n+1] = V2[n] + a V1[n] - b Y1[n] - c Y2[n]

with g1 = 0.25, a = 2, b = 0.5 and c = 0.5 set by unit capacitor ratios. The decimator
recombines the streams as Y = z^-1 Y1 + (1 - z^-1) Y2, which cancels the stage-1 error and
leaves Y = z^-2 X + (1 - z^-1)^2 E2. In units of FS/3, with y1 in {0, 1} and y2 in {0, 1, 2, 3}
as the macro delivers them,

    3Y[n] = 6 y1[n-1] - 3 + 2 (y2[n] - y2[n-1])

which ranges from -9 to 9.

.. list-table:: Capacitors
   :header-rows: 1

   * - Capacitor
     - Value
     - Units
     - Role
   * - Cs1
     - 250 fF
     - 1 Cu1 (250 fF)
     - stage-1 sampling and 1-bit DAC
   * - Ci1
     - 1 pF
     - 4 Cu1
     - stage-1 integration, g1 = 0.25
   * - Ca
     - 500 fF
     - 12 Cu2 (41.7 fF)
     - stage-2 sampling of V1, a = 2
   * - Cb
     - 125 fF
     - 3 Cu2
     - stage-2 DAC of Y1, b = 0.5
   * - Cc
     - 3 x 41.7 fF
     - 1 Cu2 each
     - 2-bit thermometer DAC, c = 0.5
   * - Ci2
     - 250 fF
     - 6 Cu2
     - stage-2 integration

Pins
----

.. list-table:: Analog core (liamash_core)
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - inp, inn
     - input
     - vcm +- 0.3 V
     - differential input, full scale +-0.6 V
   * - vrefp, vrefn
     - input
     - 1.2 V, 0.6 V
     - reference, from a buffer with about 100 pF of decoupling
   * - vcm
     - input
     - 0.9 V
     - common mode of the input and both integrators
   * - clk
     - input
     - 8 MHz, 50%
     - sampling clock
   * - sel_in, sel_zero, sel_fs4
     - input
     - CMOS, one-hot
     - input selection: the pins, both inputs on vcm, or the +FS/4 ladder taps
   * - y1
     - output
     - CMOS
     - stage-1 bit
   * - t1, t2, t3
     - output
     - CMOS, thermometer
     - stage-2 flash bits

.. list-table:: Test-mode logic (liamash_logic, sky130_fd_sc_hd)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the core's clock; the logic acts on its falling edge
   * - rst_n
     - input
     - asynchronous reset, active low
   * - tm[1:0]
     - input
     - test mode, through two synchronizing flops
   * - y1, t[2:0]
     - input
     - the core's stage bits
   * - y1_out, y2_out[1:0]
     - output
     - registered streams, y2_out the binary value of the thermometer
   * - sel_in, sel_zero, sel_fs4
     - output
     - input selection of the core
   * - tdo, tvalid
     - output
     - serial test code and its frame

Timing
------

Clock high is the sampling phase (phi1) and clock low the integration phase (phi2). The
comparators evaluate when phi2d falls, just after the rising clock edge, and their set-reset
latches hold y1 and t1 to t3 until the next evaluation. The logic registers the bits on the
falling clock edge and drives y1_out and y2_out from it, so a receiver reads the streams on the
rising edge. The stream delays in the table include the 400 ps that the d_cosim model of the
logic adds, and the flow's timing below gives the delay of the placed and routed logic.

.. list-table:: Stage bits and streams, whole core with its logic (timing bench, CI run of revision 0dabb01)
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - y1 settled after the rising clock edge, latest (ns)
     - 4.16
     - 5.94
     - 3.50
   * - t1 to t3 settled after the rising clock edge, latest (ns)
     - 4.31
     - 7.56
     - 3.71
   * - first change of a stage bit after the rising edge (ns)
     - 3.30
     - 4.55
     - 2.69
   * - y1_out, y2_out change after the falling clock edge, into 50 fF (ns)
     - 0.92
     - 1.04
     - 0.87

A stage bit can change from 2.7 ns after a rising edge and has settled by 7.6 ns at the latest
(ss_cold). It then holds until the next evaluation, so the logic registers it at the falling edge
with more than 50 ns to spare. The logic itself was timed after the stock OpenROAD flow at
ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate, with its inputs arriving 6 ns after the rising
edge, the selects due 5 ns and the streams and tdo due 20 ns before the next rising edge. The
worst setup slack is 39.67 ns (ss_n40C_1v60) and the worst hold slack 0.088 ns (ff_n40C_1v95),
from the flow bench of the same CI run.

Test mode
---------

The test mode returns two serial codes to a production tester, from which it computes the
modulator's gain with the offset removed. tm[1:0] is taken on the falling clock edge through two
synchronizing flops.

.. list-table::
   :header-rows: 1

   * - tm[1:0]
     - Input of stage 1
     - Output
   * - 00, 11
     - the pins inp and inn (sel_in)
     - the streams only
   * - 01
     - both inputs on vcm (sel_zero)
     - zero code, ideally 0
   * - 10
     - the +FS/4 ladder taps, +0.15 V differential (sel_fs4)
     - gain code, ideally 256 x 3 / 4 = 192

The selects follow tm two falling edges after the edge that takes it, and they change while phi1d
is low, so a gated sampling phase never carries a short pulse. After a change to 01 or 10 the
logic lets 16 clocks flush the loops, then sums 3Y over 256 clocks into a 16-bit two's complement
register and shifts the sum out on tdo, MSB first, over 16 clocks with tvalid high. tdo and tvalid
change on the falling clock edge and are read on the rising edge. tvalid rises 274 falling edges
after the edge that takes the new tm, the last bit leaves about 291 clocks after the tm change,
and the frame repeats every 288 clocks while tm holds. A change of tm restarts the sequence, so a
tester changes tm only after tvalid falls and gives each mode at least 300 clocks.

The tester's gain is (code at 10 minus code at 01) / 192. Each code can miss its ideal value by
the quantization terms at the ends of the sum, at most 4.3 codes with 5 mV of comparator
hysteresis, and the zero code carries the stage-1 offset (one code is 0.78 mV of differential input).
The difference of the two codes removes the offset and doubles the end terms.

Specification
-------------

Every row of the specification and the project's own rows, with the figure at each corner from the
CI run of revision 0dabb01 (``make test``). The settling rows come from the settle runs of revision
2847697, whose bench takes the step after twelve clocks. The source says whether a figure comes
from the model, from the schematic netlists of the leaf cells, or from the extraction of the drawn
stage-1 integrator. A figure of the model takes its parameters from block runs at the same corner,
with the integrator extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - SNDR, -3 dBFS tone near 31 kHz, 125 kHz band (sndr)
     - >= 58 dB
     - 69.6
     - 69.2
     - 69.2
     - model
   * - dynamic range (dynamic_range, stretch)
     - >= 66 dB
     - 73.0
     - 71.9
     - 72.1
     - model
   * - model against transistors, recombined mean at five DC inputs (model_agreement)
     - <= 1% FS
     - 0 to 0.26
     - 0 to 0.26
     - 0 to 0.26
     - model and transistors
   * - SNDR of the whole core with its logic, -3 dBFS, 1024 clocks (function_typical, function)
     - >= 58 dB
     - 70.7
     - 65.2
     - 71.9
     - extracted
   * - gain-check code against 192 (gain_check)
     - +-4%
     - 0 (192)
     - -1.04 (190)
     - -1.04 (190)
     - extracted, with logic
   * - stage-1 OTA DC gain over the +-0.3 V swing (ota_dc_gain)
     - >= 56 dB
     - 69.3
     - 65.8
     - 66.8
     - extracted
   * - stage-1 settling error, largest step (settling_error)
     - <= 0.1%
     - 0.0246
     - 0.0323
     - 0.0049
     - extracted, settle runs of 2847697
   * - supply current, 1.8 V, 27 C, reference excluded (supply_current)
     - <= 280 uA
     - 259.6
     - 
     - 
     - extracted
   * - stage-1 input offset, 30 mismatch samples (offset)
     - +-5 mV
     - -1.55 to +2.29
     - 
     - 
     - extracted
   * - comparator decision at 1 mV (decision_time, stretch)
     - <= 5 ns
     - 1.47
     - 2.36
     - 1.21
     - schematic
   * - OTA differential phase margin (ota_phase_margin)
     - >= 60 deg
     - 64.9
     - 62.8
     - 66.5
     - schematic
   * - common-mode loop phase margin (cmfb_phase_margin)
     - >= 45 deg
     - 82.9
     - 79.8
     - 84.9
     - schematic
   * - bias start-up (bias_startup)
     - <= 10 us
     - 0
     - 0.0367
     - 0
     - schematic
   * - logic bench failures (logic_bench)
     - 0
     - 0
     - 
     - 
     - Icarus
   * - unknown outputs after reset (logic_reset)
     - 0
     - 0
     - 
     - 
     - Icarus
   * - routing and antenna violations (flow_violations)
     - 0
     - 0
     - 
     - 
     - OpenROAD flow
   * - worst slack, 5% derate (flow_slack)
     - >= 0 ns
     - 0.0884 (hold, ff_n40C_1v95)
     - 
     - 
     - OpenSTA
   * - OTA DC gain at ff_hot with 1.62 V (project row)
     - >= 56 dB
     - 
     - 
     - 56.2
     - extracted
   * - settling error at ff_hot with 1.62 V (project row)
     - <= 0.1%
     - 
     - 
     - 0.0075
     - extracted, settle runs of 2847697
   * - sampled input error, +FS/4 and pin levels (project row)
     - <= 0.5% FS
     - 0.232
     - 0.173
     - 0.263
     - extracted
   * - the same at ff_hot with -40 C (project row)
     - <= 0.5% FS
     - 
     - 
     - 0.315
     - extracted
   * - gated sampling phase after phi1 (project row)
     - >= 0.5 ns
     - 1.25
     - 1.78
     - 0.923
     - extracted
   * - gated sampling phase to phi2 (project row)
     - >= 0.5 ns
     - 1.38
     - 1.89
     - 1.09
     - extracted
   * - current into an unpowered pin, either power-up order (project row)
     - <= 1 uA
     - 0.0058
     - 0.00005
     - 0.54
     - extracted
   * - latest stage bit after the rising edge (project row)
     - <= 50 ns
     - 4.31
     - 7.56
     - 3.71
     - extracted
   * - latest stream change after the falling edge (project row)
     - <= 20 ns
     - 0.918
     - 1.04
     - 0.866
     - extracted, logic in d_cosim

The noise of the model is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. It is the kT/C noise of Cs1 in phi1 and the .noise output of the
phi2 network, drawn as seeded Gaussian samples: 271, 224 and 310 uV rms referred to the input at
tt, ss_cold and ff_hot. The transistor record at ss_cold is limited by its third harmonic
(-65.8 dBc), which the model has no term for, so the model reads about 4 dB higher there. Over
the 30 fixed-seed mismatch samples at tt, the model gives gain codes of 190 to 196 and zero codes
of -4 to 4, so the tester's gain lies between 0.990 and 1.010 (``make code-mismatch``, doc/model.rst).

Supply current and area
-----------------------

The supply current of the core is taken from a transient in normal operation with a small
differential input, as the mean over 32 clocks (supply bench, CI run of revision 0dabb01). The
bench places the core's instances at the top level with an ammeter in the supply pin of each
block, so the split below adds up to the total. The reference current flows from the external
reference buffer and is not part of the supply current.

.. list-table:: Supply current by block (uA), normal operation
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - clock generator
     - 32.9
     - 28.0
     - 40.5
   * - phase gating and select inverters
     - 1.9
     - 1.6
     - 3.3
   * - stage-1 integrator (OTA1, DAC driver)
     - 117.9
     - 78.1
     - 162.9
   * - stage-2 integrator (OTA2, DAC drivers)
     - 74.3
     - 44.5
     - 110.8
   * - bias
     - 18.3
     - 14.1
     - 24.3
   * - four comparators
     - 14.2
     - 11.9
     - 16.8
   * - core in all
     - 259.6
     - 178.1
     - 358.6
   * - reference, from vrefp
     - 8.3
     - 7.9
     - 9.0
   * - reference, into vrefn
     - 8.6
     - 8.3
     - 9.0
   * - common mode, returned into the vcm source
     - 1.2
     - 1.2
     - 0.7

The test-mode logic runs from the digital supply. Its current, from the power report of the
stock OpenROAD flow at the typical corner (1.8 V, 25 C) with OpenSTA's default switching
activity, is about 30 uA at 8 MHz, about half of it in the clock tree. It is given apart from
the analog supply current, which the specification bounds.

.. list-table:: Area
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - stage-1 integrator, drawn
     - 92,629 um2
     - layout (signoff report of liamash_int1)
   * - rest of the core
     - about 177,500 um2
     - estimate (``make area``): device footprints of the netlists, scaled by the ratio of drawn
       to footprint area of the integrator (14.6)
   * - core in all
     - about 0.27 mm2
     - estimate
   * - test-mode logic
     - 3,887 um2 of cells in an 11,111 um2 block
     - OpenROAD flow on sky130hd, 346 cells with 57 flip-flops

Plots
-----

.. figure:: spectrum.png
   :width: 80%

   Spectrum of the model at ss_cold, the corner of lowest SNDR: a -3 dBFS tone of 255 cycles in
   65536 clocks, periodic Hann window (``make model-spectrum``, doc/model.rst).

.. figure:: sndr_amplitude.png
   :width: 80%

   SNDR of the model against input level at the three corners (``make sndr-amplitude``,
   doc/model.rst). The dynamic range row reads the full-scale sine power over the in-band error
   of a -60 dBFS record.

.. figure:: liamash_ota.png
   :width: 100%

   liamash_ota, the folded-cascode amplifier of both integrators. The local bias at the left
   mirrors ibias into the folding-source gate vbp, the cascode gates vcp and vcn, and the
   reference vbref of the common-mode loop, where vcp comes from a replica stack of a folding
   source and a cascode. The NMOS input pair and its tail sit in the middle between the two
   mirrored columns of folding sources, pmos cascodes, nmos cascodes and sinks. Below them, the
   switched-capacitor common-mode feedback refreshes its share capacitors to vcm and vbref in
   phi2 and shares them with the sense capacitors in phi1. The well pair at the right holds the
   CMFB switches and the folding sources at the higher of vdd and vcm (``make schematic-png``).

.. figure:: liamash_comparator.png
   :width: 100%

   liamash_comparator, the StrongARM of the stage-1 and flash decisions. Each of its two tails
   carries one signal and one reference device, so a flash comparator is balanced at its ladder
   threshold. Every internal node is reset while clk is low, dummy devices on clk cancel the
   kickback into the inputs, and inverters drive a NOR set-reset latch that holds q and qb
   through the reset phase (``make schematic-png``).

Departures from the specification
----------------------------------

The specification names nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po as the devices.
The gates that pass signals near mid rail use the kit's low-threshold devices instead, because
standard devices near 0.9 V at ss_cold are in weak inversion: a standard gate of 20/10 um reads
21 kohm at 0.9 V in ss_cold with its well on vcm and 67 kohm with its well on vdd, against
1.47 kohm for a stage-1 low-threshold unit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Where
   * - liamash_int1
     - nfet_01v8_lvt 20/0.15 um and pfet_01v8_lvt 10/0.35 um, well on vrefp
     - the pin, vcm and +FS/4 sampling gates, the bottom-plate gates and the summing-node gates
   * - liamash_int2
     - nfet_01v8_lvt 4/0.15 um and pfet_01v8_lvt 4/0.35 um, well on the switched well node
     - the gates of Ca, the share gates and the vcm gates of Cb and the Cc elements
   * - liamash_int2
     - pfet_01v8_lvt 1/0.35 um pair
     - the switched well node, at the higher of vdd and vcm
   * - liamash_ota
     - pfet_01v8_lvt 1/0.5 um pair
     - the switched well of each amplifier, which holds the CMFB switches and the folding sources
