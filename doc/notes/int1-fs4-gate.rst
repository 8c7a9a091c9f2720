+FS/4 sampling gate
===================

With the selection moved into the sampling gates, the +FS/4 gate was first one transmission
gate unit (nmos 20 um, pmos 10 um, well on vcm), as the plan asks for the vcm and +FS/4 gates
to keep their channel charge small. The sample bench read the +FS/4 input 0.72% FS low at
ss_cold, which is 2.9% of the gain code (``signoff sim signoff/liamash.toml sample --corner
ss_cold``), while the pins through the four-unit gate were within 0.03% FS.

At ss_cold tap 9 sits at 0.825 V, where the nmos has about 0.8 V of gate drive against a
threshold raised by body effect, and the pmos sees its well above its source. The top plate
then settles to the tap in weak inversion, faster from one side than from the other, so the
error does not average out over the bit pattern as a linear settling error would. The tap also
moves. Over one +FS/4 segment the average of tap 15 minus tap 9 read 0.8% below its ideal,
because every opening of the gate takes channel charge from each tap, mostly electrons from tap 9
and holes from tap 15.

Short runs of the +FS/4 segment alone at ss_cold gave these gain-code errors:

=============== ============= ==============
gate units      ss_cold       ff_hot
=============== ============= ==============
1               -2.86%        +0.16%
2               -1.59%
3               -1.38%        -0.02%
4               -1.34%
6               -1.38%
=============== ============= ==============

The gate now has three units. Beyond three the weak-inversion error no longer falls and the
charge taken from the taps grows. The remaining -1.4% at ss_cold is mostly the shift of the tap
voltages, which a ladder of lower resistance would reduce at the cost of reference current.
With three units the whole sample bench reads -0.42% of the code at tt, -1.38% at ss_cold and
-0.02% at ff_hot.

On the extraction of the drawn integrator the same bench reads -0.81% of the code at tt, -2.29%
at ss_cold and -0.42% at ff_hot (CI run of revision 44ce35c), and the gain code reads -1.04%,
-2.08% and 0%. The wiring on the top plates adds to what each opening must move, so the
project's row on the sampled input (0.5% FS, 2% of the code) is missed at ss_cold by 0.07% FS
and stands in signoff/pending. A ladder of lower resistance, or +FS/4 taps placed where one of
the two devices of each gate is well on at 1.62 V, are the next things to try.

Low-threshold gates
-------------------

The weak inversion is gone with the low-threshold devices of the kit. Every stage-1 gate near
mid rail is now one unit of liamash_int1_tg (nfet_01v8_lvt 20/0.15 um, pfet_01v8_lvt 10/0.35 um,
pmos well on vrefp, see int1-vcm-wells.rst). At ss_cold one such unit reads 0.70 kohm at
0.825 V and 1.29 kohm at 0.975 V, against 7.4 and 6.3 kohm for one standard unit with its well on
vcm, so the single unit conducts about three times better than the former three units and
brings less channel charge to the taps. The ladder, its 1 pF on each +FS/4 tap and the reference
current (0.6 V over 24 units of 4 kohm, 6.25 uA at tt) are unchanged, and the +FS/4 input is
still taps 15 and 9, exactly a quarter of full scale.

On the extraction the sample bench now reads as follows (``signoff sim signoff/liamash.toml
sample --corner CORNER``), with the figures before the change from the same bench:

=========================================  ==========  ==========  ==========
figure                                     tt          ss_cold     ff_hot
=========================================  ==========  ==========  ==========
+FS/4 error, three standard units          -0.20% FS   -0.57% FS   -0.11% FS
+FS/4 error, one low-threshold unit        +0.06% FS   -0.10% FS   +0.15% FS
the same, as a share of the gain code     +0.22%      -0.40%      +0.60%
worst of the row (sample_input_error)      0.30% FS    0.19% FS    0.41% FS
gated_phase_lag                            1.29 ns     1.87 ns     0.94 ns
gated_phase_gap                            1.38 ns     1.89 ns     1.10 ns
=========================================  ==========  ==========  ==========

The +FS/4 error stays within 0.6% of the gain code at the three corners, well inside the 2% of
the code aimed for, and no longer sets the row. The worst figure now comes from the pins, whose
errors scatter by about 0.2% FS from segment to segment with the state left in v1, and at ff_hot
they also carry the systematic offset of the drawn integrator (int1-layout-offset.rst).
