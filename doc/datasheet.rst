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
rising edge. The logic's outputs in the table pass the logic through d_cosim with a delay of
400 ps, so the flow's timing below gives the delay of the logic itself.

TIMING_TABLE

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

SPEC_TABLE

Supply current and area
-----------------------

SUPPLY_TABLE

Plots
-----

PLOTS

Departures from the specification
----------------------------------

DEPARTURES
