Common-mode feedback and the integration phase
==============================================

The share capacitors of the switched-capacitor common-mode feedback were first connected to
the outputs in phi2. In ss_cold their switches are about 1 Mohm near 0.9 V, so each output
carried a lossy RC branch during integration. That doublet left a slow tail of several
nanoseconds and a settling error of 0.05 % to 0.09 %.

The share capacitors are now refreshed in phi2 and connected in phi1, where only the hold
of v1 is disturbed, and the feedback switches have their wells on vcm. In phi2 the outputs
see only the sense capacitors, which are linear.
