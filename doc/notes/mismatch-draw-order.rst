Mismatch samples across benches
===============================

The kit draws the mismatch of each device from one random sequence per run, in the order in
which the devices appear in the flattened netlist. A sample is a seed, so sample 5 of the offset
bench and sample 5 of a whole-core bench gave stage 1 different devices whenever the instances
before liamash_int1 differed. This is why the zero codes of samples 1 to 7 did not follow the
offsets of the same samples.

A pair of scratch decks showed it, with the netlists of the offset bench and of the testmode
bench, an operating point and the instance parameter delvto of the input pair and of one folding
source of OTA1 printed at samples 1 and 2 (``signoff sim`` at ``tt`` with ``--schematic``). With
the former order of liamash_core, which placed the bias, the ladder and the select inverters
before stage 1, sample 1 gave XM1 and XM2 of OTA1 -0.046 and +0.049 mV in the offset deck and
+0.215 and +0.707 mV in the whole-core deck.

liamash_core now begins with the clock generator and the three gated-phase cells, then stage 1,
which is the order of the offset bench. The same decks then print identical delvto values at
both samples for all three devices. The circuit is unchanged. Mismatch in the rest of the core
still differs between the two benches, which leaves the stage-1 offset alone.
