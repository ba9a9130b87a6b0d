Design notes
============

Each note below records a failure met while the first cut of sieldo was built, its cause and
the fix. Figures come from the schematic in ngspice, through ``signoff sim signoff/sieldo.toml
BENCH`` or the whole ``signoff run signoff/sieldo.toml``, as named in each note.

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

With the first cut, VOUT rose to 1.59 to 1.64 V during the 10 us VIN ramp before the loop took
hold (``signoff sim signoff/sieldo.toml startup``). The retuned amplifier peaks at 1.29 V at
typical, 1.34 V at slow_cold and 1.27 V at fast_hot (``signoff run``, commit 67d8b6b). The cause
has not been analysed yet. The start-up row judges only the settled output,
so the peak is printed as ``vout_peak`` and must be given in the datasheet as a condition for
the load. No fix is in this cut.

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
