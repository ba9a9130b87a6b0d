Design notes
============

Each note below records a failure met while sieldo was built, its cause and the fix. Figures
come from ngspice, through ``signoff sim signoff/sieldo.toml BENCH`` or the whole ``signoff run
signoff/sieldo.toml``, as named in each note. ``--schematic`` marks a run with every block as
schematic; without it the drawn blocks of that commit are simulated from their extraction.

Operating point of the whole circuit
------------------------------------

The first stability and noise runs spent many minutes in gmin stepping and then fell back to
source stepping. The closed loop has a high-gain path through 600 divider units, and the default
iteration limit gave up before the Newton solve found the regulating point.

Every AC and noise bench now sets ``.nodeset`` on VOUT, ``fb`` and the pass gate near their
regulating values, and the sign-off options raise ``itl1`` to 400.

That was not enough at slow_cold. The supply-rejection run at slow_cold, VIN 1.8 V, still
failed gmin and source stepping and was in its transient operating point after 13 minutes, with
a missing pivot reported in the divider. The nodes of the selector tree between off switches
are held only by subthreshold leakage, which is near zero at -20 C, so the matrix is nearly
singular there. The sign-off options now add ``rshunt=1e12``, 1 pS from every node to ground,
which is the size of the default gmin and small against the 18 uS into ``fb``. The same run then
converged by dynamic gmin stepping and finished in under 90 s with 55.4 dB.

The same option decides whether the planted fault with Cc on the diode-side cascode can be
caught by the undershoot row. Without it, the load-step run of the fault at typical had not
finished after 20 minutes and the run was stopped (a time-out is no catch). With it, all three
corners finish in under two minutes and the undershoot row fails by a factor of 20. The stability bench then
takes one to two minutes for its six corner and supply points. The ``trimmed`` bench holds each VIN and
load point as a plateau of one transient, because a DC sweep stopped 40 uV short of the
transient's settled output and a changed draw could not have been told from that error.

Headroom of the input pair at VIN 1.6 V, fast_hot
--------------------------------------------------

The first mirror to VIN was 16/2 per side. At VIN 1.6 V and 85 C its Vsg took the drain of the
diode-side cascode so low that the lv pair left saturation, and the trimmed output at 85 C erred
by 1.25% (typical) and 1.79% (slow_cold), both at VIN 1.6 V and no load (``signoff sim
signoff/sieldo.toml trimmed``, first cut).

The mirror is now 48/1 per side, which lowers Vsg at 16 uA and gives back the headroom.

Phase margin at full load
-------------------------

