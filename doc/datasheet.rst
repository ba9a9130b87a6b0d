sieldo datasheet
================

sieldo is a 1.2 V, 10 mA low-dropout regulator hard macro for IHP SG13G2 that needs no
external capacitor. You feed it from a 1.6 to 3.6 V cell, give it a 0.8 V reference and a
2 uA bias current, and set its output once with a 5-bit trim code. After one trim at 25 C,
VIN 2.5 V and 1 mA it holds VOUT within 1% of 1.2 V over supply, load and temperature. The
only output capacitor is 100 pF of MIM on the macro itself.

The error amplifier drives a 6 mm hv PMOS pass device whose gate follows VIN through a PMOS
mirror, so supply ripple sees the loop gain. The loop is compensated by a 6.5 pF capacitor
from VOUT into the source of the output-side cascode. The feedback divider has 600 equal poly
units and 32 taps, selected by lv PMOS switches that run from VOUT.

Every figure below names its source: "extracted" means that the three drawn blocks
(error_amp, comp_cap and trim_divider) were simulated from their extracted layout, with the pass
device and the output capacitor as schematic. "Schematic" means every block as schematic, and
"model" means the Python model in ``model/``. The runs are named in each section.

Connecting sieldo
-----------------

============  ==============  ==============================  ===========================================
Pin           Type            Range                           Description
============  ==============  ==============================  ===========================================
VIN           supply          1.6 to 3.6 V                    cell voltage, feeds the pass device and the amplifier
VSS           ground          0 V                             the only ground, shared by every block
VOUT          output          1.2 V, 0 to 10 mA               regulated output to the core supply
REF           analog input    0.8 V                           reference, drives MOS gates only
IBIAS         analog input    2 uA into the pin               bias current, sunk by a diode-connected hv NMOS to VSS
TRIM0..TRIM4  static logic    0 V or the core supply          trim code, TRIM4 is the MSB
============  ==============  ==============================  ===========================================

The recommended operating conditions are those of the sign-off corners.

=====================  ===============  ======================================================
Condition              Range            Note
=====================  ===============  ======================================================
VIN                    1.6 to 3.6 V     the specification's range, every row runs at its ends
Temperature            -20 to 85 C      trim at 25 C
Load on VOUT           0 to 10 mA       steps with edges of 1 us or slower; a step up from
                                        below 0.1 mA dips VOUT further than the undershoot in
                                        the electrical table, and can take it under the core
                                        supply's 1.08 V (uncommitted 0 to 10 mA runs, extracted
                                        core, every corner)
REF                    0.8 V            the testbenches drive it through 1 kohm
IBIAS                  2 uA             the start-up testbenches feed it through an hv PMOS mirror from VIN
Core supply for TRIM   1.08 to 1.32 V   logic high on a TRIM pin
Capacitance on VOUT    100 pF on chip   at most 0.1 nF more keeps 45 deg at no load (see below)
=====================  ===============  ======================================================

You must drive every TRIM pin from static logic. The TRIM inputs are lv inverters that run
from VOUT, and a high level is the core supply that VOUT feeds. Code 16 (TRIM4 high, the others
low) is the nominal code, and a higher code raises VOUT.

Added capacitance on VOUT moves the output pole of this cap-less loop. With 1 ohm in series,
0.1 nF more keeps 48.9 deg at a true 0 mA, 0.3 nF gives 37.4 deg and 1 nF 25.1 deg, while 10 mA
keeps at least 52 deg up to 3 nF (``stability_cload`` and a copy of it, extracted core, every
corner and VIN end, run before the class-AB drive was added). Keep the core's own decoupling
under 0.1 nF, or behind a resistor that isolates it from VOUT.

REF and IBIAS carry no signal and can be routed as quiet DC nets. REF drives three MOS gates
(the input pair, the overshoot clamp and the supply monitor) and draws no DC current. Every
bias current is mirrored from IBIAS, so most of the quiescent current scales with it.

Electrical characteristics
--------------------------

