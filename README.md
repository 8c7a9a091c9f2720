# liamash

liamash is a fully differential MASH 1-1 switched-capacitor sigma-delta modulator on SKY130 for the
receive baseband of a low-power sub-GHz IoT radio. Stage 1 is a first-order loop with a 1-bit
quantizer. Stage 2 is a first-order loop with a 2-bit flash, fed with the quantization error of
stage 1. Because the multi-bit quantizer sits only in the last stage, the error of its DAC reaches
the output shaped by (1 - z^-1) and needs no calibration. The design point is 58 dB SNDR in a
125 kHz band at an 8 MHz clock (OSR 32) with less than 280 uA from a 1.8 V supply. A test mode
returns a serial gain-check code to a production tester.

```
 inp,inn  vcm  +FS/4 taps (decoupled)
    |      |      |
  [ stage-1 sampling gates, each on phi1d gated by its select ]<--- sel_in, sel_zero, sel_fs4 --+
    |                                                                                          |
  [ stage-1 integrator: OTA1, Cs1, Ci1 ]--v1--[ comparator ]--y1--+                            |
    ^  1-bit DAC: Cs1 to vrefp/vrefn          |                   |                            |
    +-----------------------------------------+-------------------+                            |
                                         v1 (Ca), y1 DAC (Cb)                                  |
  [ stage-2 integrator: OTA2, Ca, Cb, Cc, Ci2 ]--v2--[ 3 comparators ]--t1,t2,t3               |
    ^  2-bit thermometer DAC: 3 x Cc/3 to vrefp/vrefn       ^       |                          |
    +-------------------------------------------------------|-------+                          |
                                         [ res_high_po ladder ]                                |
  clk --[ clock generator ]-- phases     [ cascode bias ]-- OTA1, OTA2                         |
  y1, t1..t3 --[ logic, SystemVerilog ]-- y1_out, y2_out[1:0], tdo, tvalid, selects -----------+
```

The two streams leave the block raw: y1 from the stage-1 comparator and the 2-bit code of the
flash, registered by the test-mode logic on the falling clock edge. They are recombined as
Y = z^-1 Y1 + (1 - z^-1) Y2, which cancels the stage-1 error and leaves the flash error shaped by
(1 - z^-1)^2. In units of FS/3 the logic computes 3Y[n] = 6 y1[n-1] - 3 + 2 (y2[n] - y2[n-1]).

## Results

Every figure below comes from the CI run of revision f02e7eb (`make test`, which runs `signoff run`
on signoff/liamash.toml and signoff/liamash_int1.toml), unless the row names another run. That run
ended green, with SIGNOFF PASS for liamash and for liamash_int1. Its figures are those of the run
of 0dabb01 but for the two settling rows, whose bench now takes the step after twelve clocks. In
every bench that holds it, liamash_int1 is simulated from its extraction (capacitance only). The
other blocks are schematic netlists with junction areas and estimated wire loads, so signoff prints
"met on the schematic". The model takes its parameters from block runs at the same corner, with
liamash_int1 extracted. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high)
and ff_hot (1.98 V, 85 C, passives low).

