Settling of the extracted integrator
====================================

The first floorplan put all the switches at the bottom, the amplifier in the middle and the
MIM array at the top, with every trunk on the left edge. On its extraction benches/settle.sp
left 0.115 % of the step at tt against 0.1 %, while the schematic leaves 0.050 %. The
summing nodes carried about 250 fF of wiring each and the outputs about 235 fF.

The rows next to the array now hold the summing gates, the input pair and the output devices
(cascodes and the cmfb switches on the outputs). The trunks of the settling nets run over the
devices on the centre line of the array, the two sides apart, and the inner rows of the array
meet on tracks between them, so each unit has a short line. The table gives the error on the
extraction of each step.

==================================================  ========  =========  ========
layout                                              tt        ss_cold    ff_hot
==================================================  ========  =========  ========
schematic, pair 60/3.3 um, cascodes 20/0.5 um       0.050 %   0.021 %
first floorplan                                     0.115 %
rows next to the array, trunks ordered              0.032 %   0.513 %    0.010 %
rows centred under the array, trunks on the centre            0.331 %
channel between the inner rows of the array         0.038 %   0.344 %    0.021 %
schematic, pair 60/1.65 um, cascodes 40/1 um        0.039 %   0.048 %    0.026 %
channel, pair 60/1.65 um, cascodes 40/1 um          0.001 %   0.048 %    0.008 %
==================================================  ========  =========  ========

With the input pair at 60/3.3 um the fifth row still missed the step at ss_cold. Copies of the
extracted netlist of the third row of the table, with capacitors taken out, show where it went
at ss_cold:

=======================================================  =========
wiring capacitance kept                                  ss_cold
=======================================================  =========
all                                                      0.513 %
none                                                     0.011 %
none on the summing nodes and the Cs1 top plates         0.156 %
none on the outputs                                      0.187 %
none on the folding nodes, tail, sinks and vctrl         0.484 %
half on the summing nodes, plates, outputs, folds, tail  0.203 %
a third of it there                                      0.119 %
only the MIM fringe of the units there                   0.043 %
=======================================================  =========

Magic extracts 11.4 fF between the plates of each 11.03 um unit beyond the device, so 46 fF
sits across each Ci1 whatever the wiring. With that amplifier the error met 0.1 % at ss_cold
only with well under a third of the wiring on the summing nodes and outputs, which carry 75 to
90 fF each beyond that fringe.

The amplifier was therefore changed instead of the wiring. The input pair went from 60/3.3 um
to 60/1.65 um, which halves its gate capacitance on the summing nodes, and the pmos cascodes
from 20/0.5 um to 40/1 um for DC gain at ff, 85 C and 1.62 V. The layout keeps its floorplan.
The pair is still a common-centroid quad of 15 um fingers with a dummy at each end, and each
cascode has four 10 um fingers with the output on the second and fourth strips, so the output
carries two drain strips as before. The wiring on the summing nodes, plates and outputs stays
within 6 fF of the fifth row:

======  =================  ==================
net     pair 60/3.3 um     pair 60/1.65 um
======  =================  ==================
sump    145 fF             139 fF
sumn    137 fF             132 fF
topp    172 fF             172 fF
botp    63 fF              63 fF
v1p     135 fF             134 fF
v1n     139 fF             138 fF
======  =================  ==================

The figures are the sum of the extracted capacitors on each net, MIM fringe included.

The last row of the first table comes from benches/settle.sp as it is, whose liamash_int1
instance is on one line with its inner .ic inside settle_stage, so that signoff renames
xint1.xota.vctrl to the flat xint1.xota_vctrl of the extraction::

    make netlists layout
    signoff sim -j 2 signoff/liamash_int1.toml settle

The schematic row of the new sizes adds --schematic. The rows above them came from a copy of
the bench with the same change.

The bench reads the residue without its sign, as the difference between the stopped and the
held integrator, so a figure far under the schematic's (0.001 % at tt) can be a residue that
changes sign near the end of the phase rather than margin. The figure at ss_cold is the same
on the schematic and the extraction.
