Unknown-output check in Icarus
==============================

The reset check of tests/cases/logic_tb.sv first used ``$isunknown`` on a concatenation of the
outputs. Icarus Verilog 13.0 returned 1 for that concatenation although every bit was 0 or 1
(a four-line module reproduces it), so every clock was counted as an unknown output. The check now
compares the reduction XOR of the concatenation with ``1'bx``, which finds an X or Z in any bit.