| row or figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| SNDR, -3 dBFS, 255 cycles in 65536 clocks (sndr) | >= 58 dB | 69.6 | 69.2 | 69.2 | model |
| dynamic range, full-scale sine power over the error of a -60 dBFS record (dynamic_range, stretch) | >= 66 dB | 73.0 | 71.9 | 72.1 | model |
| model against transistors, recombined mean over 256 clocks, five DC inputs (model_agreement) | <= 1% FS | 0 to 0.26 | 0 to 0.26 | 0 to 0.26 | model and whole core |
| SNDR, whole core with logic, -3 dBFS, 5 cycles in 1024 clocks (function_typical, function) | >= 58 dB | 70.7 | 65.2 | 71.9 | extracted int1 |
| in-band HD3 of the same record | | -74.3 dBc | -65.8 dBc | -73.3 dBc | extracted int1 |
| gain-check code, error against 192 (gain_check) | +-4% | 192, 0% | 190, -1.04% | 190, -1.04% | extracted int1 |
| stage-1 OTA DC gain, worst incremental gain at both ends and the centre of +-0.3 V (ota_dc_gain) | >= 56 dB | 69.3 | 65.8 | 66.8 | extracted int1 |
| the same at ff_hot with 1.62 V (ota_dc_gain_ff_low_supply, project row) | >= 56 dB | | | 56.2 | extracted int1 |
| stage-1 settling error, largest step (settling_error) | <= 0.1% | 0.0246 | 0.0323 | 0.0049 | extracted int1 |
| the same at ff_hot with 1.62 V (settling_error_ff_low_supply, project row) | <= 0.1% | | | 0.0075 | extracted int1 |
| supply current, reference excluded (supply_current) | <= 280 uA | 259.6 | | | extracted int1 |
| the same at every corner, the sum of the blocks' supply pins (supply_current_corners, project stretch row) | | 259.6 | 178.1 | 358.6 | extracted int1 |
| stage-1 input offset, 30 fixed-seed samples (offset) | +-5 mV | -1.55 to +2.29 mV | | | extracted int1 |
| differential phase margin, worst of OTA1 and OTA2 (ota_phase_margin) | >= 60 deg | 64.9 | 62.8 | 66.5 | schematic loop copies |
| common-mode phase margin (cmfb_phase_margin) | >= 45 deg | 82.9 | 79.8 | 84.9 | schematic loop copies |
| bias start-up (bias_startup) | <= 10 us | 0 | 0.0367 | 0 | schematic |
| comparator decision at 1 mV (decision_time, stretch) | <= 5 ns | 1.47 | 2.36 | 1.21 | schematic |
| sampled input error, worst of +FS/4 and six pin levels (sample_input_error, project row) | <= 0.5% FS | 0.232 | 0.173 | 0.263 | extracted int1 |
| the same at ff_hot with -40 C (sample_input_error_ff_cold, project row) | <= 0.5% FS | | | 0.315 | extracted int1 |
| gated sampling phase after phi1, and its gap to phi2 (project rows, ns) | >= 0.5 ns | 1.25, 1.38 | 1.78, 1.89 | 0.923, 1.09 | extracted int1 |
| largest current into an unpowered pin, both power-up orders, clock low and high (powerup_unpowered_current, project row) | <= 1 uA | 0.0058 | 0.00005 | 0.54 | extracted int1 |
| latest change of a stage bit after the rising clock edge (stage_bits_valid, project row) | <= 50 ns | 4.31 | 7.56 | 3.71 | extracted int1 |
| latest change of y1_out or y2_out after the falling edge, into 50 fF (stream_delay, project row) | <= 20 ns | 0.918 | 1.04 | 0.866 | d_cosim logic |
| self-checking logic bench around the model's streams (logic_bench) | 0 failures | 0 | | | Icarus |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | Icarus |
| routing and antenna violations (flow_violations) | 0 | 0 | | | ORFS, sky130hd |
| worst setup and hold slack with a 5% derate (flow_slack) | >= 0 ns | 0.0884 | | | OpenSTA at ss_n40C_1v60 and ff_n40C_1v95 |

The four planted faults are caught: the dead start-up device of liamash_bias by bias_startup,
Ca built from 6 of its 12 units by sndr through the model, which reads the capacitors from the
netlist, the recombination with y1[n] in place of y1[n-1] by logic_bench, and a Ci1 unit wired
as Cs1 in the layout script by the LVS of liamash_int1. The reference current is 8.3 uA from
vrefp and 8.6 uA into vrefn at tt. The logic draws about 30 uA at 1.8 V and 8 MHz by the flow's
power report, apart from the analog supply (doc/datasheet.rst). The ss_cold sine record is
limited by its third harmonic, which the model has no term for, so the model reads about 4 dB
higher there (doc/model.rst).

