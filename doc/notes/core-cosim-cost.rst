Cost of the logic in the whole-core transient
=============================================

With liamash_logic_io in the deck, a whole-core clock costs more than twice as much as without
it. In 24 clocks of the testmode deck at tt (``signoff sim`` on a copy of benches/testmode.sp cut to
3 us), the core alone took 77 s with 2669 accepted and 649 rejected time points, and the same
deck with the logic took 181 s with 6031 accepted and 2263 rejected points. Removing the output
inverters, removing the output bridges, zero bridge and d_cosim delays, and a 30%/70% input
threshold band each left the figure within 10%, so the extra points come from the input side of
the co-simulation, not from the outputs. The cause is not found yet. The full testmode record
(320 clocks) took 2603 s of analysis at tt.

Because of this the sine deck records 512 clocks (5 tone cycles) instead of 1024, the last
resort that the plan allows. A 1024-clock transistor record is not run yet, and the sine and
testmode jobs each still exceed the 25-minute aim for one CI job.