The table gives each figure at the typical corner (tt, 25 C, VIN 2.5 V unless stated) and the
least and greatest over the three sign-off corners (typical; slow_cold: ss, -20 C, VIN 1.6 V;
fast_hot: ff, 85 C, VIN 3.6 V, each with the passives' matching corner). All of them come from
one whole run, the ``signoff run signoff/sieldo.toml`` of the CI run of commit 523ad97, with the
drawn blocks extracted, except where the Source column names another run. Where a row is taken at
two supplies or temperatures, the typical column gives both.

.. list-table::
   :header-rows: 1
   :widths: 26 26 8 12 8 8 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output error after trim
     - trimmed at 25 C, VIN 2.5 V, 1 mA; then VIN 1.6 to 3.6 V, 0 to 10 mA, at -20 and 85 C
     -
     - 0.18, 0.35
     - 0.44
     - % of 1.2 V
     - extracted
   * - Output error after trim, mismatch
     - as above, typical process, 30 samples at -20 and 85 C
     -
     -
     - 0.38
     - % of 1.2 V
     - extracted
   * - Output error after trim, mismatch
     - as above, 100 samples
     -
     -
     - 0.405
     - % of 1.2 V
     - extracted, ``doc/mismatch.rst``
   * - Output at code 16 (V16)
     - 25 C, VIN 2.5 V, 1 mA, before trim
     - 1.1882
     - 1.2012
     - 1.2114
     - V
     - extracted; min and max over 100 mismatch samples
   * - Trim range up, code 31 against code 16
     -
     - 3.896
     - 3.896
     - 3.896
     - %
     - extracted
   * - Trim range down, code 0 against code 16
     -
     - 3.846
     - 3.846
     - 3.846
     - %
     - extracted
   * - Largest trim step
     - between adjacent codes
     - 0.2597
     - 0.2597
     - 0.2597
     - %
     - extracted
   * - Phase margin, no load
     - VIN 1.6 and 3.6 V
     - 60.2
     - 61.8, 61.5
     - 64.0
     - deg
     - extracted
   * - Phase margin, 10 mA
     - VIN 1.6 and 3.6 V
     - 50.3
     - 59.4, 54.5
     - 66.8
     - deg
     - extracted
   * - Undershoot
     - 0.1 to 10 mA in 1 us
     - 73.6
     - 90.2
     - 116.5
     - mV
     - extracted
   * - Overshoot on a step down
     - 10 to 0.1 mA in 1 us
     - 90.9
     - 90.9
     - 106.9
     - mV
     - extracted, project row
   * - Overshoot on release
     - 10 to 0 mA in 1 us
     - 90.6
     - 90.6
     - 115.9
     - mV
     - extracted, project row
   * - Load regulation
     - 0.1 to 10 mA, settled
     - 1.74
     - 2.11
     - 3.95
     - mV
     - extracted, ``load_step`` bench, no row
   * - Supply rejection at 10 kHz
     - 10 mA, VIN 1.8 V
     - 52.4
     - 54.1
     - 55.4
     - dB
     - extracted
   * - Quiescent current from VIN
     - no load, VIN 3.6 V, IBIAS included
     -
     - 89.2
     -
     - uA
     - extracted, typical corner only
   * - Output error after start-up
     - 100 us after a 10 us VIN ramp, 1 mA
     - 0.079
     - 0.104
     - 0.181
     - % of 1.2 V
     - extracted
   * - Peak output during start-up
     - 10 us VIN ramp, 1 mA
     - 1.2010
     - 1.2086
     - 1.2148
     - V
     - extracted
   * - Peak output during start-up
     - 1 ms VIN ramp, 1 mA
     - 1.2016
     - 1.2021
     - 1.2023
     - V
     - extracted
   * - Phase margin, 0.1 mA
     - VIN 1.6 and 3.6 V
     - 65.6
     - 68.5, 68.3
     - 71.9
     - deg
     - extracted, project row
   * - Phase margin, 1 mA
     - VIN 1.6 and 3.6 V
     - 55.8
     - 60.0, 60.8
     - 65.3
     - deg
     - extracted, project row
   * - Supply monitor release and cut-off
     - VIN at the pin, cell of 5 ohm ramped at 3 V/ms, 120 ohm on VOUT
     - 1.33
     - 1.45, 1.34
     - 1.46
     - V
     - ``brownout``, every corner extracted, two-core CI run of commit 36275a9; release 1.45 to 1.46 V, cut-off 1.33 to 1.35 V
   * - Output noise
     - 10 Hz to 100 kHz, 10 mA, from ``.noise``
     - 51.2
     - 57.4
     - 66.1
     - uVrms
     - extracted, estimate; misses the stretch aim of 60 uVrms
   * - Model against transistors
     - trimmed output, 25 C, VIN 2.5 V, 1 mA
     -
     - 0.0027
     -
     - mV
     - model, typical corner only

Typical curves
--------------

The curves come from ``make plots``, which runs each bench at the typical corner (tt, VIN 2.5 V
unless the caption says otherwise, 25 C) with the extracted core. The footnote of each picture
names its bench and commit.

.. image:: plot_trim.png

.. image:: plot_loop_gain.png

.. image:: plot_psr.png

.. image:: plot_load_step.png

.. image:: plot_startup_10us.png

.. image:: plot_startup_1ms.png

.. image:: plot_noise.png

Trim procedure
--------------

The trim needs one measurement. The offset of the amplifier and the divider's error are both
in it, so only the divider's unit counts enter the calculation.

1. Power sieldo at VIN 2.5 V and 25 C with REF at 0.8 V and IBIAS at 2 uA, and load VOUT with
   1 mA in total.
2. Set code 16 (TRIM4 high, TRIM3 to TRIM0 low).
3. Wait 100 us after VIN is up, then measure VOUT. This is V16. Measure it to 0.3 mV or better,
   because one code step is about 3 mV.
4. Pick the code k from 0 to 31 whose predicted output V16 x 400 / (416 - k) lies closest to
   1.2 V. This is close to k = 416 - 333.3 x V16, rounded.
5. If the ideal k lies below 0 or above 31, use 0 or 31. The output then misses 1.2 V by the
   rest, because V16 lay outside 1.155 to 1.248 V.
6. Store k and drive TRIM4 to TRIM0 with it from then on.

For example, V16 = 1.203070 V gives k = 15 and a predicted output of 1.200070 V. The function
``pick_code`` in ``model/trim.py`` carries out steps 4 and 5.

The procedure was run on 100 mismatch samples of the typical process, each swept over VIN,
load and both temperature ends after its trim (``make mismatch``, extracted core, listed in
``doc/mismatch.rst``). Every sample stayed within 1%, the worst at 0.405% (85 C, VIN 1.6 V, no
load), and no code was clamped. V16 spread with a sigma of 4.66 mV, from 1.1882 to 1.2114 V,
well inside the 1.155 to 1.248 V that the trim range can correct, and the picked codes ran from
12 to 20.

Start-up and load release
-------------------------

With VIN ramping from 0 V to its final value in 10 us and 1 mA of load, VOUT is within 0.18% of
1.2 V 100 us later at every corner and never rises above 1.215 V. VOUT passes 1 V when VIN has
reached 1.6 to 2.0 V, depending on the corner, and before that it stays under 0.14 V.

On a slow ramp VOUT now stays under 0.2 mV until the monitor releases (1 ms ramp, every
corner, extracted core, CI run of commit 523ad97), with IBIAS and REF rising with VIN as a
reference on the same cell would. The paragraph below describes the earlier circuit.

On a slow ramp the earlier circuit showed a bump below VIN 1 V. With a 1 ms ramp VOUT follows VIN up to 0.72
to 0.96 V while VIN passes about 0.5 to 1.04 V (fast_hot to slow_cold). A run at typical that
saved the pass gate shows the cause. Below 1 V the PMOS mirror of the amplifier is off while
the bias sinks already work, so the output side pulls the pass gate low and the pull-up switch
is too weak to hold it. VOUT then falls back to 0 V and
rises to 1.2 V once VIN reaches 1.47 to 1.48 V, where the supply monitor releases the pass
device. The peak of the whole ramp is 1.202 V. If the core that VOUT feeds can be upset by a
short 0.7 to 1 V pulse while the cell voltage rises slowly, hold it in reset until VIN has
passed 1.6 V. The figures come from the ``startup`` runs of the whole run named above
(extracted core), read from their waveforms.

A load step from 0.1 to 10 mA in 1 us dips VOUT by at most 117 mV and a step back by at most
107 mV, each settling within a few microseconds. Releasing 10 mA to nothing in 1 us raises VOUT
by up to 116 mV at fast_hot, so VOUT stays under 1.32 V, the top of the core supply. A class-AB
pull-up on the pass gate acts only beyond a dead zone above balance, so it draws nothing in
regulation. After its action VOUT dips once, by about 50 mV at typical (schematic), and settles
within a microsecond. The load-step curve was drawn before the class-AB drive was added.

Behaviour on bad inputs
-----------------------

The table gives what sieldo does when an input is missing or out of range. Only the rows with a
run behind them are known; the others are stated as not simulated.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Input
     - What happens
     - Run
   * - TRIM pin floating
     - A floating input can rest at any level, and half of VOUT is the worst for its inverter.
       With TRIM4 held at 0.6 V, VOUT fell from code 16's output to 1.156 to 1.169 V, and VIN
       drew 3.7 to 32.7 uA more (slow_cold to fast_hot). With TRIM0 held at 0.6 V, VOUT moved by
       less than 0.1 mV and VIN drew 3.2 to 22.5 uA more. VOUT stays inside the trim range, but
       it is not trimmed, so you must drive every pin.
     - ``trim_mid`` bench, every corner, extracted; slow_cold and fast_hot on commit fe837c8, typical on its parent with the same bench not yet committed
   * - IBIAS missing
     - The supply monitor has no tail current, so the pull-up switch's gate rests on its low
       rail, two PMOS diodes under VIN (1.6 to 1.9 V at VIN 3.6 V), the switch holds the pass
       gate at VIN, and VOUT stays at 29 mV with nothing on it. VIN then draws 1.2 to 4.9 uA.
     - a copy of ``no_bias`` at VIN 3.6 V, every corner, schematic, commit 5cf864a
   * - IBIAS 20% low (1.6 uA)
     - The output regulates at 1.205 V.
     - ``no_bias``, fast_hot, schematic, commit 3718922
   * - REF or IBIAS late
     - While IBIAS is late, VOUT stays low, and it rises to 1.2 V once IBIAS is present. While
       REF is late, VOUT rises only to a partial level and stays there until REF arrives; then
       it rises to 1.2 V. A core fed from VOUT sees a partial supply for as long as REF is late.
       With either input arriving 50 us after VIN the peak was 1.204 V.
     - ``late_inputs``, slow_cold, schematic, commit 3718922 (the peak); the bench does not
       print the level before REF arrives
   * - VIN below 1.6 V
     - The monitor releases the pass device at about 1.45 V and, once released, cuts it off only
       under about 1.35 V (VIN at the pin, 10 mA, cell of 5 ohm). In between the output is in
       dropout. Nothing under 1.6 V is specified. Below the release the pass device is held off.
     - ``brownout``, every corner extracted, two-core CI run of commit 36275a9
   * - REF missing or wrong
     - VOUT follows REF x 1.5 only while REF stays near 0.8 V. With REF at 0 V, VOUT does not
       fall to 0 V: it rests at a partial level below half its output, and a load on VOUT keeps
       drawing its current from VIN at that level. Keep REF present whenever VIN is, or hold
       the core in reset until REF has arrived.
     - no committed bench prints VOUT with REF at 0 V (``soa`` holds REF at 0 V but lists only
       ratings); the words come from transients held 5 ms, with and without 1.2 kohm on VOUT,
       at typical, slow_cold and fast_hot, extracted core, code 16, which are not committed

Devices over their rating
-------------------------

The kit's hv models carry their own over-voltage warnings (SWSOA). The ``soa`` bench turns them
on at fast_hot, ramps VIN to 3.6 V in 10 us and then steps the load from 0.1 to 10 mA and back.
``make soa`` lists every device whose warning names a voltage over its limit. The list below
comes from that bench with every block as schematic, so that the devices keep their names
(``signoff sim signoff/sieldo.toml soa --corner fast_hot --schematic``, commit 42bba5e).

===================  ============  ====  =======  ========  ==========================
Device               Model         Pair  Limit V  Worst V   Time points with a warning
===================  ============  ====  =======  ========  ==========================
xamp.xc2             sg13_hv_nmos  Vdb   1.60     3.538     11,917
xamp.xm4             sg13_hv_nmos  Vdb   1.60     3.308     11,789
xamp.xm3             sg13_hv_nmos  Vdb   1.60     2.966     11,666
xamp.xmb1            sg13_hv_nmos  Vdb   1.60     2.955     11,666
xamp.xc1             sg13_hv_nmos  Vdb   1.60     2.813     11,606
xpass.xp1 to xp15    sg13_hv_pmos  Vdb   1.60     2.509     11,436
xamp.xmp2            sg13_hv_pmos  Vdb   1.60     2.197     11,376
xamp.xmb0            sg13_hv_nmos  Vgs   3.00     3.613     1
xamp.xmb0            sg13_hv_nmos  Vds   3.00     3.613     1
xamp.xmb0            sg13_hv_nmos  Vdb   1.60     2.401     1
===================  ============  ====  =======  ========  ==========================

The entries with more than 11,000 warnings hold for the whole run in regulation. They are the
drains of the hv cascodes, of the bias branch, of the supply monitor's pair and of the pass
device, which stand off up to VIN by design, against the models' 1.6 V drain-to-bulk limit. The
IBIAS diode xmb0 is flagged at one time point of the VIN ramp, which has not been looked into.
The extracted run (``make soa``, same commit) flags the same devices and worst values under the
extracted device names, some of them as Vsb where extraction swapped source and drain.

Without IBIAS, or before it arrives, the pull-up switch holds the pass gate at VIN, so the
fifteen pass instances stand off all of VIN between drain and source and between gate and drain
while VOUT is held near 0 V. This is the one written exception: the pass device must stand off
the cell whenever the output is held low. The switch's own gate now rests two PMOS diodes under
VIN, 1.7 to 2.0 V from its source at VIN 3.6 V (schematic, every corner, commit 5cf864a). A run
of the three cases (regulation, IBIAS at zero, IBIAS 50 us late) before that change listed the
cascodes, ``xmb1``, ``xmp2`` and ``xcp2`` at 3.1 to 3.5 V without IBIAS (``make soa``,
extracted, design notes). The listing above predates the class-AB drive and the monitor's
hysteresis. Repeated on the committed circuit, with REF held at 0 and 0.6 V as well (``make
soa``, fast_hot, extracted), it names ``xao`` (3.60 V drain to source) and the deglitch
capacitor ``xce`` (3.58 V gate to channel) in regulation at VIN 3.6 V, the cascodes, ``xmb1`` and
``xmp2`` (3.09 to 3.48 V) without IBIAS, and ``xm4`` and the monitor's ``xc2`` with REF at 0
(design notes). These are open items.

Layout
------

The three blocks below are drawn in Magic from the kit's device generators, each with zero
DRC errors in the kit's deck and an LVS match (``signoff run --release signoff/NAME.toml``,
each SIGNOFF PASS). The pass device, the output capacitor and the top-level routes are not
drawn yet. The output capacitor alone is sixteen MIM squares of 64.7 um.

