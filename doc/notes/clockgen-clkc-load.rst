Comparator clock driver
=======================

The first clkc driver (W=1/2.5) was sized for an estimated 60 fF. With four liamash_comparator
instances as the load in benches/clockgen.sp, their clock pins carry the tails, the reset devices
and the kickback dummies, 150 fF to 250 fF each. clkc then rose 1.27 ns after phi2d fell at tt, which
left the comparators 0.6 ns at ff_hot before phi1d connects Ca to V1. The driver is now W=4/10 with
a W=1/2.5 pre-driver. clkc rises 0.69 ns after phi2d at tt (10% to 90% in 0.5 ns), and the
comparators get 1.12 ns at ff_hot before phi1d rises.
