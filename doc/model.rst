Model of the cascade
====================

liamash/model.py models the MASH 1-1 cascade clock by clock, with the loop equations of the
architecture and the errors of the transistor blocks. Its parameters come from block runs at the
same corner and mismatch sample, made by the model bench itself. It returns the streams of the
transistor core, y1 in {0, 1} and y2 in {0..3}, which ``liamash.loop.recombine`` turns into
Y = z^-1 Y1 + d (1 - z^-1) Y2 with d = 1, and ``model.decimate`` filters the result with a
third-order sinc and decimates it by 32. A record of 65536 clocks takes about 0.1 s.

Loop equations
--------------

Voltages are normalized to Vref = vrefp - vrefn, so full scale is +-1. At clock n each comparator
decides against its own threshold, moved by half its hysteresis toward the side that it last
decided. The stage-1 comparator gives Y1[n] from V1[n], and the three flash comparators give the
thermometer bits t_k[n] from V2[n]. The integrators then take::

   V1[n+1] = p1 V1[n] + k1 g1 (X[n] + Xos + e[n] - Y1[n]) - s1
   V2[n+1] = p2 V2[n] + k2 (a V1[n] - b Y1[n] - sum_k c_k (2 t_k[n] - 1) / 3) - s2

Xos is the stage-1 input offset and e[n] the sampled noise. Each c_k is three times its element's
capacitor over Ci2, so an exact element gives c = 0.5. A finite DC gain A, with mu = 1 / A and G
the sum of the switched capacitors over the integrating one, gives the pole p = (1 + mu) k and
the charge gain k = 1 / (1 + mu + mu G). This is the integrator leak of the architecture's
budget, 1 - p1 = g1 / A to first order.

The settling errors s1 and s2 follow a slew limit SR and a time constant tau over the phi2
window T. An output step s leaves s exp(-T / tau) while abs(s) <= SR tau. A larger step slews
for abs(s) / SR - tau and then leaves sign(s) SR tau exp(-(T - t_slew) / tau). Only part of this
output error stays in the integrator. When phi2 opens, the sampling capacitors leave with the
charge of the summing-node error, beta times the output error, and in phi1 the amplifier settles
out the rest. The state keeps beta G of the output error, where beta is the feedback factor of
phi2: about 0.15 for stage 1 and 0.55 for stage 2. A linear settling error is then a small
gain error of the integrator, which the cascade tolerates, while the slew limit of stage 2 makes
it depend on the step and costs SNDR.

The dynamic range is the power of a full-scale sine, 0.5 FS^2, over the in-band error power of
a record at -60 dBFS, taken with the same window and bins as the SNDR. It is therefore the SNDR
at -60 dBFS plus 60 dB.

Parameters
----------

Every parameter is read from a simulation at the corner of the run. ``liamash.model_bench``
writes the block decks of benches/model into the run folder with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs them one at a time in ngspice, and reads them with ``liamash.blocks``. A
failed run, a missing figure or an unread line ends the command with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Method
   * - g1, a, b, c_k
     - capacitor deck and the netlists
     - Cs1 and Ci1 are the MIM devices of the extracted liamash_int1 in $SIGNOFF_NETLIST, found
       by the nodes that they join. Ca, Cb, Cc and Ci2 are those of spice/liamash_int2.spice.
       The value of each size comes from an ac run of one kit device at the corner.
   * - A1, A2
     - gain deck
     - The method of the ota bench: each integrator takes a level a clock and holds it for two,
       and the gain is the change of the output over the change of the summing-node difference,
       worst of the two ends and the centre of the swing.
   * - Xos
     - gain deck
     - The method of the offset bench: the drift of V1 over the two hold clocks of each level
       divided by 2 g1, averaged over levels of both signs so that the leak cancels.
   * - SR, tau, T, beta
     - settle deck
     - The method of the settle bench with phi2 held: the largest stage-1 step (X = +1 with
       Y1 = -1), in which stage 2 steps by about 0.4 V. SR is the mean slope between 20% and 60%
       of the step. tau is the value with which the settling form leaves the error that the run
       shows at the end of a normal phi2 window. beta is the slope of the summing-node
       difference against the output error on the settling tail.
   * - thresholds, hysteresis
     - comparator deck
     - The method of the comparator bench: a ramp of +-8 mV about each nominal threshold, up and
       down at 0.25 mV a clock, for the stage-1 comparator on vcm and the three flash
       comparators on their ladder taps. The figures resolve to a quarter of a millivolt.
   * - noise
     - noise deck and kT/C
     - The sampling noise of phi1 is 2 kT / Cs1, differential. The noise of phi2 is the .noise
       output across Cs1 from 100 kHz to 10 GHz, with the stage-1 network held in phi2 and
       solved by Sparse. The charge that stays in the integrator when phi2 opens is the one
       that crossed Cs1, so this noise is already referred to the input.

