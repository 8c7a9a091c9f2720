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