With the plan's sizes (tail 18 uA, 8 uA cascode sinks, Cc 15 pF, 60/0.5 cascodes) the stability
bench read 46.3 deg at no load and 32.5 deg at 10 mA. The main loop was fine, but at 10 mA the
local loop from VOUT through Cc, the output-side cascode and the pass gate crosses near 25 to
30 MHz, where the pole at ``comp`` (Cc in series with the cascode's 1/gm and the capacitance of
the sink, the pair and the cascode's own source) takes its phase.

The attempts, all schematic, worst point over typical, slow_cold and fast_hot at VIN 1.6 and
3.6 V, from ``signoff sim signoff/sieldo.toml stability``:

========================================================  =========  ===========
Change                                                    0 mA deg   10 mA deg
========================================================  =========  ===========
Plan's sizes                                              46.3       32.5
Cc 10 pF                                                  not kept   under 45
Extra gate to VIN capacitance                             not kept   under 45
Cc 7.5 pF                                                 not kept   under 45
Cc 5 pF                                                   32 to 40   under 45
Tail 10 uA, sinks 12 uA, Cc 15 pF                         not kept   under 45
Sinks 12 uA, Cc 7.5 pF, cascodes 60/0.5                   56.3       43.3
Sinks 16 uA, Cc 7.5 pF                                    55.5       42.3
Sinks 16 uA, Cc 6.5 pF                                    51.3       44.7
Sinks 12 uA, Cc 6.5 pF, cascodes 60/0.5                   50.0       45.4
Sinks 12 uA, Cc 6.5 pF, cascodes 30/0.5                   49.0       47.5
Sinks 12 uA, Cc 6.0 pF, cascodes 60/0.5                   47.8       46.8
Sinks 12 uA, Cc 6.5 pF, cascodes 20/0.5, replica 2.5/0.5  48.2       49.0
========================================================  =========  ===========

The last row is the design. The tail is 10 uA (4 uA a side and 2 uA for the cascode gate stack)
and each cascode carries 16 uA, so gmc/gm1 is near 4.5 (``signoff sim signoff/sieldo.toml
amp_gm``, typical: 74 uS and 333 uS). The narrow cascode puts less capacitance on ``comp``, and
Cc of 6.5 pF balances the local loop's crossover against the main loop's margin at no load. The
replica in the gate stack is 1/8 of the cascode's width at 2 uA, so it sets the cascodes' Vgs.
With 30/0.5 cascodes and their 3.75/0.5 replica, and also with Cc at 7 pF, the operating point
at slow_cold, VIN 1.6 V, had not converged after four and a half minutes, and those runs were
stopped. The chosen sizes converge at every point in seconds. The input pair runs at 4 uA in
weak inversion, so gm1 is about half of the plan's 150 uS, which the lower Cc needs for the
same no-load crossover.

Output noise after the retune
-----------------------------

The retune raised the output noise at typical from 47.0 to 81.9 uVrms (``signoff sim
signoff/sieldo.toml noise --corner typical``), against the stretch goal of 60 uVrms. With the
pull-up switch the whole run gives 81.8 uVrms at typical, 72.2 at slow_cold and 93.3 at
fast_hot (``signoff run``, commit 67d8b6b). The
bench's listing puts about two thirds of the noise power in the flicker noise of the two
12 uA cascode sinks and a quarter in the 48/1 mirror. Both carry the cascode current, which is
not divided by the pair's gm when it reaches the output.

One trial gave the sinks their own 2 uA reference diode at L = 4 um (6/4 sinks), which lowered
the noise to 57.7 uVrms at typical and 69.2 uVrms at fast_hot. The operating point at
slow_cold, VIN 1.6 V, then failed in the noise bench and took over seven minutes in the
stability bench, so the trial is not in this cut. The mirror's flicker noise is the next term
after the sinks.

Floating nodes in the pass-gate pull-up
---------------------------------------

In the ``trimmed`` bench, 2 of the 60 mismatch runs (typical, -20 C, samples 1 and 28) stopped
with "timestep too small, trouble with node vin" while VIN ramped from 1.6 to 2.5 V at no load.
With ``rshunt=1e12`` in the options sample 28 finishes. Sample 1 stops at the same time point
with ``itl4=40``, with ``rshunt=1e12`` and with 1 nF on VIN.

A DC sweep of VIN for sample 1 at -20 C shows the cause. The eight series devices of the
pull-up have their gates on VOUT, so in regulation all but the top one are off and the nodes
between them are held only by leakage. The first of these nodes sits at 1 mV up to VIN 1.75 V
and then jumps by 1.6 V, and the others jump by 0.1 to 0.2 V at other VIN values. The pass gate
and VOUT barely move (41 uV), but the transient cannot follow the jumps.

The pull-up is now a single hv PMOS switch (xmu) whose gate ``en`` is held near VIN by 2 uA
mirrored from IBIAS into 2.4 Mohm of rhigh, and falls to VSS through the rhigh when IBIAS is
missing. Every node then has a DC path in regulation. Sample 1 runs to the end with the new
pull-up, the no-bias bench gives 31 uV at VOUT at typical, and the idle current rises from
79.6 to 81.0 uA (``signoff sim signoff/sieldo.toml no_bias quiescent --corner typical``).

Overshoot during start-up
-------------------------

The first cut peaked at 1.27 to 1.34 V during a 10 us VIN ramp, and at 1.28 V at slow_cold
during a 1 ms ramp, above the 1.26 V that the core supply allows.

A 1 ms ramp at slow_cold with the amplifier's inner nodes saved shows the cause. Up to VIN of
about 1.32 V the 2/2 PMOS that feeds the cascode gate stack (xmp2) needs a Vsg near 1.07 V and is
in triode, so ``vcas`` collapses. The diode-side cascode then starves its sink, and the mirror
gets less than the 12 uA that the output-side sink still draws through its cascode. The pass
gate is pulled to its floor and VOUT follows VIN until the amplifier gets headroom.

Two changes mend it. The bias PMOS are now 16/2, so xmp2 stays saturated down to VIN 1.6 V at
fast_hot. A supply monitor holds the pass device off until the amplifier can work. It compares
11/20 of VIN (an rhigh divider of 9 and 11 equal segments) with REF on an hv pair, and its
mirror drives the pull-up switch's gate ``en`` high near VIN 1.45 V. Below that ``en`` rests low
through its rhigh and the 4/1 switch holds the pass gate at VIN. The monitor's 4 uA replaces the
old 2 uA enable branch. With these, VOUT peaks at 1.215 V (10 us) and 1.202 V (1 ms), and with
IBIAS or REF arriving 50 us after VIN at 1.204 V (``signoff sim signoff/sieldo.toml startup
late_inputs --schematic`` at every corner, commit 3718922).

Phase margin at a true 0 mA
---------------------------

With nothing on VOUT but the blocks (the stability deck had kept 120 kohm there) the first cut
read 43.9 deg at fast_hot, VIN 3.6 V. The aim on the schematic is 50 deg at every corner, VIN
and load, so that the extracted core keeps 45 deg. Each attempt below is the worst point of
``signoff sim signoff/sieldo.toml stability`` over the three corners and both VIN ends.

=================================================================  =========  ==========
Change                                                             0 mA deg   10 mA deg
=================================================================  =========  ==========
First cut, true 0 mA                                               43.9       49.0
Bleed 40 uA                                                        46.8       49.1
Feed-forward cap_cmim of 0.45 pF from VOUT to ``fb``               45.8       50.9
Both                                                               47.9       51.0
Both, tail 8 uA (3 uA a side)                                      52.5       51.8
Also the supply monitor, the overshoot clamp and 16/2 bias PMOS    57.9       55.7
Also source degeneration on every IBIAS mirror (the design)        56.6       50.3
=================================================================  =========  ==========

The feed-forward capacitor sits in trim_divider with its top plate on ``fb``. It makes the
transfer from VOUT to ``fb`` nearly flat (within 2.4 dB up to 100 MHz, ``selector`` bench), so
the selector's resistance no longer puts a pole in the loop. The smaller tail lowers gm1 to 53 to
71 uS and moves the no-load crossover further below the pole pair of the pass gate, VOUT and
``comp``. The clamp adds a steady 25 uA sink on VOUT that acts as bleed, so the fixed bleed is
16 uA. The degeneration costs about 5 deg at 10 mA (slow_cold, 3.6 V), which still leaves
50.3 deg.

Load release
------------

Releasing a 10 mA load to nothing in 1 us raised VOUT by 205 mV at fast_hot with the smaller
tail (``load_step``, ``release_overshoot_mv``), against the 150 mV aim. At no load the pass
device carries only the bleed, and its gate must rise by about 0.36 V at fast_hot. The gate's
pull-up is class A, at most the pair's current, so the last milliampere is shed slowly. A few
tens of microamperes of excess charge the 100 pF at about 0.5 V/us. The attempts, at
fast_hot:

====================================================================  ==========  =========================
Attempt                                                               Release mV  Kept
====================================================================  ==========  =========================
Bleed 56 uA, tail 10 uA                                               168         no, 16 uA more idle current
Pair degenerated by 2 x 11.5 kohm, tail 16 uA                         204         no
Overshoot clamp, a 1:3 pair on ``fb`` and REF mirrored 25 times       192         yes
Release hold: 1/300 sense of the pass device, held 2 us, sinks 15x    128         no, see below
Hold with a 1 uA floor and no bleed                                   126         no, see below
Hold held 0.6 us                                                      151         no, see below
Hold that sinks only the drop of the sense current                    140         no, see below
Clamp mirrored 40 times                                               178         no, 15 uA more idle current
====================================================================  ==========  =========================

Every version of the release hold made VOUT settle slowly after small load steps. The
``trimmed`` bench found plateaus still moving by 55 to 375 uV after 6 us (its limit is 20 uV),
because the held node discharges through a diode whose current falls with the load. The hold
also drew 0.6 to 0.8 mA at 10 mA. It was removed. The first hold was wired to the amplifier's
side of the pass-gate net, so Tian's probe could not break the path through it and the
stability bench reported -180 deg. The sense device was then moved into the pass device, and the bench read 55.9 deg at worst
again.

The design keeps the clamp and reaches 187 mV at fast_hot, 145 mV at typical and 116 mV at
slow_cold (``signoff sim signoff/sieldo.toml load_step --schematic``, commit 3718922). The
``release_overshoot`` row stays on the pending list. A gate pull-up that is not limited by the
pair's current (class AB) is the next step.

Output noise with degenerated mirrors
-------------------------------------

With the 8 uA tail the output noise rose to 99.4 uVrms at typical and 114.7 at fast_hot, two
thirds of it the flicker noise of the cascode sinks. Every mirror from IBIAS now has 0.19 V of
rppd in its source (18 equal units of 48 kohm), so gm Rs of the sinks is near 3. The noise falls
to 57.4 uVrms at typical, 51.2 at slow_cold and 66.1 at fast_hot (``signoff sim
signoff/sieldo.toml noise --schematic``, commit 3718922). The mirror to VIN now sets most of
what is left. This was the one attempt made, and the stretch row stays missed at fast_hot.

Headroom at VIN 1.6 V
---------------------

The ``amp_headroom`` bench prints Vds - Vdsat of the pair, the cascodes, the sinks and the
stack's source (xmp2) at VIN 1.6 V, no load and 10 mA, from PSP's own Vdsat. xmp2 keeps 16 to
26 mV at every corner. The output-side cascode xm4 keeps 29 mV at slow_cold and 10 mA and 64 mV
at typical. The lv pair sits at its PSP Vdsat, within -30 to +28 mV, because 0.15 V over the
tail is about four thermal voltages in weak inversion. The trimmed output still meets its row
there (``signoff sim signoff/sieldo.toml amp_headroom --schematic --at vdd=1.6``, commit
3718922).

Timestep failures in the trim bench
-----------------------------------

With the final amplifier the ``trim`` bench stopped with "timestep too small, trouble with node
vin" at typical and slow_cold, at a code edge. A maximum step of 100 ns did not help. The TRIM
pins now move in 1 us, and every corner finishes. The pins are static in use, so the edge rate
does not matter to the design.

Run time of the sign-off
------------------------

The clean-clone CI run of commit 66a0108 took 2410 s, over the 30-minute aim. Of that, the
spec stage of ``signoff/sieldo.toml`` took 1884 s, and 9,700 of its 13,300 CPU-seconds were the
66 runs of ``trimmed`` that the locked rows ask for. Its faults took 373 s, nearly all of it
the ``trim`` runs of ``trim_bits_crossed``. The ``load_step`` deck was the longest single run
(580 s a corner at a 10 ns step): it held 0.1 mA for 130 us and each load for 50 us. A run with
the waveform written (``signoff sim signoff/sieldo.toml load_step``, every corner, 100 ns
step) showed every step settled to within 20 uV in 2.1 us. The events then came every 15 us
from 50 us at the same 10 ns step. Every figure of the deck agrees with the old timing to
within 1 uV at every corner, and a corner takes 175 s. The three drawn blocks'
configurations now run beside the whole circuit's.

That run (commit b1a391e) took 1935 s: spec 1556 s, faults 358 s. signoff gave each of the
three faults two of its eight workers, so the crossed-bit fault ran its three ``trim`` corners
in two rounds of about 190 s. ``make signoff`` now asks for nine workers, three a fault. The
1 ms ramp of ``startup`` then stepped up to 1 us instead of 200 ns. Its peak agrees with the old
step within 10 uV at every corner (``signoff sim signoff/sieldo.toml startup``), and the bench
finishes in about two thirds of the time.

These attempts were not kept. A 1 us maximum step in the ``trimmed`` sweep left some measure
windows with no time point. A 0.5 us step raised the settling figure from 5 to 21 uV, over the
bench's 20 uV limit. Starting the trim 40 us earlier did not lower the CPU time. A 250 ns
maximum step in ``trim`` stopped with "timestep too small" at slow_cold and fast_hot, and a 40
us start with 8 us codes did so at typical.

Sign-off on two cores
---------------------

A later machine may have two cores, where the landed CI (about 14,400 CPU seconds, 32 minutes on
eight cores) would take about two hours against the 120 minutes that CI may take. Three quarters
of the whole circuit's spec stage were the 66 runs of ``trimmed``, each a transient of 123
plateaus of 7 us.

The ``trimmed`` rows now hold nine plateaus: VIN 1.6, 2.5 and 3.6 V at 0, 1 and 10 mA. The
dense walk of every 0.1 V and 0.5 mA stays as ``make trimmed_dense`` (``TRIMMED_SWEEP=dense``),
and ``benches/sweep_density.py`` compares the worst point of every dense run with the worst of
the nine points inside it. Over all 66 runs of the locked rows (three corners at -20 and 85 C,
and the 30 mismatch samples at both temperatures, extracted core, commit c8fa29d) the largest
gap was 0.0002 percentage points, at sample 29 at 85 C, where the dense worst lies at VIN 2.3 V
and 10 mA, 0.2578% at 2.5 V against 0.2580%. The tolerance is 0.01 percentage points. Every
other run had its worst point on one of the nine (39 at VIN 3.6 V, 26 at 1.6 V).

The nine-point sweep then gave the same figures as the dense one to the last printed digit at
every corner and on every sample (worst 0.43917% at fast_hot, 85 C; 0.38842% on the samples),
for 4,008 instead of 10,693 ngspice CPU seconds (``signoff sim signoff/sieldo.toml trimmed
--samples 30`` on commit 62d7dd4, extracted core).

The two-core time of that change was spoiled: a second ``signoff run`` of the whole circuit,
started in the working tree by ``make -n signoff`` because the recipe's last line called
``$(MAKE)``, shared cores 0 and 1 for an hour. The recipe now prints the pending list itself.

Sign-off within 60 minutes on two cores
---------------------------------------

The first clean two-core time, ``taskset -c 0,1 bash .ci/run`` on a clone of commit 5fcac9d with
an empty HOME, CI=true and nothing else on the machine, was 6,247 s (104 minutes), green (design
review, finding 35). The
whole circuit's spec stage took 5,207 s of it and its runs summed 10,135 CPU seconds. The planted
faults took 708 s and trim_divider's configuration about 390 s, 131 s of it DRC.

=============================================  ==========
Bench of the whole circuit, commit 5fcac9d     CPU s
=============================================  ==========
``trimmed``, 66 runs of about 83 s             5,447
``brownout``, 3 runs                           913
``load_step``, 3 runs                          834
``trim``, 3 runs                               821
``startup``, 3 runs                            567
``stability``, 6 runs                          505
``stability_light``, 6 runs                    446
the other five benches                         about 600
=============================================  ==========

Where one run's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~

Loading the models and the netlists takes 0.7 s of a run, so every saving lies in the analyses.

``trimmed`` took about 54 s at typical, 85 C (the two decks of one run, run again by hand side by
side with ``rusage`` on an otherwise idle machine). Run 1 was a 100 us transient at 25 C (12.9 s),
and run 2 repeated it to check that the mismatch draw had not changed (13.8 s) before the sweep
at 85 C (27.6 s). The sweep's transient started from 0 V again, so the three start-ups of 100 us
took about 39 s and the nine plateaus about 16 s. Of a start-up the first 40 us, with the VIN
ramp, the monitor's release and the loop's settling, took 8.2 s (a 40 us run alone) and the flat
60 us 3.5 s. VOUT was within 0.3 uV of its 100 us level from 30 us on. A 5 or 10 us VIN ramp in
place of 20 us cost as much as the 20 us ramp (side by side, on a loaded machine).

``brownout`` took about 240 s a corner for 14,000 time points: the 0.2 us step limit, which the
monitor's snap needs, over 2.5 ms of slow ramps. ``load_step`` spent its time in 11,000 steps of
10 ns over 110 us, mostly in holds of 15 us that settle within 5 uV 3.1 us after each step.
``trim`` took 370 us at a 50 ns limit; a code edge costs about 90 time points against 20 for a
microsecond of hold. ``startup`` ran its 10 us ramp at 20 ns over the whole 110 us.

``stability`` takes six operating points a run, because each AC analysis computes its own after the
``op`` that checks VOUT. Each took about 2,300 Newton iterations: the direct solve spends its 400
iterations and fails, dynamic gmin stepping fails, and true gmin stepping converges. Node sets on
every node of the amplifier, taken from the converged point, left it at 2,289 iterations, and
``option noopiter`` moved VOUT at no load and VIN 3.6 V by 0.1 mV and the phase margin by 0.03
deg for no CPU time that could be told from the load of that run. Neither was kept.

trim_divider's ``divider_step`` took about 90 s a corner for 4,568 time points of 10 ns on 5,003
equations, 55 s of it factoring the matrix at the 100 ns edges of the TRIM pins. ``regulation``
took about 66 s a corner for 200 us at a 50 ns limit, though VOUT is within 1 uV of its level by
24 us at every corner.

Levers taken
~~~~~~~~~~~~

Each lever was run on every figure it gives, at every corner and, for ``trimmed``, on every sample,
against the same bench at commit 5fcac9d, extracted core. The tolerance of each figure and the
largest change seen:

- ``trimmed`` runs once. The 25 C start-up lasts 40 us, the code is picked in the deck from V16
  by the trim procedure's rule and applied with ``alter``, and the bench fails unless the code
  equals ``model/trim.pick_code`` of the printed V16. Both analyses share one process and so one
  mismatch draw, which makes the repeat run unnecessary. The sweep starts at 2.5 V and 1 mA, the
  start-up's own point, and moves at 0.4 V/us and 2 mA/us between plateaus. Over all 66 runs of
  the locked rows the trim codes were the same, V16 moved by at most 0.27 uV, every plateau by at
  most 1 uV (the 7-digit rounding of ``meas``), and ``vout_error_pct`` by at most 0.0001
  percentage points against a tolerance of 0.01; the worst figures stayed 0.4415% (fast_hot,
  85 C) and 0.38475% (sample 8, 85 C), and every plateau settled within 1 uV. ngspice took 2,270
  instead of 4,458 CPU seconds for the 66 runs (before, ``signoff run --only spec`` of commit
  5fcac9d; after, ``signoff sim signoff/sieldo.toml trimmed`` of the change; both on a loaded
  machine). The faster edges alone saved 1 to 3 s of a run, because a plateau's cost
  is mostly the loop's settling after its edge, whatever the edge's slope.
- ``make trimmed_dense`` with the same faster edges failed: on 6 of the 60 samples at 85 C
  (samples 5, 6, 9, 17, 24 and 28) a plateau of the dense walk still moved by 22 to 30 uV at the
  end of its 6 us hold, over the bench's 20 uV. The dense walk keeps its 1 us edges, as before.
  With the dense edges set back to 1 us (the bench of commit e163319, 7,523 ngspice CPU
  seconds), ``make trimmed_dense`` put every run's dense worst point on one of the nine, so the
  largest gap printed was 0.0000 percentage points against the tolerance of 0.01.
- ``brownout`` ramps the cell at 3 V/ms instead of 0.3 V/ms, still slow to a loop that settles in
  microseconds. Tolerances: the crossing counts exactly, cut-off and release VIN 10 mV, the
  passages 0.2 us. At slow_cold and fast_hot the counts stayed 1 and 1, the cut-off moved by -5.6
  and -3.7 mV, the release by +7.5 and +5.5 mV, because the monitor's delay of 1 to 2.5 us now
  spans ten times the volts, and the passages by at most 0.007 us. The typical corner, which
  stopped with "timestep too small" at the release on the slow ramp, now runs through: one
  crossing each way, cut-off 1.341 V, release 1.452 V, fall 0.21 us, rise 1.35 us. A run takes
  about 100 instead of 250 CPU seconds. A 0.5 us step limit stopped at fast_hot.
- ``regulation`` averages VOUT from 40 to 60 us of a 60 us transient with steps of up to 0.5 us,
  instead of 180 to 200 us of 200 us. Tolerance 2 uV; the window average moved by at most
  0.51 uV (slow_cold), and 9 to 11 s instead of 66 to 79 s a corner. Both planted faults aimed at
  it still miss it (3.23% and 3.51% at typical).
- ``divider_step`` takes each code's ``fb`` from an operating point with the TRIM sources set by
  ``alter``, as the block is static with VOUT forced, with ``option noopiter`` because the direct
  solve ran out of iterations at every code at slow_cold. Tolerance 0.001 percentage points; the
  largest change was 0.000054 (``range_up_pct``, slow_cold), and every code's ``fb`` agreed with
  the transient's window within 0.32 uV. 16 to 20 s instead of 90 to 102 s a corner. One DC sweep
  across the codes was faster but stopped up to 46 uV short of the settled ``fb``.
- ``load_step`` makes its four events at 30, 36, 42 and 48 us and stops at 54 us, with the 10 ns
  step kept: VOUT rings for about 100 ns after each edge, and a 20 ns limit moved the overshoot at
  fast_hot by 2.8 mV. Tolerance 0.5 mV; the largest change was 0.001 mV. 87 instead of 174 s at
  typical, run side by side.
- ``startup`` steps its 10 us ramp at up to 100 ns and its 1 ms ramp at up to 2 us. Tolerance
  0.005 percentage points on the locked ``vout_error_pct`` and 1 mV on the peaks; the error did
  not move, and the 10 us peak rose by at most 0.24 mV (typical). 47 instead of 121 s at typical,
  side by side. A 5 us limit on the 1 ms ramp stopped at fast_hot.
- ``trim`` starts its codes at 30 us and holds each for 4 us, averaged over its last 1 us, with
  1 nF of decoupling at the VIN pin as a board would have. Tolerance 0.002 percentage points; the
  largest change was 0.000018 and every code agreed within 0.41 uV. 113 instead of 184 s at
  typical, side by side. Without the pin capacitor 6 us codes stopped with "timestep too small"
  at a code edge at typical, and a 100 ns step limit stopped at slow_cold with or without it.
- On fewer than eight cores the drawn blocks' configurations run one after another, with one
  worker, beside the whole circuit's with a worker a core. Run alone, their DRC, LVS and
  extraction used one core and left the other idle.

The ``cc_diode_side`` fault stays on ``phase_margin_full_load``. The regulation row catches it too,
but its transient of the oscillating loop took about six minutes at typical, longer than the six
stability runs side by side on two cores.

No row was dropped, no limit eased, no locked row runs at fewer corners or samples, and no result
is kept between benches.

Measured times and budget
~~~~~~~~~~~~~~~~~~~~~~~~~

``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 36275a9, with an empty HOME, CI=true, a
copy of the shared folder beside it and nothing else running on the machine, took 2,817 s (47
minutes), exit code 0. The whole circuit's configuration took 2,789 s (spec 2,319 s, faults
470 s) and ended in SIGNOFF PASS, with the brown-out rows now measured at every corner. Beside it
comp_cap took 22 s, error_amp 69 s and trim_divider 112 s, one after another, each ending in
SIGNOFF PASS. Before ``make signoff`` the installs, the layout, the 318 tests and the rule script
took 28 s on this machine, where the packages were already installed.