The model reads the MIM devices and not the wiring that the extraction adds beside them. On the
extracted liamash_int1 that wiring puts 16 and 18 fF across the two Cs1 and 58 fF across each
Ci1, which together move g1 up by 0.7% and 1.4% on the two sides.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
the model is an estimate from .noise and kT/C, drawn as seeded Gaussian samples. Flicker noise
and the noise of stage 2 and of the comparators are not modelled. At mismatch samples the
capacitors keep their drawn values, since the netlist holds no mismatch, and the settle and
comparator decks draw their own devices. The gain deck begins with the instances of the offset
bench, so its stage-1 offset is that of the same sample in the offset bench and in the core.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - model
     - capacitor, gain, settle, comparator and noise decks, then the model on a -3 dBFS tone of
       255 cycles in 65536 clocks and on a -60 dBFS tone
     - sndr_db, dr_db, and every parameter
   * - agree
     - the same decks without noise, and a 272-clock record of liamash_core from balance at the
       DC input vin_dc through 500 ohm a side, y1 and t1 to t3 read a quarter period after each
       rising clock edge
     - error_pct, the difference of the recombined means over the last 256 clocks of the record
       and of the model without noise on the same clocks from the same start, in percent of
       full scale

The spectrum uses the periodic Hann window, the signal as its bin and one bin either side, DC
as bins 0 and 1, and the band to 125 kHz (liamash/spectrum.py).

Recorded runs
-------------

Each run below names its command and the revision of the model. The corner runs come from the
command of ``make model-corners``, ``signoff sim signoff/liamash.toml model --corner
tt,ss_cold,ff_hot``, on revision 591a73d. liamash_int1 is its extraction in every block run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, -3 dBFS, 65536 clocks (sndr_db, dB)
     - 69.58
     - 69.17
     - 69.18
   * - dynamic range (dr_db, dB)
     - 72.95
     - 71.94
     - 72.14
   * - OTA1 and OTA2 DC gain (dB)
     - 69.3, 70.0
     - 65.8, 68.9
     - 66.8, 68.4
   * - stage-1 input offset, no mismatch (mV)
     - +0.36
     - -0.15
     - +0.68
   * - stage-1 output error at the end of phi2, largest step (%)
     - -0.026
     - -0.034
     - -0.015
   * - stage-2 output error at the end of phi2, 0.4 V step (%)
     - 4.6
     - 11.5
     - 2.4
   * - SR and tau of stage 1 (V/us, ns)
     - 26.6, 7.1
     - 20.3, 7.0
     - 33.5, 6.8
   * - SR and tau of stage 2 (V/us, ns)
     - 13.3, 17.9
     - 10.0, 24.7
     - 16.1, 15.0
   * - beta of stage 1 and stage 2
     - 0.51, 0.16
     - 0.51, 0.14
     - 0.49, 0.15
   * - flash thresholds (mV)
     - -202.1, 0, 202.1
     - -202.6, 0, 202.6
     - -201.5, 0, 201.5
   * - input noise: phi1 kT/C, phi2 .noise, total (uV rms)
     - 182, 201, 271
     - 151, 166, 224
     - 213, 225, 310

The comparator thresholds read 0 mV and the hysteresis -0.21 mV at every corner, within the
quarter-millivolt resolution of the ramp. The ideal loop gives 69.66 dB on the same record, so
the modelled errors cost at most 0.5 dB. The transistor sine records of 1024 clocks read 70.7,
65.2 and 71.9 dB. At ss_cold the transistor record is limited by its third harmonic
(-65.8 dBc), and the model has no distortion term, so the 4 dB between them is the distortion of
the transistors. Without the retained share of the stage-2 settling error (the whole output
error kept in the integrator) the model read 66.41 dB at ss_cold on revision 06c9c09, where the
slew limit of stage 2 makes the error depend on the step.

``make sndr-amplitude`` sweeps the input level on the parameters of these runs
(doc/sndr_amplitude.png). The SNDR rises by 1 dB a dB from -80 dBFS and peaks at 71.7, 70.4 and
71.9 dB at tt, ss_cold and ff_hot, between -2 and 0 dBFS. ``make model-spectrum`` draws the
spectrum of 65536 clocks at the corner of lowest SNDR, ss_cold (doc/spectrum.png).

Agreement with the transistors
------------------------------