============  ===========  ===============================================================
Block         Area         Contents
============  ===========  ===============================================================
error_amp     17,605 um2   common-centroid input pair with dummies, interdigitated mirror, matched cascodes and sinks, the class-AB drive and the monitor's rails beside them, substrate tie ring
comp_cap      4,020 um2    one 62.2 um MIM square, top plate on ``comp``
trim_divider  5,399 um2    600 rppd units in one equal-pitch array with end dummies, the selector and the TRIM inverters
============  ===========  ===============================================================

.. image:: error_amp_layout.png

.. image:: comp_cap_layout.png

.. image:: trim_divider_layout.png

The model
---------

``model/ldo.py`` predicts the output from block simulations of the same corner and sample. The
amplifier's input offset Vos is tabulated against its gate level and VIN, so the finite loop
gain is part of the table. The divider gives beta(k) for every code with VOUT forced, and the
pass device's table gives the gate level Vg that carries the load and the blocks' own current.
The model then solves VOUT = (REF + Vos(Vg, VIN)) / beta(k). For the noise it integrates the
amplifier's input noise, the divider's noise at ``fb`` and the pass device's drain noise from
10 Hz to 100 kHz, each shaped by a one-pole loop gain built from the same tables.

You can use the model for records too long for transistors, such as the spread of V16 over
many samples. The ``model`` bench compares it with the whole circuit.

