Clock generator complement skew
===============================

The first liamash_clockgen split each phase into its true and complement outputs with a pre-driver
inverter (W=0.5/1.2) on one side and an always-on pass gate of the same size on the other, both
ahead of output inverters of W=2/5. At tt the pairs were aligned within 20 ps, but
``signoff sim build/dev/comp.toml clockgen --corner ss_cold`` gave 109 ps between phi1 falling and
phi1b rising. The output pmos is relatively weaker at ss_cold, and the two paths did not put the
same share of their delay into pmos and nmos edges. Weak cross-coupled inverters on the outputs or
on the pre-driver nodes made it worse (96 ps and 107 ps). The output inverters are now W=3/7.5 and
the pre-driver and pass gate W=0.42/1, so that every stage of both paths has about the same delay.
The worst skew is now 50 ps at ff_hot and 34 ps at ss_cold.