The agree runs below are ``signoff sim signoff/liamash.toml agree --corner CORNER --at
vin_dc=VIN``. The transistor record is the whole core from balance, with liamash_int1 as its
extraction. The recombined mean of a 256-clock record differs from the input by its telescoped
end terms, at most 4/3 of FS/3 at each end, so two correct records of the same input can differ
by a multiple of 0.13% FS.

.. list-table::
   :header-rows: 1

   * - Corner, vin_dc
     - Revision
     - Transistors (FS)
     - Model (FS)
     - error_pct
     - Clocks with equal streams
     - CPU (min)
   * - tt, 0.24 V (0.4 FS)
     - 515d855
     - 0.401042
     - 0.401042
     - 0.00
     - 64%
     - 8.8
   * - ss_cold, -0.48 V (-0.8 FS)
     - 515d855
     - -0.799479
     - -0.799479
     - 0.00
     - 60%
     - 8.7
   * - ff_hot, 0.48 V (0.8 FS)
     - 515d855
     - 0.804688
     - 0.802083
     - 0.26
     - 50%
     - 8.1
   * - tt, -0.48 V (-0.8 FS)
     - 8c24c7d
     - -0.799479
     - -0.799479
     - 0.00
     - 39%
     - 8.3
   * - ss_cold, 0.24 V (0.4 FS)
     - 8c24c7d
     - 0.401042
     - 0.401042
     - 0.00
     - 63%
     - 8.8
   * - ff_hot, -0.48 V (-0.8 FS)
     - 8c24c7d
     - -0.799479
     - -0.796875
     - 0.26
     - 37%
     - 8.0
   * - tt, 0.48 V (0.8 FS)
     - fcff2b4
     - 0.802083
     - 0.802083
     - 0.00
     - 53%
     - 7.5
   * - ss_cold, 0 V
     - fcff2b4
     - -0.002604
     - -0.002604
     - 0.00
     - 0%
     - 7.4
   * - tt, 0 V
     - eedd936
     - 0.000000
     - 0.002604
     - 0.26
     - 43%
     - 9.3
   * - ff_hot, -0.24 V (-0.4 FS)
     - eedd936
     - -0.398438
     - -0.395833
     - 0.26
     - 48%
     - 9.2

The runs of each revision ran side by side with two or three other simulations, and their
transistor records took 351 to 388 s of the CPU time. A record with one other simulation beside
it took 301 s at tt. The two runs of eedd936 predate the retained share of the settling error
and were not repeated. Revisions 8c24c7d and fcff2b4 change no code of the model. At ss_cold
and 0 V both loops settle into the same idle pattern a clock apart, so no clock has equal
streams while the means agree. The CI run of revision 0dabb01 ran all 15 points of the row
model_agreement:

.. list-table::
   :header-rows: 1

   * - vin_dc (V)
     - -0.48
     - -0.24
     - 0
     - 0.24
     - 0.48
   * - tt, error_pct
     - 0.00
     - 0.26
     - 0.00
     - 0.00
     - 0.00
   * - ss_cold, error_pct
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.26
   * - ff_hot, error_pct
     - 0.26
     - 0.00
     - 0.26
     - 0.26
     - 0.26

Every difference is zero or one step of 2 (FS/3)/256 of the recombined sum, 0.26% FS.

Test codes over the mismatch samples
------------------------------------

``make code-mismatch`` runs the model bench at tt over the 30 fixed-seed mismatch samples
(``signoff sim signoff/liamash.toml model --corner tt --samples 30 -j 3``, revision 515d855) and
then forms both test codes of each sample in the model: 3Y summed over 256 clocks after 16
flush clocks, from balance, at zero input and at +FS/4. It took 79 CPU minutes, 28 minutes on
three workers. Every sample met the sndr row, from 68.55 to 69.84 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 30 samples
     - Transistors, samples 1 to 4
   * - gain code
     - 190 to 196 (-1.04% to +2.08%)
     - 194, 194, 190, 190
   * - zero code
     - -4 to 4
     - 0, 2, 0, -2
   * - tester's gain
     - 0.990 to 1.010
     - 0.990 to 1.010
   * - stage-1 offset
     - -1.78 to +2.28 mV (samples 23 and 20)
     - -1.55 to +2.29 mV (offset bench, samples 23 and 20)

The model gives 194, 194, 192 and 192 and zero codes of 0, 2, 0 and 0 at samples 1 to 4. The
most positive offset of the offset bench, at sample 20, gives the widest gain code, 196
(+2.08%), against the specification's 4%. The codes step by 2, since the end terms of the sum
move in units of 2 (FS/3)/256.

.. image:: sndr_amplitude.png

.. image:: spectrum.png
