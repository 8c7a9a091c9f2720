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

RESULTS

## Use

Two commands set up and run everything on a machine with the tools below:

    make main        # builds the netlists and the logic, runs the whole core at tt and prints its SNDR
    make test        # unit tests of the measurement code, then `signoff run` on each configuration

`bash .ci/run` installs the packages that the project uses and then runs `make test`.
While designing, `make bench BENCH=ota CORNER=ss_cold` runs one bench at one corner.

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