================================  ===========  ===========  ===============================
Figure at typical (25 C)          Model        Transistors  Difference
================================  ===========  ===========  ===============================
VOUT at code 16, VIN 2.5 V, 1 mA  1.201244 V   1.201246 V   -2.4 uV
Output noise, 10 Hz to 100 kHz    57.56 uVrms  57.42 uVrms  +0.25%, against the ``.noise`` run
================================  ===========  ===========  ===============================

The figures come from ``signoff sim signoff/sieldo.toml model --corner typical`` on commit
864b39b, extracted core. At typical the trim picks code 16, so the model and the transistors
are compared at that code. The model's loop gain has one pole, so it does not follow the
loop's shape above 1 MHz, but in the noise band the loop gain is large and the closed loop
passes the noise at ``fb`` to VOUT as 1/beta within 1%.

Open items
----------

These items are open. CI prints the project's list of them, ``signoff/pending``, on every run.

- Output noise. 66.1 uVrms at fast_hot against the specification's stretch aim of 60 uVrms.
- Capacitance on VOUT. 45 deg at no load holds only up to about 0.1 nF added.
- Ratings. ``xao`` and the deglitch capacitor stand off more than 3.0 V in regulation at VIN
  3.6 V, and the cascodes and some bias devices with IBIAS missing or REF at 0.
- Layout. The pass device, the output capacitor and the top-level routes are not drawn, so
  sieldo is not yet one drawn macro. Their figures come from the schematic with estimated wire
  loads.
- Not simulated. A power-down mode (later work in the specification), and the curves, the
  crossings listing and ``amp_headroom`` on the circuit with the class-AB drive.
