Cost of the sample bench
========================

Failure
-------

With the low-threshold stage-1 gates, the stage-2 gates on their own well and the amplifier with
the cascoded replica and larger cmfb switches all in place, the sample bench became several times
slower. At ff_hot it ran past the 30-minute time-out of signoff (``signoff sim signoff/liamash.toml
sample --corner ff_hot``), and at the crossed corners ff_85c_1v62, ff_m40c_1v98 and ss_85c_1v62 it
was stopped there too (``make crossed``). Each block change alone had left the bench at 5 to 7
minutes a corner. In the CI run of revision affcddb, with up to eight runs sharing the machine, the
bench took 12.5 minutes at ss_cold and 21.5 minutes at tt, and at ff_hot it was stopped by a
60-minute time-out.

Copies of the tt deck cut to the first 4 us (32 clocks, the power-up and the start of the +FS/4
segment) showed that the number of time points hardly moved, but the Newton iterations did:

=============================================================  ===========  ==========
deck (tt, 4 us, KLU)                                           iterations   time points
=============================================================  ===========  ==========
stage-1 gates changed, amplifier and stage 2 as before         26,232       5,361
all three changes                                              45,519       5,707
all three, stage-2 gates as before                             94,836       7,105
all three, amplifier as before                                 30,258       5,447
all three, amplifier's well pair 10 um wide                    48,056       5,756
=============================================================  ===========  ==========

Cause
-----

The same cut-down deck at ff_hot (1.98 V, 85 C, passives low) took 304,085 iterations for 13,390
time points in 4 us, about 23 iterations a point where a healthy transient takes 4 to 5. Cut to
1 us, the cost followed no block: each of the merged changes taken out of the extracted
integrator alone (the well pair of its amplifier, the replica cascode, the cmfb switch sizes, and
the three together) left it at 32,000 to 34,000 iterations, and the extractions before and after
the merge differ only in wire capacitances of a few femtofarads, yet gave 5,843 and 31,763. The
count jumped between such variants without a trend, the mark of a solver that returns inaccurate
Newton steps, not of a stiff circuit.

The solver was the cause. The same 1-us ff_hot deck with ``option klu`` removed, so that ngspice
solves with Sparse 1.3:

==========================  ===========  ===========  ========
1 us at ff_hot              iterations   time points  seconds
==========================  ===========  ===========  ========
KLU                         103,187      4,162        183
Sparse 1.3                  5,945        1,283        12
==========================  ===========  ===========  ========

A slower supply ramp (1 us instead of 100 ns) with KLU still took 77,920 iterations in 2 us. The
sine deck, which also starts from vdd = 0 but holds the logic, is not affected: cut to 40 clocks it
took 28,622 iterations with KLU and 28,528 with Sparse at tt, and 28,237 and 28,254 at ff_hot,
with KLU about 20% faster. Why KLU loses its accuracy in the sample deck and not in the sine deck
was not found.

Fix
---

The sample bench solves with Sparse 1.3 and no longer sets ``option klu``; the other whole-core
decks keep it. The whole bench (``signoff sim signoff/liamash.toml sample``, extracted
liamash_int1) then took 4.4 minutes at ff_hot and 4.9 minutes at tt on an idle machine. At tt it
read 0.306% FS against 0.308% FS with KLU in the CI run of affcddb; no pin level or +FS/4 figure
moved by more than 0.004% FS. At ff_hot it read 0.472% FS (pin level +0.375 FS), with a gated-phase
lag of 0.92 ns and a gap of 1.09 ns. The 60-minute time-out of the bench is gone; it runs under
the default 30 minutes.
