# liamash

liamash is a fully differential MASH 1-1 switched-capacitor sigma-delta modulator on SKY130 for the
receive baseband of a low-power sub-GHz IoT radio. Stage 1 is a first-order loop with a 1-bit
quantizer. Stage 2 is a first-order loop with a 2-bit flash, fed with the quantization error of
stage 1. Because the multi-bit quantizer sits only in the last stage, the error of its DAC reaches
the output shaped by (1 - z^-1) and needs no calibration. The design point is 58 dB SNDR in a
125 kHz band at an 8 MHz clock (OSR 32) with less than 280 uA from a 1.8 V supply. A test mode
returns a serial gain-check code to a production tester.

```
 inp,inn  vcm  fs/4 taps
    |      |      |
  [ input mux ]<--------------------- sel_in, sel_zero, sel_fs4 ----+
    |                                                               |
  [ stage-1 integrator: OTA1, Cs1, Ci1 ]--v1--[ comparator ]--y1--+ |
    ^  1-bit DAC: Cs1 to vrefp/vrefn          |                   | |
    +-----------------------------------------+-------------------+ |
                                         v1 (Ca), y1 DAC (Cb)       |
  [ stage-2 integrator: OTA2, Ca, Cb, Cc, Ci2 ]--v2--[ 3 comparators ]--t1,t2,t3
    ^  2-bit thermometer DAC: 3 x Cc/3 to vrefp/vrefn       ^       |
    +-------------------------------------------------------|-------+
                                         [ res_high_po ladder ]
  clk --[ clock generator ]-- phases     [ cascode bias ]-- OTA1, OTA2
  y1, t1..t3 --[ logic, SystemVerilog ]-- y1_out, y2_out[1:0], tdo, tvalid
```

The two streams leave the block raw: y1 from the stage-1 comparator and the 2-bit code of the
flash, registered by the test-mode logic on the falling clock edge. They are recombined as
Y = z^-1 Y1 + (1 - z^-1) Y2, which cancels the stage-1 error and leaves the flash error shaped by
(1 - z^-1)^2. In units of FS/3 the logic computes 3Y[n] = 6 y1[n-1] - 3 + 2 (y2[n] - y2[n-1]).

## Results

This is the first cut on transistors. Every figure below is from the schematic netlists (leaf
cells from xschem with junction areas and estimated wire loads, no layout), at the typical corner
tt (1.8 V, 27 C) unless the table says otherwise, and names the run that made it. Each run is
`signoff sim signoff/liamash.toml BENCH --corner CORNER` on the netlists of this revision (the
offset with `--samples 30`); the stretch and design figures come from the same benches.

| row or figure | limit | result | corners | run |
|---|---|---|---|---|
| SNDR, whole core with logic, -3 dBFS, 5 cycles in 512 clocks (function_typical) | >= 58 dB | 71.9 dB | tt | sine bench, schematic |
| the same at every corner (function) | >= 58 dB | 71.9 dB, 58.0 dB, 73.4 dB | tt, ss_cold, ff_hot | sine bench, schematic |
| supply current, reference excluded (supply_current) | <= 280 uA | 251.8 uA | tt | idd bench, schematic |
| reference current from vrefp | reported | 8.5 uA | tt | idd bench, schematic |
| gain-check code at +FS/4, error against 192 (gain_check) | +-4% | +1.0% (194), -15.6% (162), 0.0% (192) | tt, ss_cold, ff_hot | testmode bench, schematic |
| stage-1 settling error, largest step, real clock generator (settling_error) | <= 0.1% | 0.050%, 0.019%, 0.042% | tt, ss_cold, ff_hot | settle bench, schematic |
| stage-1 integration window, phi2d rise to phi2 fall | | 59.3, 57.9, 60.0 ns | tt, ss_cold, ff_hot | settle bench, schematic |
| stage-1 input offset, 30 fixed-seed samples (offset) | +-5 mV | -2.27 to +1.93 mV, sigma 0.91 mV | tt | offset bench, schematic |
| bias start-up after the supply reaches 90% (bias_startup) | <= 10 us | 0, 0.04, 0 us | tt, ss_cold, ff_hot | bias bench, schematic |
| bias outputs ibias1, ibias2 | | 5.00 / 3.33 uA (3.85 / 2.56 at ss_cold, 6.61 / 4.39 at ff_hot) | all three | bias bench, schematic |
| comparator decision at 1 mV (decision_time, stretch) | <= 5 ns | 1.47, 2.39, 1.22 ns | tt, ss_cold, ff_hot | comparator bench, schematic |
| comparator hysteresis | <= 5 mV | 0.04 mV | all three | comparator bench, schematic |
| stage-1 OTA DC gain with the CMFB switching (ota_dc_gain) | >= 56 dB | 71.5, 76.9, 70.5 dB | tt, ss_cold, ff_hot | ota bench, schematic |
| differential phase margin, worst of OTA1 and OTA2 in both phases (ota_phase_margin) | >= 60 deg | 77.2, 79.0, 77.9 deg | tt, ss_cold, ff_hot | ota bench, schematic |
| common-mode phase margin, worst of both amplifiers (cmfb_phase_margin) | >= 45 deg | 80.4, 77.8, 81.7 deg | tt, ss_cold, ff_hot | ota bench, schematic |
| OTA1 gm, tail current, unity-gain frequency | | 331 uS, 38.5 uA, 22.8 MHz (280 uS, 25.5 uA, 19.7 MHz at ss_cold) | | ota bench, schematic |
| model rows (sndr, dynamic_range, model_agreement) | | not built | | pending |
| logic rows (logic_bench, logic_reset, flow_violations, flow_slack) | | not built as signoff benches | | pending |

