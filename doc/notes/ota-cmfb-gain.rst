Common-mode feedback divider
============================

Enlarging the sinks to 96 um2 each for offset put about 1.3 pF of gate on the control node
against 100 fF sense capacitors. The sense divider fell to about 0.07, and in
benches/settle.sp at ff_hot the output common mode ran to 1.5 V after the operating point
and was still near 1.27 V five clocks later, so the step saturated.

The sinks are now 54 um2 each and the sense and share capacitors 200 fF and 100 fF, which
keeps the divider near 0.3.
