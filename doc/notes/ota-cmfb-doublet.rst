Common-mode feedback and the integration phase
==============================================

The share capacitors of the switched-capacitor common-mode feedback were first connected to
the outputs in phi2. Their 1 um and 2 um switches conduct poorly near 0.9 V in ss_cold, so
each output carried a lossy RC branch during integration. In a scratch copy of the settling
bench at ss_cold that doublet left a tail of several nanoseconds and an error of 0.05 % to
0.09 %, while an ideal continuous-time common-mode loop in its place settled to 0.001 %.

The share capacitors are now refreshed in phi2 and connected in phi1, where only the hold
of v1 is disturbed, and the feedback switches have their wells on vcm. In phi2 the outputs
see only the sense capacitors, which are linear.
