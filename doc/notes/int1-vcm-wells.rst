Stage-1 wells off vcm
=====================

The pmos of the stage-1 gates that sit near mid rail (pins, vcm, +FS/4, bottom plates and
summing nodes) had their wells on vcm. The power-up and overload runs of benches/vcmwell.sp
(``signoff sim corners/crossed.toml vcmwell --corner ss_cold,ff_hot --schematic -j 2 --out
build/vcm-well``) showed their junctions carrying up to 41.1 uA together into the external vcm at
ff_hot in overload and 8.1 uA at power-up. Each of the four pin-gate units took 7.35 uA, the vcm
gate and each +FS/4 unit 3.3 uA, each summing gate 1.7 uA and each bottom-plate gate 0.8 uA. In
overload the pins sit at 1.5 V, and the top plates, bottom plates and summing nodes follow them
above vcm, so every drain forward biases its well.

Wells on vdd do not help. The references and vcm are up before the supply, so at power-up a well
on vdd is forward biased by the whole 0.9 V of vcm. A scratch transient of two 5 um pmos with
their drains at 0.9 V and their well ramped from 0 to 1.98 V in 1 us read 2.1 mA at ff_hot.
A standard pmos with its well on vdd also does not conduct near mid rail at ss_cold
(doc/notes/int1-switch-ron.rst).

The gates are now liamash_int1_tg, an nfet_01v8_lvt of 20/0.15 um and a pfet_01v8_lvt of
10/0.35 um, with the pmos well on vrefp. vrefp is present before the supply and is the top of
the input range, so the wells are reverse biased at power-up and in normal operation, and a pin
at 1.5 V in overload forward biases a well by 0.3 V only. The lower thresholds more than make up
for the body effect of the higher well, as the table shows (scratch dc deck, 1 mV across one gate
at ss_cold, 1.62 V and -40 C).

===================================================  ========  ========  ========
gate                                                 0.825 V   0.9 V     0.975 V
===================================================  ========  ========  ========
standard 20/10 um, well on vcm                       7.4 k     21 k      6.3 k
standard 20/10 um, well on vdd                       7.8 k     69 k      50 k
low threshold 20/10 um (pmos 0.35 um), well at 1.2   0.70 k    1.47 k    1.29 k
===================================================  ========  ========  ========

One unit now stands for each former gate of one to four units, so the pin gate reads 1.47 kohm
at 0.9 V against 5.3 kohm for its former four units in the same deck. The vcm-well runs now give
these peaks for the stage-1 wells (the junction currents of the pmos, positive into the well):

=============  ===============  ==============
run            ``ss_cold``      ``ff_hot``
=============  ===============  ==============
power-up       below 1e-5 uA    0.0036 uA
overload       below 1e-5 uA    0.034 uA
=============  ===============  ==============

Note that in the first 0.5 us of the ramp at ss_cold the largest one-clock mean of the current
returned into vcm rose from 69 to 160 uA. It flows through channels, not junctions. While the
supply is below about 0.9 V every pmos gate sits near 0 V, so the dac gate from vrefp and the
low-threshold vcm gate conduct together from vrefp into vcm. It stops once the supply passes
0.9 V, and at ff_hot the same figure was already 473 uA with the standard gates (507 uA now).

The settle bench reads 0.0095 % at ss_cold on the extraction (``signoff sim
signoff/liamash.toml settle --corner ss_cold``). The extraction also showed a systematic offset
after the change, which int1-layout-offset.rst covers.