CPU time of a whole-core clock, from the analysis time that ngspice reports for the idd bench
(48 clocks, the core alone): 4.2 s at tt (202 s, with eight other runs on the machine) and 3.5 s
at ss_cold (170 s, with four others). With the test-mode logic in the same transient a clock costs
8.9 s at tt (testmode bench, 320 clocks, 2861 s with eight runs sharing the machine), because the co-simulation more than doubles the
time points. The sine record was therefore cut to 512 clocks, and the sine and testmode jobs still
run far over the 25-minute aim for one CI job. A whole CI run has not been timed yet. With eight
runs sharing the machine, the sine job took 4493 s of analysis at tt (75 min) and the testmode
job 3124 s at ss_cold.

## Blocks

| cell | form | contents |
|---|---|---|
| liamash_ota | xschem | folded cascode, NMOS input pair, switched-capacitor CMFB; every current mirrors ibias |
| liamash_tg | xschem | transmission gate |
| liamash_dacdrv | xschem | routes one DAC element to vrefp or vrefn during phi2d |
| liamash_comparator | xschem | StrongARM with a signal and a reference pair, reset on every node, SR latch |
| liamash_clockgen | xschem | non-overlapping two-phase generator with delayed phases and the comparator clock |
| liamash_bias | xschem | self-biased cascode constant-gm bias on res_high_po, with start-up |
| liamash_ladder | xschem | 24 res_high_po units from vrefn to vrefp, MIM on the flash taps |
| liamash_int1 | SPICE | stage 1: OTA1, Cs1 = 250 fF, Ci1 = 1 pF, input and DAC switches |
| liamash_int2 | SPICE | stage 2: OTA2 at two thirds of the bias, Ca, Cb, Cc, Ci2 on 41.7 fF units |
| liamash_core | SPICE | both integrators, four comparators, ladder, clock generator, bias, input mux |
| liamash_logic | SystemVerilog | tm synchronizer, test-mode sequence, recombination, selects, registered streams |
| liamash_logic_io | SPICE | the logic in ngspice through d_cosim and Icarus, each output through two inverters |

The core ports are vdd, vss, inp, inn, vrefp, vrefn, vcm, clk, sel_in, sel_zero, sel_fs4, y1, t1,
t2 and t3. The reference (vrefp 1.2 V, vrefn 0.6 V, vcm 0.9 V) and the clock come from outside.

## Test mode

| tm[1:0] | input | output |
|---|---|---|
| 00, 11 | pins inp, inn | streams only |
| 01 | both inputs at vcm | zero code, ideally 0 |
| 10 | +FS/4 ladder taps (0.15 V differential) | gain code, ideally 256 x 3 / 4 = 192 |

After tm changes to 01 or 10 (two synchronizing flops) the logic waits 16 flush clocks, sums 3Y
over 256 clocks into a 16-bit two's complement register, and shifts it out on tdo, MSB first,
over 16 clocks with tvalid high. tdo and tvalid change on the falling clock edge and are read on
the rising edge. The sequence repeats while tm holds, so a tester changes tm only after tvalid
falls. The tester's gain is (code at 10 minus code at 01) / 192.

## Use

Two commands set up and run everything on a machine with the tools below:

    make main        # builds the netlists and the logic, runs the whole core at tt and prints its SNDR
    make test        # unit tests of the measurement code, then `signoff run` on each configuration

`bash .ci/run` installs the packages that the project uses and then runs `make test`.
While designing, `make bench BENCH=settle CORNER=ss_cold` runs one bench at one corner, and
`make zero-code` runs the testmode record with tm = 01, whose code is ideally 0.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog | the test-mode logic inside the transient (d_cosim) |
| xschem | netlists of the leaf cells |
| SKY130 (sky130A under PDK_ROOT) | devices nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po |
| Python 3 with NumPy, pytest | measurement code and its tests |

`signoff run signoff/liamash.toml` judges every row of the specification at the corners tt,
ss_cold and ff_hot. The rows not met yet and the parts not built yet are listed, each with its
reason, in signoff/pending, which CI prints. While any row stands there the verdict is
SIGNOFF OPEN, which is not a sign-off.

## Documents

doc/design_review.rst keeps the failing cases found in the plan and the test or run that covers
each. doc/notes/ holds a short note for each design failure met while building the blocks, with
its cause and fix.
