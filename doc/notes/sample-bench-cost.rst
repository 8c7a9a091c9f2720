Cost of the sample bench
========================

With the low-threshold stage-1 gates, the stage-2 gates on their own well and the amplifier with
the cascoded replica and larger cmfb switches all in place, the sample bench became several times
slower. At ff_hot it ran past the 30-minute time-out of signoff (``signoff sim signoff/liamash.toml
sample --corner ff_hot``), and at the crossed corners ff_85c_1v62, ff_m40c_1v98 and ss_85c_1v62 it
was stopped there too (``make crossed``). Each block change alone had left the bench at 5 to 7
minutes a corner.

Copies of the tt deck cut to the first 4 us (32 clocks, the power-up and the start of the +FS/4
segment) show where the time goes. The number of time points hardly moves, but the Newton
iterations do:

=============================================================  ===========  ==========
deck                                                           iterations   time points
=============================================================  ===========  ==========
stage-1 gates changed, amplifier and stage 2 as before         26,232       5,361
all three changes                                              45,519       5,707
all three, stage-2 gates as before                             94,836       7,105
all three, amplifier as before                                 30,258       5,447
all three, amplifier's well pair 10 um wide                    48,056       5,756
=============================================================  ===========  ==========

The extra iterations follow the amplifier netlist together with the stage-2 gates, and not the
strength of the well pair. The cause is not found yet. The bench keeps its record and its settings
and takes a time-out of 60 minutes, in signoff/liamash.toml and in the crossed-corner
configuration.

In the CI run of revision affcddb, with up to eight runs sharing the machine, the bench took
12.5 minutes at ss_cold and 21.5 minutes at tt, and at ff_hot it was stopped by the 60-minute
time-out. Its three rows stand in signoff/pending until the cause is found.