``bash .ci/run`` on another clean clone of commit 36275a9, on all eight cores of the same idle
machine, took 908 s (15 minutes), exit code 0: the whole circuit's configuration 879 s (spec
690 s, faults 188 s), every configuration SIGNOFF PASS.

On the final commits, which change only the dense sweep's edges and the notes, the same two runs
gave 2,679 s (45 minutes) on two cores (commit 7b3aa87: spec 2,201 s, faults 447 s) and 873 s
(15 minutes) on eight (commit 3dbe36b), each with exit code 0, every configuration SIGNOFF PASS
and the whole circuit's figures equal to those of commit 36275a9.

The budget below is measured in that two-core run. Each run's time is the span from its command
file to the last file it wrote, summed over the bench's runs. With two workers on two cores this
is the run's CPU time, except in the first 203 s, when a drawn block's check shared the cores.
The earlier column is the clean two-core run of commit 5fcac9d.

============================================  =========  ==========  ==========================================
Configuration and bench                       Runs       s now       s at 5fcac9d
============================================  =========  ==========  ==========================================
sieldo ``trimmed``                            66         2,254       5,447 (ngspice alone 2,127 s now)
sieldo ``stability``                          6          382         505
sieldo ``trim``                               3          378         821
sieldo ``stability_light``                    6          356         446
sieldo ``load_step``                          3          347         834
sieldo ``brownout``                           3          313         913
sieldo ``startup``                            3          159         567
sieldo ``psr``                                3          106         about 600 for these five
sieldo ``model``                              1          95
sieldo ``noise``                              3          75
sieldo ``quiescent``                          1          65
sieldo ``regulation``                         1          14
sieldo spec stage, wall                                  2,319       5,207
sieldo faults, wall                                      470         708
``cc_diode_side``, six ``stability`` runs     6          898
``top_leg_short``, ``trim_bits_crossed``      1 each     10 each
trim_divider, wall                                       112         about 390, 131 of it DRC
error_amp and comp_cap, wall                             91
============================================  =========  ==========  ==========================================