## Use

Two commands set up and run everything on a machine with the tools below:

    make main        # builds the netlists, the layout and the logic, runs the whole core at tt, then the model's SNDR at tt
    make test        # unit tests of the measurement code and the model, then `signoff run` on each configuration

`bash .ci/run` installs the packages that the project uses and then runs `make test`.
While designing, `make bench BENCH=settle CORNER=ss_cold` runs one bench at one corner.

## Drawn integrator

liamash_int1 is drawn by layout/liamash_int1.tcl with the kit's device generators in Magic
(`make layout`, doc/liamash_int1_layout.png). Cs1 and Ci1 of both sides form a 5 x 2 common
centroid MIM array in a ring of dummies, the input pair is a common-centroid quad with dummies,
and the folding sources and sinks are interdigitated. The summing-node gates stand outside the
bottom-plate gates, so that neither bottom-plate track runs beside vcm
(doc/notes/int1-layout-offset.rst). `signoff run signoff/liamash_int1.toml` gives zero DRC
errors in KLayout and Magic, an LVS match (101 devices, 25 ports) and 3419 fF of extracted wiring.
Its area is 92,629 um2. In that configuration the drawn integrator is the only cell. The settle
bench takes the rest of the stage-1 loop (bias, clock generator, comparators and stage 2) from
their schematic netlists, which signoff reports as devices in no layout, and judges the settling
row on the extraction at every corner.

## Runs outside CI

These targets run outside CI, and their results are recorded in the files named:

| target | runs | recorded in |
|---|---|---|
| `make layout` | the Magic script of liamash_int1, into build/layout/liamash_int1.gds | |
| `make layout-png` | the picture of the layout | doc/liamash_int1_layout.png |
| `make crossed` | ota, settle, sample, comparator, bias and clockgen at six crossed corners | doc/crossed_corners.rst |
| `make vcm-well` | power-up with the references first and with the supply first, and overload, of the whole core at ss_cold and ff_hot: currents of vcm, vrefp, vrefn and vdd and of the wells | doc/crossed_corners.rst |
| `make comparator-mismatch` | 30 fixed-seed samples of the stage-1 and flash thresholds at tt | doc/crossed_corners.rst |
| `make zero-code` | the testmode record with tm = 01, whose code is ideally 0 | this file |
| `make code-extremes` | the stage-1 offset and both test codes at the first `CODE_SAMPLES` (4) mismatch samples at tt, naming the samples of most negative and most positive offset among them | doc/crossed_corners.rst |
| `make swing-records` | 1024-clock sine records at -3 dBFS at ff_hot with 1.62 V and at -1 dBFS at ss_cold | doc/crossed_corners.rst |
| `make model-corners` | the model bench at tt, ss_cold and ff_hot | doc/model.rst |
| `make sndr-amplitude` | the model's SNDR against input level from -80 to 0 dBFS at every corner | doc/model.rst, doc/sndr_amplitude.png |
| `make model-spectrum` | a 65536-clock spectrum of the model at the corner of lowest SNDR | doc/model.rst, doc/spectrum.png |
| `make code-mismatch` | the model bench over the 30 mismatch samples at tt, then both test codes of each sample in the model | doc/model.rst |
| `make logic-bench`, `make logic-reset`, `make logic-flow` | the logic's Icarus bench, its reset test and its OpenROAD flow, each as signoff runs it | |
| `make schematic-png` | the pictures of the amplifier and comparator schematics, from xschem under Xvfb, trimmed with ImageMagick | doc/liamash_ota.png, doc/liamash_comparator.png |
| `make area` | the area of the core: the drawn integrator from its signoff report, the rest from the device footprints of its netlists scaled by the ratio of drawn to footprint area of the integrator | doc/datasheet.rst |

The runs recorded here:

