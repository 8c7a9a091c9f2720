Cost of the logic in the whole-core transient
=============================================

With liamash_logic_io in the deck, a whole-core clock cost more than twice as much as without
it. In 24 clocks of the testmode deck at tt (``signoff sim`` on a copy of benches/testmode.sp cut to
3 us), the core alone took 77 s with 2669 accepted and 649 rejected time points, and the same
deck with the logic took 181 s with 6031 accepted and 2263 rejected points. Removing the output
inverters, removing the output bridges, zero bridge and d_cosim delays, and a 30%/70% input
threshold band each left the figure within 10%.

The cause is the simulator, not the co-simulation. Any XSPICE device makes ngspice cut trtol
from 7 to 1 for the whole transient, which more than doubles the time points of the analog core.
``set xtrtol=7`` keeps the default, and ``option klu`` makes each solve cheaper. With both, a
clock with the logic costs about as much as one without it (sim-settings.rst gives the
comparison and the CPU figures), and the sine record is back at 1024 clocks.
