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
     - gain_check row at every corner; comparator bench prints hysteresis and offset; the mismatch
       run of both codes is pending (make target not built yet)
   * - 3
     - About 1.3 s of CPU a whole-core clock puts CI over 30 minutes on 8 cores.
     - serious
     - Seconds a clock measured at tt and ss_cold and recorded; testmode runs tm = 10 alone; no job
       over 25 minutes, with saved nodes and step control before any record is shortened.
     - CPU figures and CI wall time in the README; still open, because the logic's co-simulation
       more than doubles the cost of a clock and the sine record was cut to 512 clocks
   * - 4
     - Each side of the folded cascode slews with half the tail, the summing-node feedthrough
       first drags the output the wrong way, and the constant-gm bias loses a third of its current
       at ss_cold, so the largest step needs 59 to 68 ns of the 57 available.
     - serious
     - g1 = 0.25 halves the step; OTA1 tail >= 24 uA and gm >= 155 uS at ss_cold.
     - settling_error row at every corner; the crossed corners are pending
   * - 5
     - An unwindowed coherent record keeps the end term of the second-order shaped error in every
       bin and reads about 48 dB at 1024 points.
     - serious
     - Periodic Hann window, signal bin +-1, DC bins 0 and 1, an odd number of tone cycles.
     - tests/test_spectrum.py on the ideal loop equations (about 70 dB windowed, 48 dB without);
       function rows, whose record has 5 cycles in 512 clocks for CPU time
   * - 6
     - A testmode record of 288 clocks a mode ends before the last code bit.
     - serious
     - At least 300 clocks after the tm change; the post script demands exactly 16 bits under tvalid.
     - gain_check row; tests/test_testcode.py with a short frame and a garbled waveform
   * - 7
     - The stage-2 DAC mismatch term was understated about 40 times.
     - minor
     - Budget corrected to 1.6e-9 FS2 (82 dB alone).
     - the model's DAC-error term (pending with the model)
   * - 8
     - In mode 10 Cs1 kicks the +FS/4 tap while the flash may still be resolving on its neighbours.
     - minor
     - About 1 pF of MIM on flash taps 8, 12 and 16; the +FS/4 taps stay undecoupled.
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
