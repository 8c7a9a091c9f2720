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
for abs(s) / SR - tau and then leaves sign(s) SR tau exp(-(T - t_slew) / tau).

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
   * - SR, tau, T
     - settle deck
     - The method of the settle bench with phi2 held: the largest stage-1 step (X = +1 with
       Y1 = -1), in which stage 2 steps by about 0.4 V. SR is the mean slope between 20% and 60%
       of the step. tau is the value with which the settling form leaves the error that the run
       shows at the end of a normal phi2 window.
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