| run | result |
|---|---|
| `make crossed`, six crossed corners (revision 2985996, the design of 55f80dc; the ota bench again on af68acb with its nodeset; the settle bench again on 2847697) | every figure meets its bound: the settling error is 0.0075 to 0.044%, the lowest DC gain over the swing is 56.2 dB at ff, 85 C, 1.62 V, the lowest phase margin 61.9 deg, and the sampled input error 0.17 to 0.32% FS; doc/crossed_corners.rst |
| `make vcm-well`, liamash_int1 as its schematic because the deck reads device currents (revision 55f80dc) | no mid-rail or DAC gate well carries more than 1.16 uA at its peak at ss_cold or ff_hot, in either power-up order or in overload. In both orders every one-clock mean of the vdd current is drawn from the supply, where the DAC gate wells on vdd returned up to 8.7 mA in one clock at ff_hot. While the supply ramps with the references up, the switches conduct between the powered pins: up to 2.2 mA in one clock from vrefp at ff_hot, and up to 471 uA into vcm at ss_cold |
| `make swing-records`, 1024-clock sine records (revision 3654074, the design of 55f80dc) | -3 dBFS at ff_hot with 1.62 V: 68.2 dB, HD3 -68.8 dBc (68.4 dB and -69.7 dBc on af5c072, before the replica cascode bias). -1 dBFS at ss_cold: 68.6 dB, HD3 -70.2 dBc (67.2 dB and -67.8 dBc before); doc/crossed_corners.rst |
| `make zero-code` at tt (revision c1f0e83) | zero code 0, so the tester's gain at tt is (192 - 0) / 192 = 1.000 |
| `make model-corners` (revision 591a73d) | sndr 69.58, 69.17 and 69.18 dB and dr 72.95, 71.94 and 72.14 dB at tt, ss_cold and ff_hot; the ideal loop reads 69.66 dB on the same record; doc/model.rst |
| `make sndr-amplitude` and `make model-spectrum` (revision 591a73d) | the SNDR rises 1 dB a dB from -80 dBFS and peaks at 71.7, 70.4 and 71.9 dB between -2 and 0 dBFS; the worst corner is ss_cold, whose 65536-clock spectrum is doc/spectrum.png |
| `make code-mismatch`, 30 samples at tt (revision 515d855) | every sample meets sndr (68.55 to 69.84 dB); gain codes 190 to 196 (-1.04% to +2.08%), zero codes -4 to 4, tester's gain 0.990 to 1.010, at stage-1 offsets of -1.78 to +2.28 mV (samples 23 and 20); doc/model.rst |
| `make area` (revision 712f4d0, on the signoff report of liamash_int1 from the CI run of 1a4df89) | the drawn integrator 92,629 um2 and about 177,500 um2 estimated for the rest (footprint scale 14.6), about 0.27 mm2 in all; the logic adds 11,111 um2 (flow bench) |
| `make comparator-mismatch`, 30 samples at tt, schematic comparators and ladder (revision 39d69ed with uncommitted changes) | stage-1 threshold sigma 1.74 mV, flash 1.89 mV (plan: 3 mV) |
| `make code-extremes`, the stage-1 offset and both codes at mismatch samples 1 to 4 at tt (revision 7b75ffb, the design of 55f80dc) | gain codes 190 to 194 (-1.04% to +1.04%), zero codes -2 to 2, tester's gain 0.990 to 1.010, at stage-1 offsets of -1.26 to +2.13 mV (the 30 samples of CI span -1.55 to +2.29 mV, at samples 23 and 20). The core's first instances repeat those of the offset bench, so a sample gives stage 1 the same devices in both benches (doc/notes/mismatch-draw-order.rst). signoff runs samples from the first only, so reaching samples 20 and 23 would take 46 testmode records |

## CPU and CI time