The spec stage's runs now sum to 4,544 s against 10,135 s. The largest single cost left is the
``cc_diode_side`` fault, whose six stability runs of the oscillating loop take about 150 s each
against 64 s for the design.

A later clean two-core run, of commit 760be91, whose benches draw their current load only after
the VIN ramp, took 2,966 s (spec 2,438 s, faults 488 s), and ``bash .ci/run`` on eight cores
977 s, each with every configuration SIGNOFF PASS.

Room for the next work: the two-core CI had 13 minutes left (about 11 at 760be91) under the 60 that
hold until the macro is drawn, and 43 under the 90 after it. As estimated, the supervisor of
Revision 4 adds about 600 CPU seconds (5 minutes on two cores), the power-down mode about 1,900 (16
minutes) and the drawn macro about 550 (5 minutes). The power-down mode as estimated would take the
two-core time to about 68 minutes, so its wake-up cases must ride on transients that run already,
as the plan asks, or the next lever must be found first: the ``cc_diode_side`` fault (450 s of wall
time on two cores) and the six operating points of every stability run are the largest left.


Class-AB pull-up of the pass gate
---------------------------------

The release overshoot of 184 mV came from the gate's class-A pull-up. The pair's tail is 6 uA
and both cascode sinks carry a fixed 12 uA, so the net pull-up on the pass gate is at most 6 uA,
while the last milliampere of a release needs the gate to move by about 0.2 V in 0.1 us. The
pull-up must be off at balance (design review, finding 23), so it works from the overshoot
clamp's small side with a dead zone. A copy of that side is compared with a current from IBIAS
at the node ``ab``; at balance the copy is the smaller, so ``ab`` rests near the sink's source
and ``xao`` is off. Past the trip the excess is mirrored into ``pu`` and a PMOS from VIN on the
pass gate. A 0.25 uA source from the ``pb`` line holds ``pu`` at VIN until ``xao`` carries more
than that, which adds a second dead zone and returns ``pu`` to VIN within a few tenths of a
microsecond after each event. Without it ``pu`` crept back over tens of microseconds and the
pull-up kept leaking into the gate.

