Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification,
the plan and the locked limits, and again later by reading the plan against the specification.
Each finding below is a failing case that could be shown. The last column names the row, bench or
test that covers it now, or the pending entry that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Offset budgeted at 2 mV sigma passes all 30 fixed-seed samples only about half the time,
       because voff mismatch in moderate inversion and the PMOS folding sources were left out.
     - serious
     - Budget of abs(mean) + 3.4 sigma <= 5 mV, so sigma <= 1.3 mV split over pair, folding
       sources and sinks. g1 lowered to 0.25 to give the folding sources about 0.3 V of overdrive.
       An offset-compensated stage 1 follows if three recorded attempts fail.
     - offset row, 30 samples at tt (offset bench prints each sample)
   * - 2
     - 30 mV of comparator hysteresis widens E2 so that the gain code misses 4%.
     - serious
     - Every StrongARM node is reset, hysteresis <= 5 mV and flash offset sigma <= 3 mV. The tester's
       gain is the difference of the two codes.
     - gain_check row at every corner; comparator bench prints hysteresis and offset; ``make
       code-extremes`` runs both codes and the stage-1 offset at the first mismatch samples
       (doc/crossed_corners.rst); ``make code-mismatch`` forms both codes in the model at all 30
       samples with each sample's parameters: gain codes 190 to 196, zero codes -4 to 4
       (doc/model.rst)
   * - 3
     - About 1.3 s of CPU a whole-core clock puts CI over 30 minutes on 8 cores.
     - serious
     - Seconds a clock measured at tt and ss_cold and recorded; testmode runs tm = 10 alone; no job
       over 25 minutes, with saved nodes and step control before any record is shortened.
     - CPU figures and CI wall time in the README; see case 13 for the simulator settings that
       bring the cost of a clock with the logic back to that of the core alone
   * - 4
     - Each side of the folded cascode slews with half the tail, the summing-node feedthrough
       first drags the output the wrong way, and the constant-gm bias loses a third of its current
       at ss_cold, so the largest step needs 59 to 68 ns of the 57 available.
     - serious
     - g1 = 0.25 halves the step; OTA1 tail >= 24 uA and gm >= 155 uS at ss_cold.
     - settling_error row at every corner; settle bench at the six crossed corners
       (doc/crossed_corners.rst)
   * - 5
     - An unwindowed coherent record keeps the end term of the second-order shaped error in every
       bin and reads about 48 dB at 1024 points.
     - serious
     - Periodic Hann window, signal bin +-1, DC bins 0 and 1, an odd number of tone cycles.
     - tests/test_spectrum.py on the ideal loop equations (about 70 dB windowed, 48 dB without);
       function rows, whose record has 5 cycles in 1024 clocks
   * - 6
     - A testmode record of 288 clocks a mode ends before the last code bit.
     - serious
     - At least 300 clocks after the tm change; the post script demands exactly 16 bits under tvalid.
     - gain_check row; tests/test_testcode.py with a short frame and a garbled waveform
   * - 7
     - The stage-2 DAC mismatch term was understated about 40 times.
     - minor
     - Budget corrected to 1.6e-9 FS2 (82 dB alone).
     - the model, which takes each stage-2 element from the netlist; tests/test_model.py shows
       that 1% of element error stays within 1.5 dB of the ideal loop, as a first-order shaped
       term of 82 dB alone must, while 10% costs more than 3 dB
   * - 8
     - In mode 10 Cs1 kicks the +FS/4 tap while the flash may still be resolving on its neighbours.
     - minor
     - About 1 pF of MIM on flash taps 8, 12 and 16. The +FS/4 taps were first left undecoupled,
       which case 11 showed to be wrong, and now carry 1 pF each as well.
     - testmode bench at every corner
   * - 9
     - A settling bench driven by ideal 57 ns phases passes where the clock generator leaves about
       53.5 ns at ss_cold and 1.62 V.
     - serious
     - The settle bench takes its phases from the transistor clock generator at the same corner,
       loaded as in the core, and prints the integration window.
     - settling_error row (settle bench)
   * - 10
     - The stage-2 amplifier runs at two thirds of the bias with a lighter load, so its common-mode
       loop can have about 30 degrees where OTA1 has 45, and the SNDR record would hide it.
     - serious
     - The ota bench probes OTA2 in its own phi1 and phi2 networks with its own bias, and the
       phase margin figures are the worst of both amplifiers. The common-mode loop closes inside
       the amplifier, so its margin is taken from the output common-mode impedance with the CMFB
       node held and free rather than with a Middlebrook probe.
     - ota_phase_margin and cmfb_phase_margin rows (ota bench); OTA2 reads 84.8 and 80.4 deg at tt
   * - 11
     - The input mux of the first cut was a transmission gate with its well on vdd in series with
       the sampling gate, and the +FS/4 taps were undecoupled. At ss_cold the mux read about
       59 kohm at 0.9 V, the +FS/4 input was sampled 18.9% low and the pins showed a crossover
       nonlinearity near -31 dBc. This was the gain code of 162 and the 58.0 dB of the function
       row at ss_cold.
     - serious
     - The selection is the sampling gate itself: one gate a source, each on its own copy of
       phi1d gated by its select. Every mid-rail gate of stage 1 is one gate of low-threshold
       devices (nmos 20/0.15 um, pmos 10/0.35 um) with its well on vrefp, about 1.5 kohm at
       0.9 V in ss_cold. Taps 9 and 15 carry 1 pF of MIM.
     - sample bench and its row sample_input_error at every corner and the crossed corners;
       gain_check and function rows
   * - 12
     - A 512-clock sine record with 5 cycles put the tone at 78 kHz, so HD2 and HD3 fell out of
       band and the function rows could not see distortion.
     - serious
     - 1024 clocks with 5 cycles (39.1 kHz, HD3 at 117 kHz in band); the post script prints
       in-band HD2 and HD3.
     - function_typical and function rows; tests/test_spectrum.py checks the harmonic figure
   * - 13
     - An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole transient, which
       doubled the time points of every whole-core clock with the logic.
     - serious
     - ``set xtrtol=7`` in every deck with the logic and ``option klu`` before the transient of
       the whole-core decks idd, sine and testmode, never with .noise. Both were shown to leave
       the deterministic figures unmoved before they were adopted. The sample bench solves with
       Sparse 1.3, because KLU multiplied its Newton iterations after the block fixes were
       merged.
     - doc/notes/sim-settings.rst; CI wall time and seconds a clock in the README
   * - 14
     - The ota bench biased the amplifiers from ideal sources scaled by the supply, and its loop
       copies had vdd wells on the mid-rail gates and Cc lumped into Cb.
     - minor
     - Each pair of amplifiers takes its currents from its own liamash_bias at the same corner,
       and the loop networks repeat those of the integrators gate for gate.
     - ota_dc_gain, ota_phase_margin and cmfb_phase_margin rows
   * - 15
     - The offset bench tied vrefp and vrefn to vcm, so the charge of the DAC gates at 1.2 V and
       0.6 V never entered the offset.
     - minor
     - Real references through 20 ohm with their decoupling, and y1 alternating every clock.
     - offset row, 30 samples at tt
   * - 16
     - Cs1 had its met3 bottom plate on the summing side, opposite to Ci1 and all of stage 2.
     - minor
     - The bottom plate of Cs1 faces the sampled node.
     - lvs of the drawn integrator; the extracted rows
   * - 17
     - The pmos wells of the mid-rail gates sit on vcm and are forward biased when a plate rises
       above vcm, most at power-up and overload.
     - minor
     - The first cut drove about 64 uA into the external vcm in overload at ff_hot through the
       pin gates, the Ca switches and the CMFB switches of both amplifiers, and up to 669 uA at
       power-up. The stage-1 gates now have their wells on vrefp, and the stage-2 gates and the
       CMFB switches sit on a well node held at the higher of vdd and vcm by two small pmos,
       because vcm and the references come up before the supply (doc/notes/int1-vcm-wells.rst,
       int2-vcm-wells.rst, ota-cmfb-wells.rst).
     - power-up and overload runs of the vcmwell deck at ss_cold and ff_hot
       (``make vcm-well``, doc/crossed_corners.rst)
   * - 18
     - The supply current leaves out the test-mode logic and its output buffers.
     - minor
     - The logic's current from the flow's power report, given beside the analog current.
     - the flow bench prints the logic's current from the flow's power report (about 30 uA at
       1.8 V and 8 MHz), which doc/datasheet.rst gives beside the analog supply current
   * - 19
     - A +FS/4 or vcm gate sized to 2 kohm at ss_cold would carry about 0.41 pF of channel, and
       the half that each opening leaves on the plate is refilled from the tap every clock, which
       shifts the gain code by about -1.6%.
     - serious
     - The pin, vcm and +FS/4 gates are one low-threshold gate each (about 55 fF of channel),
       which is on in strong inversion at every tap at ss_cold, and the decoupled tap absorbs the
       kick (doc/notes/int1-fs4-gate.rst).
     - sample bench; gain_check row at every corner
   * - 20
     - The CI table put the 1024-clock sine job over the plan's rule for one job and left no
       margin for measurement.
     - serious
     - The table counts measured figures. No job over 65 minutes, CI within 90, the record never
       shortened. The 30-minute aim stays pending with its measured figure.
     - CI wall time in the README; ci_job_time in signoff/pending
   * - 21
     - The current budget still totalled 205 uA against a measured 251.8 uA, and a large pin gate
       adds gated-phase drive.
     - minor
     - The measured figure and the drive of the gated phases are carried in the budget.
     - supply_current row
   * - 22
     - Every DAC gate of both stages (20 liamash_tg units) had its pmos well on vdd and one terminal
       on vrefp or vrefn. With the references up before the supply, each junction was forward
       biased by up to 1.2 V, and the operating point with the supply at 0 V sent 14.0 mA from the
       references into vdd at ff_hot (10.4 mA at tt, 7.1 mA at ss_cold). With those wells mended,
       the folding sources of both amplifiers still returned 8.1 uA (tt) to 43.5 uA (ff_hot) into
       vdd, because the switches hold the amplifier outputs near vcm while every gate sits at 0 V.
     - serious
     - The wells of all 20 DAC gates are on vrefp, which no terminal exceeds in either power-up
       order. In liamash_ota the folding sources and their diode sit on the amplifier's switched
       well, and a small pmos holds vbp at that well while vdd is at 0 V, so the folding sources
       are off (doc/notes/dac-gate-wells.rst, ota-power-down.rst). That well pair is of
       low-threshold devices, since a standard pair let the well float at ss_cold once it held
       the folding sources (ota-well-pair.rst). The powerup bench reads at most 0.54 uA into an
       unpowered pin.
     - project row powerup_unpowered_current (powerup bench, four operating points, at most 1 uA
       at every corner); the power-up runs of ``make vcm-well`` in both orders, with the reference
       and supply currents and the DAC gate junctions (doc/crossed_corners.rst)
   * - 23
     - The ota bench stepped v1 to +-0.1 V only, while stage 1 swings +-0.26 V at -3 dBFS and
       +-0.3 V at full scale. On the extraction at ff, 85 C, 1.62 V the incremental gain between
       v1 = +0.2 and +0.3 V was 44.0 dB against the 60.0 dB that the bench reported, because the
       fixed cascode-bias diode left the pmos cascode of the rising output in triode. A 1024-clock
       record there reads 68.4 dB with HD3 at -69.7 dBc, and at ss_cold near full scale (-1 dBFS)
       67.2 dB with HD3 at -67.8 dBc.
     - serious
     - The pmos cascodes take vcp from a replica stack of a folding source and a cascode, so the
       split of the supply between them follows the bias current, the process and the
       temperature. The folding sources (W 96 um) and the cascodes (W 60 um) are wider, because
       no bias alone mended the former sizes. The bench prints the worst incremental gain at both
       ends and the centre of +-0.3 V for OTA1 and of +-0.4 V for OTA2
       (doc/notes/ota-cascode-swing.rst). At ff, 85 C, 1.62 V the gain over the swing reads
       56.2 dB and the largest step settles to 0.0075% (ota-well-pair.rst).
     - ota_dc_gain and the project row ota_dc_gain_ff_low_supply on the swing figure; the
       project row settling_error_ff_low_supply; the ota and settle benches at the six crossed
       corners (``make crossed``); the two 1024-clock records rerun after the change, outside CI
       (``make swing-records``, doc/crossed_corners.rst)
   * - 24
     - The specification names nfet_01v8, pfet_01v8 and cap_mim_m3_1 (and res_high_po). The
       mid-rail gates of both stages and the stage-2 well pair use nfet_01v8_lvt and
       pfet_01v8_lvt, and only the tools table said so. The well pair of each amplifier is now a
       pfet_01v8_lvt pair as well.
     - minor
     - Kept, because standard gates near 0.9 V at ss_cold are in weak inversion (21 kohm for a
       20/10 um gate with its well on vcm, 67 kohm on vdd). With three standard units the +FS/4
       input was sampled 0.57% FS low at ss_cold, and standard stage-2 gates returned up to 149 uA
       into vcm in overload at ff_hot. A standard well pair in the amplifier left its well
       floating at ss_cold. The departure is written down in the README.
     - the sections on departures from the specification in the README and in
       doc/datasheet.rst