With `set xtrtol=7` in the decks with the logic and `option klu` in the whole-core transients, a
whole-core clock costs about the same with the logic as without it (doc/notes/sim-settings.rst).
The sample bench is the exception: with KLU it took 17 times the Newton iterations of Sparse 1.3
at ff_hot, so it solves with Sparse (doc/notes/sample-bench-cost.rst).
The last whole `bash .ci/run`, on a clean clone of revision f02e7eb with an empty HOME and nothing
else on the 8-core machine, took 2572 s (43 min) and passed with the figures above. Its spec check
of liamash ran 2162 s on 8 workers, its faults check 244 s, and the configuration of liamash_int1
about 3 minutes. The agreement adds 15 records of 272 clocks, 4,080 whole-core clocks: each agree
run took 6.1 to 7.2 minutes, of which the transistor record took 256 to 303 s (0.9 to 1.1 s a
clock), 99 CPU minutes in all. The three 1050-clock sine records with the logic took 18.2 to 19.1
minutes each and were the longest jobs, the testmode records 5.6 to 5.7 minutes, the model bench
1.8 to 1.9 minutes a corner, the settle runs 1.8 to 2.3 minutes and the logic's flow 2.2 minutes.
The specification's aim of 30 minutes for CI is missed, and ci_job_time stands in signoff/pending
with this figure. The run of 0dabb01, whose settle bench took its step after two clocks, took
3244 s. The earlier runs without the model, on 1a4df89 and 55f80dc, took 1484 s and 1544 s.

## Blocks

| cell | form | contents |
|---|---|---|
| liamash_ota | xschem | folded cascode, NMOS input pair (W 60 L 1.65), pmos cascodes biased from a replica stack of a folding source and a cascode, switched-capacitor CMFB with a cascoded replica of the sinks; the CMFB switches and the folding sources on a well held at the higher of vdd and vcm, with vbp clamped to that well while vdd is at 0; every current mirrors ibias |
| liamash_tg | xschem | transmission gate |
| liamash_dacdrv | xschem | routes one DAC element to vrefp or vrefn during phi2d |
| liamash_comparator | xschem | StrongARM with a signal and a reference pair, reset on every node, SR latch |
| liamash_clockgen | xschem | non-overlapping two-phase generator with delayed phases and the comparator clock |
| liamash_bias | xschem | self-biased cascode constant-gm bias on res_high_po, with start-up |
| liamash_ladder | xschem | 24 res_high_po units from vrefn to vrefp, MIM on the flash and +FS/4 taps |
| liamash_int1 | SPICE, drawn | stage 1: OTA1, Cs1 = 250 fF, Ci1 = 1 pF, DAC switches, and the input selection as the sampling gates (pins, vcm, +FS/4 taps); every mid-rail gate is one gate of low-threshold devices, and every gate (DAC gates too) has its well on vrefp; drawn by layout/liamash_int1.tcl in Magic |
| liamash_int2 | SPICE | stage 2: OTA2 at two thirds of the bias, Ca, Cb, Cc, Ci2 on 41.7 fF units, mid-rail gates of low-threshold devices on a well that follows vdd, DAC gates with their wells on vrefp |
| liamash_phase_gate | SPICE | a gated copy of phi1d and its complement for each sampling gate, and the select inverters |
| liamash_core | SPICE | both integrators, four comparators, ladder, clock generator, bias, select gating; its first instances are those of the offset bench, so a mismatch sample draws the same stage-1 devices in both (doc/notes/mismatch-draw-order.rst) |
| liamash_logic | SystemVerilog | tm synchronizer, test-mode sequence, recombination, selects, registered streams; placed and routed by the stock OpenROAD flow on sky130hd (flow/), 346 cells with 57 flip-flops |
| liamash_logic_io | SPICE | the logic in ngspice through d_cosim and Icarus, each output through two inverters |

The leaf cells are drawn as wired schematics with the reasons for their sizes beside the devices
(doc/liamash_ota.png, doc/liamash_comparator.png). The model of the cascade, liamash/model.py,
is written as the loop equations, with its parameters from block runs at the same corner and
mismatch sample (doc/model.rst).

The core ports are vdd, vss, inp, inn, vrefp, vrefn, vcm, clk, sel_in, sel_zero, sel_fs4, y1, t1,
t2 and t3. The reference (vrefp 1.2 V, vrefn 0.6 V, vcm 0.9 V) and the clock come from outside.

