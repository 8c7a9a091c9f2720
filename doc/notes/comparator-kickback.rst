Flash comparator kickback offset
================================

With 6 um2 input devices on one tail, the flash comparator (references 0.2 V apart) missed its
threshold by 16 mV with 1 kohm and 300 fF on its inputs (tt, one comparator on the ladder). Each
input gate draws a charge set by its own voltage when the tail falls, so the signal nodes and the
1 pF ladder taps move by different amounts, and a shared tail steers current between the pairs when
their common modes part. Each tail now carries one signal and one reference device (inp with refp,
inn with refn), so each group is balanced at the threshold, and each input carries a dummy nmos of
0.52 of its area with source and drain on clk, whose channel charge is released as the input channel
forms. In a test deck of three comparators on one ladder with 10 kohm and 300 fF inputs, the
threshold now misses by -0.5, -1.0 and -2.0 mV at ss_cold, tt and ff_hot (over 30 mV with the split
tail alone), and benches/comparator.sp by -3.9, -2.9 and -2.4 mV. The bench first read the threshold
at the input pins, which carry the kick itself, and now reads the source behind the impedance.
