Folding node collapse in slew
=============================

With the folding sources mirrored at eight times ibias, channel-length modulation left them
at 21.5 uA against a 25.7 uA tail in ss_cold (3.35 uA of bias). During the largest step the
input pair steered the whole tail to one side, the folding node fell to 0.5 V, and its
recovery through the small remaining current gave a settling tail of about 16 ns and a 1 %
error in a scratch copy of the settling bench.

The sources now carry about 1.25 times the tail at tt (1.15 times in ss_cold), so the
cascode never cuts off. This raises the amplifier current to 113 uA at tt.
