Simulator settings of the whole-core transient
==============================================

Cause
-----

An XSPICE device in a deck (the d_cosim instance in liamash_logic_io and its adc_bridge and
dac_bridge) makes ngspice cut trtol from 7 to 1 for the whole transient, and the log says
"Reducing trtol to 1 for xspice 'A' devices". None of these devices integrates anything, so the
cut only tightens the time-step control of the analog core. A whole-core clock then takes about
278 accepted time points with the logic against 117 without it. This is most of the extra cost
described in "Cost of the logic in the whole-core transient", which found no cause on the output
side. ngspice 45 also solves with Sparse 1.3 unless KLU is asked for.

Settings
--------

The proposed fix places two lines in the .control block, directly after ``set num_threads=1``
and ahead of ``tran``::

   .control
   set num_threads=1
   set xtrtol=7
   option klu

``set xtrtol=7`` is needed only in decks that hold the logic, and the log then says "Override
trtol to 7 for xspice 'A' devices". ``option klu`` belongs in the whole-core transient decks,
never in a deck that runs .noise, because KLU breaks .noise. The settle bench was also run with
it, as a check on a stage-1 figure. Neither line gave an error or a warning in any run below, and
every log names the solver it used.

Comparison
----------

Every figure was simulated on the first-cut schematic netlists of revision c6ca428, in a scratch
clone that holds the deck variants and their configuration, which are not committed. OLD is the deck as committed at c6ca428, and NEW adds the lines above. The idd
variants end with ``rusage all`` instead of ``rusage time`` so that they print their time
points. Two records with the logic were written for the comparison.

* dc_record is the sine deck with a DC differential input (vin_dc = +0.24 V, 0.4 FS) for 272
  clocks (``tran 1n 34.3u 0 5n``), started at balance with ``.ic`` on the integrator and CMFB
  nodes as the stage benches are. A scratch post script prints the mean of the last 256
  recombined samples as 3Y (3 is full scale) and in full-scale units (mean_fs).
* sine_1024 is the sine deck, without ``.ic`` as committed, with fin = 5 / (1024 x 125 ns)
  (39.1 kHz) and ``tran 1n 131.3u 0 5n``, and with the post
  ``python3 -m liamash.sine_post --flush 24 --points 1024 --cycles 5``. HD3 is read from the
  same record by a scratch script, as bins 14 to 16 of the Hann spectrum against bins 4 to 6. On this record the ideal loop of liamash.loop gives 72 dB SNDR and an HD3
  floor near -75 dBc, so the HD3 figure is mostly in-band quantization noise.

Each run was made on that clone with ``signoff sim scratch.toml BENCH --corner CORNER -j 1``, and
the tables name each run as BENCH_CORNER.

=====================  =======  =========  =========  ==========================================
Figure                 Corner   OLD        NEW        Runs (OLD, NEW)
=====================  =======  =========  =========  ==========================================
settle.error_pct       tt       0.0504425  0.0504425  settle_old_tt, settle_new_tt
settle.error_pct       ss_cold  0.0194665  0.0192324  settle_old_ss_cold, settle_new_ss_cold
idd.supply_ua          tt       251.77     251.75     idd_old_tt, idd_new_tt
idd.supply_ua          ss_cold  184.38     184.30     idd_old_ss_cold, idd_new_ss_cold
dc_record.mean_fs      tt       0.401042   0.401042   dc_record_old_tt, dc_record_new_tt
dc_record.mean_fs      ss_cold  0.388021   0.385417   dc_record_old_ss_cold, dc_record_new_ss_cold
sine_1024.sndr_db      tt       75.99      66.69      sine_1024_old_tt, sine_1024_new_tt
sine_1024 HD3 (dBc)    tt       -79.99     -68.10     sine_1024_old_tt, sine_1024_new_tt
=====================  =======  =========  =========  ==========================================

The settle and idd decks hold no logic, so their runs compare the solvers alone. The supply
current moves by 0.05% at most. The settling error is the same to six digits at tt and moves by
0.0002 points of percent at ss_cold, which is 0.7 uV on the 0.3 V step and far inside the
default reltol. Both ss_cold settle runs print "Dynamic gmin stepping failed" before they find
their operating point, with either solver.

The records with the logic do not reproduce bit for bit. At tt the y2 streams of the OLD and NEW
DC records first differ at clock 21 (2.6 us) and the y1 streams differ in 12 places, yet the last
256 recombined samples sum to 308 in both. At ss_cold the streams part at the reset release, the
y1 counts of the window differ by one and its end codes by one step each, and the sums are 298
and 296. The mean of a 256-clock record moves in steps of 2/768 FS, so this difference (0.26% FS)
is the resolution of the record, not a trend.