Each attempt below is the worst of a copy of the ``load_step`` deck that also saved the gate,
``ab`` and ``pu`` (run by hand outside the project on the schematic at every corner). "Dip" is
how far VOUT falls under its level after the release, the measure of the ringing that follows.

==========================================================================  ================  ===========  =============  ====
Attempt                                                                     Release mV        Step-down    Dip mV          Kept
                                                                            ff / tt / sc      mV, ff       ff / tt / sc
==========================================================================  ================  ===========  =============  ====
Landed class-A pull-up                                                      187 / 145 / 116   161          15 / 17 / 12   -
1: copy 1:1 against 1.5 uA, gain 40                                         154 / 144 / 116   148          69 / 80 / 15   no
2: as 1, gain 200                                                           149 / 144 / 116   148          83 / 122 / 19  no
3: as 1, against 1.25 uA                                                    113 / 130 / 115   92           66 / 99 / 54   no
4: clamp pair at W/L 4 (4/1, 12/1), 1.5 uA, gain 40, ``pu`` held at VIN     107 / 120 / 112   101          47 / 83 / 61   no
5: as 4, gain 20                                                            110 / 123 / 112   101          27 / 53 / 33   yes
6: as 4, gain 10                                                            126 / 129 / 112   112          24 / 33 / 17   no
==========================================================================  ================  ===========  =============  ====

The first attempt tripped only about 90 mV above balance, because the clamp pair at W/L 1 runs
in moderate inversion and its small side grows by a third for 50 mV on VOUT; a larger gain then
bought almost nothing. Attempt 3 trips earlier but leaves the copy at balance only 25% under the
reference, about 2.5 sigma of the 1/0.5 mirror's mismatch. The clamp pair at W/L 4 (the same
gate area) works in weak inversion and turns twice as sharply, so the trip can stay at 1.5 times
the balance current. Gain trades the overshoot against the dip that follows: the pull-up stays
on while VOUT is above its trip and lifts the gate past its final level. The kept design takes
the copy as 4/3 of the clamp's small side (1.33 uA at balance) against a 2 uA mirror from IBIAS
that is drawn exactly like the other IBIAS mirrors, so the trip is unchanged at 1.5 uA of the
small side.

The waveforms of the kept design at typical show one dip after the release, to 1.148 V 0.5 us
after the peak, back within 1 mV of the level after another 0.5 us, with no second cycle. The
class-A design dipped to 1.184 V and settled in the same time. The dip is therefore larger,
53 mV against 17 mV at typical on the schematic, but the release rings for no more cycles.