## Departures from the specification

The specification names nfet_01v8, pfet_01v8 and cap_mim_m3_1 as the devices, with res_high_po
for the ladder. The gates that pass signals near mid rail use the kit's low-threshold devices
instead, nfet_01v8_lvt and pfet_01v8_lvt:

| cell | devices | where |
|---|---|---|
| liamash_int1 | liamash_int1_tg, nmos 20/0.15 um and pmos 10/0.35 um, well on vrefp | the pin, vcm and +FS/4 sampling gates, the bottom-plate gates and the summing-node gates (10 gates) |
| liamash_int2 | liamash_int2_gate, nmos 4/0.15 um and pmos 4/0.35 um, well on the switched well node | the gates of Ca, the share gates and the vcm gates of Cb and the Cc elements (16 gates) |
| liamash_int2 | pmos 1/0.35 um pair | the switched well node, tied to vdd in operation and to vcm while vdd is below vcm |
| liamash_ota | pmos 1/0.5 um pair (XMV1, XMV2) | the switched well node of each amplifier, which holds the CMFB switches and the folding sources |

Standard devices near 0.9 V at ss_cold are in weak inversion. A standard gate of 20/10 um reads
21 kohm at 0.9 V in ss_cold with its well on vcm and 67 kohm with its well on vdd, and a
stage-1 low-threshold unit reads 1.47 kohm there (doc/notes/int1-fs4-gate.rst). With three
standard units the +FS/4 input was sampled 0.57% FS low at ss_cold and the gain code read
-2.08%, and the standard stage-2 gates with their wells on vcm returned peaks of up to 149 uA
into the external vcm in overload at ff_hot (doc/notes/int2-vcm-wells.rst). A standard pmos
in the amplifier's well pair has 0.72 V of gate drive against about 0.95 V of threshold at
ss_cold, so the well floated once the folding sources sat on it, and the sampled input error
reached 0.80% FS at ss, -40 C, 1.62 V with low passives (doc/notes/ota-well-pair.rst). Every other device
is one that the specification names.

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

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog | the test-mode logic inside the transient (d_cosim) |
| xschem | netlists of the leaf cells, and their LVS views without wire loads |
| Magic, netgen, KLayout | layout of liamash_int1, its extraction, LVS and DRC (through signoff) |
| SKY130 (sky130A under PDK_ROOT) | devices nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt, cap_mim_m3_1, res_high_po |
| Yosys with read_slang, OpenROAD flow scripts, OpenSTA | the logic's flow on sky130hd and its timing at ss_n40C_1v60 and ff_n40C_1v95 |
| Python 3 with NumPy, pytest | measurement code, the model and their tests |
| matplotlib | the plots of the model's make targets |
| Xvfb, ImageMagick | the schematic pictures (`make schematic-png`, outside CI) |

`signoff run signoff/liamash.toml` judges every row of the specification at the corners tt,
ss_cold and ff_hot, with liamash_int1 simulated from its extraction in every bench that holds it.
`signoff run signoff/liamash_int1.toml` checks the drawn integrator: DRC in KLayout and Magic,
LVS in netgen, the capacitance extraction, and its settling on the extraction at every corner.
The rows not met yet and the parts not built yet are listed, each with its reason, in
signoff/pending, which CI prints. While any row stands there the verdict is
SIGNOFF OPEN, which is not a sign-off.

## Documents

doc/datasheet.rst is the reference manual of the macro: pins, timing, the test-mode protocol,
every row's figure at each corner, supply current by block, and area. doc/model.rst describes the
model, where each parameter comes from, and its recorded runs. doc/design_review.rst keeps the
failing cases found in the plan and in the first cut, and the test or run that covers each. doc/crossed_corners.rst holds the runs outside CI that its make
targets write. doc/notes/ holds a short note for each design failure met while building the
blocks, with its cause and fix.
