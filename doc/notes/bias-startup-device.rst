Bias start-up device
====================

With the W=48 L=1 mirror, the start-up device M15 first ran from pgate to ngate. At ss_cold the
bias bench read startup_us = 13.1 (``signoff sim build/dev/biaslogic.toml bias --corner ss_cold``)
against the limit of 10 us. The waveforms of the 100 us ramp showed why: the source of M15 rose
with ngate, so M15 stayed below its threshold and pgate stayed near vdd. M15 now pulls pgate to
vss, and the same command reads 0.04 us.