The SNDR of the 1024-clock record moved by 9.3 dB, far more than any other figure. Each setting
was therefore also run alone, and both OLD and NEW were run again with the tone amplitude raised
by 1e-5 (suffix _nudge). The raised amplitude changes the stage-2 codes of the OLD record from
clock 93 on and both streams of the NEW record from the reset release on.

========================  =====  ======  =========  =========  ======================
Deck                      trtol  Solver  SNDR (dB)  HD3 (dBc)  Run
========================  =====  ======  =========  =========  ======================
OLD                       1      Sparse  75.99      -79.99     sine_1024_old_tt
OLD, amplitude x 1.00001  1      Sparse  68.02      -68.22     sine_1024_old_nudge_tt
``option klu`` alone      1      KLU     70.98      -72.96     sine_1024_klu_tt
``set xtrtol=7`` alone    7      Sparse  66.09      -66.89     sine_1024_xtrtol_tt
NEW                       7      KLU     66.69      -68.10     sine_1024_new_tt
NEW, amplitude x 1.00001  7      KLU     68.34      -71.15     sine_1024_new_nudge_tt
========================  =====  ======  =========  =========  ======================

Raising the tone by 2 uV a side moved the OLD SNDR by 8 dB. KLU alone leaves the y1 stream of
the OLD record unchanged and changes 50 stage-2 codes from clock 289 on, mostly in neighbouring
pairs with the same sum, and the SNDR still drops by 5 dB. A few dozen stage-2 decisions are
therefore enough to move the in-band noise of a 1024-clock record by several dB, mostly in the
top bins of the band. The ideal loop shows the same scatter, 68.6 to 77.5 dB over 200 records
with noise of 1e-6 FS rms added to the input. The three trtol = 1 records give 68.0 to 76.0 dB (mean
71.7 dB) and the three trtol = 7 records 66.1 to 68.3 dB (mean 67.0 dB). The groups overlap, and
three records a setting cannot separate a difference of this size from the scatter, so a loss at
trtol = 7 is neither shown nor ruled out. The HD3 figure follows the same records and carries no
more information.

``option klu`` moved no figure beyond the resolution of its record. ``set xtrtol=7``, which acts
only on decks with the logic, left the DC record unchanged within that resolution. Neither
setting can be judged on the SNDR of one 1024-clock record. A figure for that needs several
records a setting (for example a set of small amplitude or phase changes) or a longer record.

CPU time
--------

The table gives CPU seconds and accepted time points a clock. Clocks are the transient length
over 125 ns (the 1 us supply ramp included), and CPU is the total analysis time that
``rusage all`` prints. Seven to eight of the machine's eight cores were busy during these runs,
so the CPU figures scatter by about 20% (NEW at tt with the logic took 1.55 s a clock in
dc_record and 1.27 s in sine_1024). The point counts do not scatter.

=========  =====  =======  ======  =====  =====  ======  ======  ============================================
Deck       Logic  Corner   Clocks  OLD s  NEW s  OLD     NEW     Runs (OLD, NEW)
                                                 points  points
=========  =====  =======  ======  =====  =====  ======  ======  ============================================
idd        no     tt       48.1    1.76   0.84   117     117     idd_old_tt, idd_new_tt
idd        no     ss_cold  48.1    1.99   1.04   114     114     idd_old_ss_cold, idd_new_ss_cold
dc_record  yes    tt       274.4   3.20   1.55   277     125     dc_record_old_tt, dc_record_new_tt
dc_record  yes    ss_cold  274.4   4.66   1.22   285     123     dc_record_old_ss_cold, dc_record_new_ss_cold
sine_1024  yes    tt       1050.4  3.72   1.27   279     126     sine_1024_old_tt, sine_1024_new_tt
=========  =====  =======  ======  =====  =====  ======  ======  ============================================

With the NEW settings a whole-core clock costs about as much with the logic as without it. Each
setting was also timed alone on the records at tt. ``set xtrtol=7`` alone took 1.72 s and 125
points a clock (dc_record_xtrtol_tt) and 2.23 s and 126 points (sine_1024_xtrtol_tt).
``option klu`` alone took 2.87 s and 277 points (dc_record_klu_tt) and 3.28 s and 279 points
(sine_1024_klu_tt). KLU leaves the time points unchanged and makes each solve cheaper, and xtrtol
removes the extra points.

Adoption
--------

Both lines are now in the whole-core decks: ``option klu`` in idd, sine and testmode, and
``set xtrtol=7`` in sine and testmode, which hold the logic. The sample bench had ``option klu``
too, until the merged block fixes of the stage-1 gates, the stage-2 gates and the amplifier made
KLU take 17 times the Newton iterations of Sparse 1.3 in its first microsecond at ff_hot; it now
solves with Sparse 1.3 (see "Cost of the sample bench"). The function rows read the SNDR of a
single 1024-clock record, so their figures carry the scatter shown above, several dB at tt where
quantization noise dominates, and less at ss_cold where the third harmonic dominates (see
"Third harmonic at ss_cold").