The copy on the clamp's diode cost 1.1 deg at 10 mA (slow_cold, VIN 3.6 V: 49.05 deg against
50.26 deg without the copy, ``stability`` on the schematic), which took the schematic under the
50 deg aim. Cc was lowered from 6.5 to 6.0 pF (50.36 deg, with a 1:1 copy) and then to 5.8 pF
for the 4/3 copy, which gives at least 50.5 deg at 10 mA and 57.2 deg at 0 mA at every corner
and VIN end on the schematic (copy of the configuration with the variant's cells, run by hand).
At balance ``pu`` sits within 0.1 mV of VIN at every corner, VIN 3.6 V, 0 to 10 mA.

Hysteresis of the supply monitor
--------------------------------

The ``brownout`` bench feeds VIN from a cell with 5 ohm inside and 1 nF at the pin, loads VOUT
with 120 ohm alone and ramps the cell slowly through the monitor's threshold and back. Without
hysteresis VOUT did not chop but slid between 90% and 10% of its level in 104 to 112 us each
way, while VIN at the pin stayed within 9 mV of the threshold: the monitor and the pull-up switch
held VIN there, and VOUT followed the cell at 24 times its slope (extracted core, every corner,
before the change). The attempts, each on the schematic with a copy of the bench:

1. A PMOS across the divider's top segment, gated by the monitor's diode node ``cd``. VOUT still
   slid over 150 us at typical with ``en`` stalled at 0.4 to 0.8 V. The diode node has too little
   gain for the switch to snap, and the 4/1 pull-up switch could not override the amplifier at
   VIN 1.39 V.
2. About 0.3 uA from VOUT into a lower tap of the divider, from the clamp's diode. VOUT chopped at
   the release, 0 to 0.3 V and back every 8 us, because the feedback needs VOUT near its level
   and the load's drop on VIN comes first.
3. ``enb``, the inverse of ``en`` made by a PMOS onto an rhigh, gating a PMOS across the top two
   segments, a 16/0.5 pull-up switch and a gate capacitor on ``en``. It snapped at the cut-off,
   but at the release VOUT crossed half its level three to four times: the switch and the
   hysteresis share ``en``, so the switch let go of the pass gate before ``enb`` had fallen.
4. As 3, with the switch gated by ``en2``, the inverse of ``enb``. The switch now moves only
   after the hysteresis, both ways. This is the design.

The divider is 11/20 of VIN before the release and 11/18 after it, so the monitor releases at
about 1.45 V and cuts off at about 1.35 V at the pin. The 0.25 pF gate capacitor on ``en`` is the
deglitch. ``en``, ``enb`` and ``en2`` each rest on an rhigh toward a low rail, and the switch's
gate rail ``enlo`` sits two PMOS diodes under VIN, so without IBIAS the switch sees 1.7 to 2.0 V
between gate and source at VIN 3.6 V, not all of VIN (design review, finding 17; a copy of the
``no_bias`` deck, schematic, every corner). Three diodes gave 2.7 to 3.2 V and were not kept.

The snap of the monitor made the bench's transient stop with "timestep too small" at the cut-off
or the release on the extracted core at some corners. A 1 nF decoupling capacitor at the pin and
a 0.2 us step limit over a shorter ramp (1.55 to 1.25 V at 0.3 V/ms each way) were needed; a
1 us step, 100 pF at the pin, a higher ``itl4`` and no capacitor each still failed at typical or
slow_cold (runs of the generated deck by hand). The ramp is now ten times faster, 3 V/ms each
way, and with it the typical corner runs through as well (see "Sign-off within 60 minutes on two
cores").

Bias and reference in the start-up benches
------------------------------------------

The ``startup``, ``late_inputs`` and ``soa`` benches fed IBIAS from an ideal 2 uA source and
held REF at 0.8 V from the start. The IBIAS pin needs 0.8 to 1.0 V, so while VIN passed 0.5 to
0.9 V the bench held the pin above VIN, which no reference on the same cell can do (design
review, finding 19).

These benches now model the chip's reference. REF follows VIN less 0.3 V and reaches 0.8 V at
VIN 1.1 V. IBIAS comes through a 10/4 hv PMOS mirror from VIN whose reference side is a 2 uA
bench source, so the pin gets current only once VIN gives the mirror its headroom: 1.39 to
1.94 uA at VIN 1.0 V, 1.97 to 1.99 uA at 1.2 V and 2.003 to 2.009 uA from 2.5 to 3.55 V (DC
sweeps of a copy of the deck run by hand, extracted core, before the class-AB change). The third
run of ``late_inputs`` keeps an ideal 2 uA from another domain present before VIN, with REF
50 us after VIN. With these sources the start-up figures moved by less than 1 mV. The bump of a
1 ms ramp became smaller but stayed: VOUT reached 0.49 V at typical, 0.81 V at slow_cold and
0.34 V at fast_hot while VIN passed about 0.58 to 0.98 V, against 0.86, 0.96 and 0.72 V with the
ideal source (``vout_before_release_1ms``, ``signoff sim signoff/sieldo.toml startup
late_inputs``, every corner, extracted core, before the class-AB change). The output-side sink
still pulls the pass gate down before the mirror to VIN works, so the amplifier's IBIAS line must
be held low until the monitor releases.

``psr`` and ``noise`` now print a failing figure (``psr_10k_db = 0``, ``vout_noise_uvrms =
1e6``) beside the measured one when VOUT at their operating point is more than 2% from 1.2 V.
A copy of each deck with REF at 0.75 V (VOUT 1.125 V, run by hand) printed both lines.

Phase margin at light loads and with decoupling on VOUT
-------------------------------------------------------

``stability_light`` takes the margin at 0.1 and 1 mA, where the pass device moves from weak to
strong inversion, in a deck of its own. It shares the wiring test of the ``stability`` deck, and
it is kept apart so that the planted Cc fault, which reruns ``stability``, runs only the two
locked loads. The light loads read at least 65.6 and 55.8 deg (slow_cold, extracted, commit
5cf864a).

``stability_cload`` adds 0.3, 1 and 3 nF on VOUT through 1 ohm, as a core's own decoupling
would. Before the class-AB change (extracted core, every corner and VIN end) 10 mA kept at least
52.2 deg up to 3 nF, but at a true 0 mA the margin fell to 37.4 deg with 0.3 nF and 25.1 deg with
1 nF; a copy of the deck gave 48.9 deg with 0.1 nF and 41.8 deg with 0.2 nF, worst at fast_hot,
VIN 3.6 V. At no load the pass device's gm is only about 0.7 mS, so the VOUT pole falls under the
crossover once nanofarads are added. The return ratio puts the needed change at 21 to 28 dB less
loop gain at no load: Cc near 156 pF (about eight times the amplifier's area), a tail near
0.3 uA (which would take the undershoot far over its limit), or about 1 mA of standing bleed
(against the 100 uA quiescent limit). The aim of 1 nF is therefore out of reach with this
compensation, and the datasheet states 0.1 nF.

Noise with a longer mirror
--------------------------

The mirror to VIN sets most of the output noise that is left. A mirror of the same W/L at 1.5
times the length (72/1.5 per side instead of 48/1) has 2.25 times the gate area, and its Vsg, and
so the pair's headroom at VIN 1.6 V, stays nearly the same. On the schematic it lowered the noise
at fast_hot from 66.1 to 54.4 uVrms, under the stretch aim of 60 uVrms, and 42.1 uVrms at
slow_cold, while the margin at slow_cold, VIN 3.6 V, moved from 50.5 to 50.3 deg at 10 mA and
from 57.2 to 56.7 deg at 0 mA (copy of the configuration with the variant's cells, run by hand,
commit db1bec9). This is one recorded attempt. It is not in the design yet: drawing it widens the
mirror by about 12 um and moves every PMOS of that row and their spines, and ``amp_headroom`` has
not been run on it.

Drawing the class-AB drive and the monitor
------------------------------------------

The new devices sit right of the monitor pair, where channel C already carries ``qd``, VOUT,
``gate`` and ``en``: the comparison row (``xce``, ``xad``, ``xao``), the sense copy in its own
VOUT well, the boost row on VIN and the monitor's PMOS row, with the three 800 um rhigh strings
of the switch's rails in a column on the right. The IBIAS mirror of the comparison joins the
end of the bias row with two more degeneration units, and the two diode pairs are drawn as
two-finger stacks whose middle column is the node between them. The block grew from 12,495 to
17,605 um2.

Three slips were met while drawing. The clamp pair at L = 1 um narrowed its cell, so the REF
riser of the clamp landed on the ``fb`` bar over the input pair and LVS reported REF and ``fb``
shorted; the cell now starts 3.6 um right of the replica, which also keeps its VOUT riser clear
of the ``vcas`` stack. The drain of ``xi2`` first ran on metal 2 past its own gate contact and
joined ``en2`` to ``enb``; it now rises on metal 3. Vias onto guard rings beside a column left
metal-1 notches under 0.18 um, so sources are strapped to their rings as in the rest of the
block. ``make layout`` also reused the ``.mag`` files that Magic had saved in its work folder,
so a changed script drew over the old cell (comp_cap kept its 65.8 um square); the work folder
is now emptied before each run.

Figures of the selector bench
-----------------------------

With the feed-forward capacitor the transfer from VOUT to ``fb`` no longer falls by 3 dB, so
the bench's search for that point found nothing. The bench now prints the largest change of
the transfer from its DC value up to 100 MHz, and the RC figure at ``fb`` counts the 0.45 pF.

rppd warnings
-------------

The kit's rppd model prints "voltage is greater than specified by vmax" for the divider units
near VOUT, which sit about 1.2 V above the substrate. The model card sets no vmax, and the
warnings appear on the schematic and the extraction alike. They are left as they are.

Resistor layers in Magic's GDS
------------------------------

Magic writes rppd and rhigh without the EXTBlock layer that the kit's DRC deck expects, and
rhigh without nSD. Both resistors come out on the same layers, so the shapes alone cannot tell
them apart. Each drawn rhigh body therefore carries a text label ``rhigh``, and
``layout/finish_gds.py`` adds EXTBlock over every resistor body and nSD over the labelled ones
after Magic has written the GDS. An rhigh left unlabelled comes out as rppd, which LVS refuses.
The rhigh resistors are drawn as straight segments in series, not as bent PCells, so each
segment adds its own contact heads and the extracted values come out about 1% under the
schematic's bend model.

Rows of blocks that never see VIN
---------------------------------

The rows of comp_cap and trim_divider were refused by signoff while their decks did not use
``{vdd}``. Neither block sees VIN (the divider runs from the VOUT that its bench forces), so
each row carries a written reason instead of a made-up use of the corner's supply.

The Cc fault on the extracted core
----------------------------------

With Cc moved to the diode-side cascode in the drawn amplifier, the ``load_step`` transient of
the oscillating loop took about 23 minutes a corner on the extraction (two corners in
``signoff run``, commit 4fc3e2a), close to signoff's 30-minute limit for one run. The fault now
names ``phase_margin_full_load``. The phase-margin measurement flags the right-half-plane poles
(finding 8 of the design review), and a patched copy reads -118 and -125 deg at 10 mA at
typical in about three minutes (``signoff sim signoff/sieldo.toml stability --corner typical``
on the patched copy of commit 4931e5e). The undershoot row still fails with the fault (2218 mV
at typical, from the same patched layout).

Devices over their rating at fast_hot
-------------------------------------

The ``make soa`` target runs the ``soa`` bench at fast_hot with the kit's SWSOA switch on and
lists the devices whose warnings name a voltage over rating, with the largest value seen. The
list below is copied from ``build/soa/devices.txt``.
The run ramps VIN to 3.6 V and holds the output at no load. The kit's hv models give 3.0 V as
the limit between gate and any other terminal and 1.6 V between drain or source and bulk.

=====================  ============  ====  =======  ======  ========
Device                 Model         Pair  Limit V  Worst   Warnings
=====================  ============  ====  =======  ======  ========
xamp.xm3               sg13_hv_nmos  Vdb   1.60     2.960   11656
xamp.xm4               sg13_hv_nmos  Vdb   1.60     3.302   11794
xamp.xmb0              sg13_hv_nmos  Vdb   1.60     3.494   1
xamp.xmb0              sg13_hv_nmos  Vgb   3.00     3.494   1
xamp.xmb0              sg13_hv_nmos  Vsb   1.60     -2.450  3
xamp.xmb1              sg13_hv_nmos  Vdb   1.60     2.627   11533
xamp.xmp2              sg13_hv_pmos  Vdb   1.60     2.174   11371
xpass.xp1 to xp15      sg13_hv_pmos  Vdb   1.60     2.507   11435
=====================  ============  ====  =======  ======  ========

Every entry with about 11,500 warnings holds for the whole run in regulation. These are the
drain junctions of the hv cascodes, of the bias branch and of the pass device, which stand
off up to VIN by design. The hv devices were chosen for those drains, but the models' 1.6 V
drain-to-bulk limit flags them, and no gate-to-terminal limit of 3.0 V is exceeded in
regulation. The IBIAS diode (xmb0) is flagged one to three times during the VIN ramp,
which has not been looked into yet. The list comes from ``make soa`` (schematic, fast_hot) on the design as
committed with the pull-up switch. 194 warnings with values beyond the 3.6 V supply came from
Newton iterations and were dropped.

Since the real bias sources, the ``soa`` bench runs three cases as separate analyses, each with
IBIAS through the mirror from VIN, and ``benches/soa_list.py`` lists each case apart by the mark
that the deck prints before it: ``regulation`` (0.1 mA, a 10 mA step and back), ``ibias_zero``
(no load, 90 us) and ``ibias_late`` (IBIAS from 50 us, no load, to 150 us). The run below is
``make soa`` at fast_hot on the extracted core, commit acae32f, before the class-AB drive and the
switch's clamped gate; the extraction renumbers devices, so they are named as in the schematic,
matched by their nets, with the fingers merged. ``xmib`` and ``xmset`` are the bench's mirror.

=================  =============  ======================================  ======================================
Device             regulation     ibias_zero                              ibias_late
=================  =============  ======================================  ======================================
xpass xp1 to xp15  Vdb 2.51       Vds 3.57, Vgd -3.57, Vdb 3.57           Vds 3.58, Vgd -3.57, Vdb 3.58
xm4                Vdb 3.30       Vds -3.41, Vgs -3.11, Vdb 3.60          Vds -3.43, Vgs -3.17, Vdb 3.60
xm3                Vdb 2.97       Vds 3.18, Vgd -3.02, Vdb 3.52           Vds 3.39, Vgd -3.03, Vdb 3.51
xmb1               Vsb 2.96       Vds -3.48, Vgs -3.35                    Vds -3.46, Vgs -3.34
xmp2               Vdb 2.20       Vds 3.11                                Vds 3.17
xmu                none           Vgs 3.28                                Vgs 3.28
xcp2               none           Vds -3.28                               Vds -3.28
xc1                Vdb 2.81       Vdb 3.14                                Vdb 3.14
xc2                Vdb 3.54       none                                    Vdb 3.54
=================  =============  ======================================  ======================================

In regulation only drain and source junctions exceed 1.6 V, as before. With IBIAS at zero, and
in ``ibias_late`` until IBIAS flows, the pull-up switch held the pass gate at VIN with its gate at
VSS, so all fifteen pass instances stood off 3.57 V between drain and source and between gate and
drain, and the cascodes, ``xmb1``, ``xmp2``, ``xcp2`` and the switch's own gate exceeded 3.0 V.
The switch's gate now rests two PMOS diodes under VIN (1.71 to 2.00 V between gate and source at
VIN 3.6 V, schematic, every corner), and ``xcp2``'s drain with it; the pass device held off with
VIN across it is the written exception, because it must stand off the cell while VOUT is held
low. The run below repeats the listing on the committed circuit.

The ``soa`` bench now also holds REF at 0 V and at 0.6 V with IBIAS on (cases ``ref_zero`` and
``ref_low``). ``make soa`` on the committed circuit (fast_hot, extracted core, with the extracted
devices named after the schematic's by their finger counts and values in a run of the same bench on
the schematic) lists these devices over 3.0 V between gate or drain and another terminal, besides
the pass device held off with VIN across it:

=============  ===============  ==========================  ======================  =================
Device         regulation       ibias_zero and ibias_late   ref_zero                ref_low
=============  ===============  ==========================  ======================  =================
``xao``        Vds 3.60         Vds 3.56 to 3.60            Vds 3.60                Vds 3.60
``xce``        Vgs 3.58         3.58 in ibias_late          Vgs 3.58                Vgs 3.58
``xm4``        none             Vds 3.40 to 3.43            Vds 3.11                none
``xm3``        none             Vds 3.16 to 3.39            none                    none
``xmb1``       none             Vds 3.46 to 3.48            none                    none
``xmp2``       none             Vds 3.09 to 3.15            none                    none
``xc2``        none             none                        Vgd -3.58               none
=============  ===============  ==========================  ======================  =================

These are the devices of findings 31 and 39, so the pending row stays open until the supervisor
of Revision 4 lands.

Model bench
-----------

The ``model`` bench runs the blocks alone (the amplifier's offset against its gate level at VIN
1.6, 2.5 and 3.6 V through a DC servo on ``fb``, the divider's ratio at every code with VOUT
forced, the pass device's current over Vsg and Vsd, and Cc), then the whole circuit at code 16
and at the code that ``model/trim.py`` picks from it. Four faults were met while it was built.

The bench stopped on its first deck because the log check, which fails on any line that
contains "error", read the deck's title ("error amplifier offset") and later a vector named
``gate_error``. The titles and names now avoid the word, and the check was left strict.

The spectra of the block noise runs were read with ``setplot noise1``, which worked in the
noise bench but not in the divider deck. ngspice numbers every plot in one sequence, so after
32 operating points the spectrum was not ``noise1``. The decks now use ``setplot previous``
after ``noise``, which is the spectrum whatever ran before.

The amplifier's curves were first stored against the absolute gate voltage, so the curve at
VIN 1.6 V was asked for a gate level of 1.9 V that only exists at 2.5 V, and the bench stopped
outside the table. The curves are now stored against VIN - Vg, the headroom under the mirror,
and are interpolated along VIN at the same headroom.

On mismatch samples the first version put the model's V16 3.4 mV away from the whole circuit's
on both of two samples, while the two agreed within 2.5 uV at typical (``signoff sim
mismatch/mismatch.toml model --samples 2``). ngspice draws each device's mismatch in the order
in which the devices are expanded, so a block simulated alone drew different values than the
same block inside sieldo. Every block deck now instantiates the blocks in the order of
``cells/sieldo.spice`` up to the block under test, with the unused ones idle and every pin on
ground. The model's V16 then lies within 2.5 uV of the transistors' on both samples.

VOUT during a slow ramp below VIN 1 V
-------------------------------------

The plot of the 1 ms start-up (``make plots``, typical, extracted core) shows VOUT following VIN
up to 0.86 V while VIN passes 0.6 to 0.95 V. VOUT then falls back to 0 V and stays there until
the supply monitor releases the pass device at VIN 1.45 V, where it rises to 1.2 V. No row
judges this, because the peak rows only bound VOUT under 1.26 V. A copy of the startup deck
that also saved the pass gate, ``en`` and ``d1`` (run by hand at typical, outside the project)
shows the cause. Below VIN 1 V the PMOS mirror to VIN is off (``d1`` under 0.2 V), while the
IBIAS mirrors already sink, so the output-side cascode and its 12 uA sink pull the pass gate to
0.1 to 0.3 V. The pull-up switch has ``en`` at VSS and so all of VIN as its Vsg, but below
0.95 V it is too weak to win against the sink. From VIN 1.0 V it wins, the gate returns to VIN
and the bleed discharges VOUT.

This is not mended. Holding the cascode sinks off until the monitor releases, or a pull-up that
wins from VIN 0.6 V, would remove the bump. Both change the drawn amplifier, so the mismatch
listing and every extracted figure would have to be made again. The bump is on the pending list
and in the datasheet.

With the switch gated by ``en2`` and widened to 16/0.5, and IBIAS and REF from the modelled
reference, the bump is gone: the highest VOUT while VIN is under 1.4 V during the 1 ms ramp is
19 uV at typical, 12 uV at slow_cold and 0.15 mV at fast_hot (``vout_before_release_1ms``, CI run
of commit 523ad97, extracted core). The amplifier's IBIAS line is still live before the release;
holding it low, as the plan asks for the power-down mode, is no longer needed for this bump.

Loads during the start-up ramp
------------------------------

``trimmed``, ``regulation``, ``trim``, ``trim_mid`` and ``load_step`` drew their current load from
the start of the VIN ramp, while the supply monitor still held the pass device off, so the ideal
source pulled VOUT below VSS (to about -0.84 V at slow_cold in ``regulation``). A monitor with more
nodes stopped the trimmed start-up there with "timestep too small" at its release. The load of
``trimmed``, ``regulation``, ``trim_mid`` and ``load_step`` now comes on over 2 us once VIN has
reached its level. On the committed circuit the figures did not move: ``load_step`` at fast_hot
gave the same undershoot and overshoots (116.52, 106.88 and 115.94 mV), and ``regulation`` and
``trimmed`` at typical the same V16 (1.2012 V) (``signoff sim signoff/sieldo.toml BENCH``,
extracted core, before and after the change). ``trim`` keeps its load from the start: with the
change, its transient stopped with "timestep too small" at a code edge at slow_cold in the CI
run of commit d434d7b, although typical gave the same range and step as before.

A first cut of Revision 4
-------------------------

A first cut of the supervisor of Revision 4 was built and simulated, and error_amp and the
supervisor were drawn with LVS matches and passing block sign-offs. It is not part of this
release, because the whole circuit with it failed sign-off: on the extracted core the start-up
and brown-out transients stopped with "timestep too small" at the monitor's release, at typical,
and the operating points of the loop benches needed source stepping or the transient fallback,
so a ``stability_light`` run at slow_cold ran past signoff's 30-minute limit. The findings, each
from schematic runs of that cut unless named otherwise:

- Moving the monitor, its rails, the pull-up switch and the IBIAS diode out of error_amp
  unchanged left every figure of ``startup`` at fast_hot as it was (0.18233%, 1.2147 V and
  1.2024 V), so the split itself is neutral.
- A cut-off from REF alone cannot survive a late reference (findings 36 and 37). A band-gap cell
  works: a Brokaw cell of npn13G2 gave 1.31 to 1.33 V over five corners, but the kit's npn13G2
  carries self-heating by default, and the 1 ms start-up stopped with "timestep too small" in an
  HBT at the release. Substrate PNPs (``pnpMPA``) fed by two 1.98 Mohm branches from VIN and
  compared by a long hv NMOS pair gave 1.29 to 1.36 V over five corners, with a sigma of 12 mV
  over 40 mismatch samples at typical once the pair and its mirror were long (a 4/16 pair and a
  4/2 mirror gave 43 mV).
- Keeping the release on REF but shifting the divider from 11/20 to 11/15 once released, so that
  only the band-gap cell cuts off, gave one rise and a fall back of at most 1.4 mV on the 1 ms
  ramp with REF reaching 0.8 V only at VIN 1.3 V, at every corner.
- Rails resting on one shared low rail were pulled up by the rails on it below VIN 1.3 V, and the
  pull-up switch lost its drive (VOUT followed VIN from 0.89 V to 1.274 V at slow_cold). Each rail
  needs a clamp of its own.
- A bias watch (a copy of IBIAS holding a node at VIN against 1 Mohm, and a second pull-up on the
  pass gate) and a 75 kohm rppd bleed in place of the IBIAS-mirror bleed kept VOUT at or under
  1.251 V when IBIAS stepped to 0 in 10 ns at no load (slow_cold, VIN 1.6 V), against 1.30 to
  1.33 V without them.
- Cascodes on a rail at 0.75 VIN over ``xao``, ``xmb1`` and the monitor's REF transistor, a floor
  under the cascode gates from a tap at 0.55 VIN, and the deglitch capacitor as an hv PMOS from
  ``enb`` to VIN left only the pass device over 3.0 V in every state of ``make soa`` at fast_hot,
  extracted (regulation, IBIAS at zero and late, REF at 0 and 0.6 V).
- Feeding the cascode gates through 0.5 Mohm, to keep the floor's current out of the tail, cost
  6 deg of margin at 10 mA (44.1 against 50.2 deg, slow_cold, VIN 3.6 V) and slowed VOUT's
  settling after a VIN step past the ``trimmed`` bench's 20 uV limit.
- The operating point of the whole circuit with that supervisor failed plain Newton iteration.
  On the schematic (``stability`` deck, operating point alone, slow_cold at VIN 3.6 V and
  typical at 1.6 V) the committed monitor in the supervisor's place converged in about a second,
  and the cut took 8 to 13 s through gmin or source stepping. The committed monitor with the
  band-gap cell added took as long, and about a second again once the cell's cascodes left the
  0.75 VIN rail; the whole cut without the cascode on the REF transistor took 5 s. An ``itl1`` of
  3000 instead of 400 let the whole cut converge directly in 1 to 5 s on the schematic. With the
  drawn blocks extracted it still took 70 to 130 s, and 22 s with the committed monitor in the
  supervisor's place, where a whole ``stability`` run of six operating points took about 64 s
  in the committed sign-off. Removing the extraction's floating nets, its junction areas, its
  capacitors or its r3_cmc resistor units (as ideal resistors) did not change that. The cause is
  not found yet.
- The brown-out bench with 100 nF at the pin, as a board has it, stopped with "timestep too
  small" at the cut-off at fast_hot and slow_cold on the committed circuit, while the cut with the
  new supervisor ran through at every corner, so the bench keeps its 1 nF for now.
