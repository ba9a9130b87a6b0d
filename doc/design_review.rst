Design review
=============

The plan was reviewed before any design work, by readers who had only the specification and the
plan. Each worked concrete cases through it and reported only faults that they could show. The
plan was fixed as below, and no limit was eased. The last column of the first table gives the
figure that the covering test or run gave on the first cut, on the schematic before anything
was drawn, from the run named under the table. The current figures are in the README's results
and in the second table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure on the first cut
   * - 1
     - No-load phase margin 27 to 37 deg at typical and fast_hot. gm1 of 220 to 270 uS in weak inversion puts the crossover onto the pair formed by the pass gate, VOUT and ``comp``.
     - serious
     - gm1 held low, Cc near 15 pF, a sink at each cascode source so gmc is at least 2 gm1. Retuned since, see below: 4 uA a side, 12 uA sinks, Cc 6.5 pF.
     - stability at 0 mA, every corner, VIN 1.6 and 3.6 V; amp_gm at every corner
     - 47.7 deg (fast_hot, 3.6 V); gm1 63.5 to 84.9 uS, gmc/gm1 4.28 to 4.74
   * - 2
     - Selector of hv transmission gates does not conduct at slow_cold, VIN 1.6 V, and its pole cuts the margin to about 30 deg.
     - fatal
     - Selector of sg13_lv_pmos switches with gates and wells between VSS and VOUT, driven by lv inverters on VOUT.
     - selector at slow_cold, VIN 1.6 V; stability at slow_cold, VIN 1.6 V
     - path 17.3 kohm; 51.0 deg at 0 mA and 49.0 deg at 10 mA
   * - 3
     - The ``fb`` pole rule left out the divider's Thevenin resistance, so the pole lands at 5.7 to 8.7 MHz.
     - serious
     - Unit of 1 um length (330 ohm), path below 40 kohm, ``fb`` below 0.2 pF.
     - selector; stability at fast_hot
     - Rthev 48.0 kohm, ``fb`` 228 fF (over the 0.2 pF aim), pole 11.3 MHz at slow_cold, about 5 times the crossover; 47.7 deg at fast_hot
   * - 4
     - The fault with TRIM bits 0 and 4 crossed escapes ``vout_error`` for about half of all offsets.
     - serious for CI
     - The fault names ``spec:trim_step``.
     - faults check
     - caught, 6.99% step at every corner
   * - 5
     - ``model_agreement`` fails on a code choice, because one code is 3 mV.
     - serious for CI
     - The model bench trims from the transistors' own measurement at code 16 and compares at that code.
     - model bench
     - not built on the first cut; the model bench now reads 0.0024 mV at typical, where code 16 is picked (``signoff sim signoff/sieldo.toml model --corner typical``, commit 864b39b, extracted core)
   * - 6
     - No planted fault moved a figure of the model.
     - minor
     - Added fault: the divider's top leg 20 units short.
     - faults check
     - caught by regulation, 3.23% at typical; the model's untrimmed output ``model_v16`` reads 1.161200 V with the fault against 1.201244 V without it (``signoff sim signoff/sieldo.toml model --corner typical`` on commit 864b39b and on a copy of it with the fault's patch, extracted core)
   * - 7
     - A loop-break probe in ``fb`` misses the local loop from VOUT through Cc, the cascode and the pass gate.
     - serious
     - Tian's probe in the pass-gate net, which both loops cross.
     - stability with the probe at the pass gate, and a test that its wiring equals the top level
     - 47.7 deg at 0 mA, 49.0 deg at 10 mA; wiring test passes
   * - 8
     - With Cc on the diode-side cascode the loop oscillates, yet a margin read from the phase at the crossover looks large.
     - serious for CI
     - The fault names ``spec:undershoot``. The phase-margin measurement fails when the return ratio's phase rises above its low-frequency value.
     - faults check; phase-margin test on a return ratio with a right-half-plane pole
     - caught, 3758 mV at fast_hot (the output swings below VSS); the stability bench reads -121.6 to -136.4 deg at 10 mA with the fault (faults check of the run on 67d8b6b, when the fault named that row); the test passes
   * - 9
     - hv devices over the kit's 3.0 V warning at VIN 3.6 V in VIN-level inverters and transmission gates.
     - serious for lifetime
     - TRIM pins are 1.2 V logic into lv inverters on VOUT, and every hv gate stays within 3.0 V of its source in regulation.
     - SWSOA run at fast_hot (``make soa``), list in the design notes
     - no gate pair over 3.0 V in regulation; hv drains over the models' 1.6 V drain-to-bulk limit, up to 3.30 V
   * - 10
     - With IBIAS missing nothing holds the pass gate, so VOUT could drift toward VIN.
     - minor
     - Pull-up from the pass gate to VIN. Now a switch enabled from IBIAS, see below.
     - no_bias at every corner
     - VOUT 11.7 mV at fast_hot, 31 uV at typical

Figures are from ``signoff run signoff/sieldo.toml`` on commit 47d35c5, except those of amp_gm, selector and no_bias, which no row uses, so they come from
``signoff sim signoff/sieldo.toml amp_gm selector no_bias`` on the same circuit, and those of
the SWSOA run, which come from ``make soa``.

Changes since the review
------------------------

The first cut departs from the reviewed plan in the error amplifier. The plan's sizes gave
32.5 deg of phase margin at 10 mA, because the local loop through Cc crosses near 25 to 30 MHz
at full load (see the design notes). The amplifier now has a 10 uA tail, 12 uA cascode sinks,
20/0.5 cascodes, a 48/1 mirror, a 32 uA bleed and Cc of 6.5 pF in place of 16 uA, 8 uA, 60/0.5,
16/2, 40 uA and 15 pF. gmc is still over twice gm1.

The pull-up of finding 10 was first built as eight long hv PMOS devices in series with their
gates on VOUT. In regulation the nodes between them float, and one mismatch run of the
``trimmed`` bench stopped on them (see the design notes). It is now one hv PMOS switch whose
gate is held near VIN while IBIAS flows and pulled to VSS through 2.4 Mohm of rhigh when it does
not.

Review of the first cut
-----------------------

Both changes were then reviewed the same way, by a reader who had only the specification, the
plan and the landed netlists, benches and notes. The findings below were fixed as stated, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure now
   * - 11
     - The "0 mA" phase margin was taken with 120 kohm on VOUT. With nothing there it is 43.9 deg at fast_hot, VIN 3.6 V, under the limit.
     - serious
     - No resistor on VOUT at any 0 mA point. Margin bought back with a 40 uA bleed equivalent (16 uA bleed and the clamp's 25 uA), a 0.45 pF feed-forward capacitor to ``fb``, an 8 uA tail and degenerated mirrors.
     - stability at 0 mA with nothing on VOUT, every corner, VIN 1.6 and 3.6 V
     - 0 mA: schematic 56.6 deg, extracted 60.5 deg at worst (slow_cold, 3.6 V); 10 mA: schematic 50.3 deg, extracted 49.8 deg (slow_cold, 3.6 V)
   * - 12
     - VOUT overshoots at start-up to 1.27 to 1.34 V (10 us ramp) and 1.28 V (1 ms ramp, slow_cold).
     - serious
     - 16/2 bias PMOS, and a supply monitor (VIN x 11/20 against REF) that holds the pass device off below about 1.45 V through a 4/1 pull-up switch.
     - startup (10 us and 1 ms ramps) and late_inputs at every corner; rows ``startup_peak_fast_ramp`` and ``startup_peak_slow_ramp``
     - schematic and extracted 1.215 V (10 us) and 1.202 V (1 ms) at worst; 1.204 V with IBIAS 50 us late (schematic)
   * - 13
     - Releasing 10 mA to nothing in 1 us raises VOUT by up to 180 mV, because the gate pull-up is class A.
     - serious
     - Overshoot clamp on VOUT. A release hold reached 128 mV but slowed settling and was removed (design notes).
     - load_step, ``release_overshoot_mv``; row ``release_overshoot``
     - not met: schematic 187 mV, extracted 184 mV at fast_hot (142 typical, 114 slow_cold); on the pending list
   * - 14
     - The 2/2 bias PMOS is in triode at VIN 1.6 V, fast_hot, and xm4 is short of Vds at slow_cold, 10 mA.
     - serious
     - Bias PMOS 16/2.
     - amp_headroom at VIN 1.6 V, 0 and 10 mA, every corner
     - xmp2 +16 to +26 mV; xm4 +29 mV at slow_cold, 10 mA; the lv pair within -30 to +28 mV of PSP's Vdsat
   * - 15
     - The route loads of ``comp`` and ``fb`` sat inside blocks that extraction replaces.
     - serious for CI
     - 30 fF on ``comp`` and 20 fF on ``fb`` in the top level and in the stability deck.
     - stability wiring test (now also the route capacitors); the extracted stability run
     - wiring test passes; extracted 49.8 deg at 10 mA and 60.5 deg at 0 mA at worst
   * - 16
     - The pull-up enable has no margin at fast_hot, VIN 3.6 V, and a low IBIAS could turn the switch on.
     - minor
     - The enable now comes from the supply monitor's 4 uA mirror into 2.4 Mohm.
     - no_bias, with a second run at IBIAS 1.6 uA
     - VOUT 29 mV without IBIAS and 1.205 V with IBIAS at 1.6 uA (fast_hot)

The planted fault of finding 8 now names ``phase_margin_full_load``, because its transient
takes over 20 minutes a corner on the extracted core (design notes).

Schematic figures of findings 11 to 16 come from ``signoff sim signoff/sieldo.toml BENCH
--schematic`` at every corner on the circuit of commit 3718922 (``amp_headroom`` with ``--at
vdd=1.6``). Extracted figures come from the whole run named in the README.

sieldo has no clocked or synthesised logic, because the TRIM inverters and the selector switches
are transistors inside trim_divider that the ``trim`` bench runs through every code, so no
OpenROAD flow, Icarus reset test or logic fault applies.

Findings of the review of the drawn core and of revision 3
-----------------------------------------------------------

Findings 17 to 22 come from the review of the drawn core, the model and the datasheet, 23 and 27
from the review of revision 3 that concern the class-AB drive and the CI budget, and 35 and 41
from the later reviews that concern the CI budget, 31 and 36 to 40 from the reviews of the
class-AB and monitor work and of Revision 4, whose fixes are not landed yet. Figures are
from the whole run on commit 523ad97 in CI (``.ci/run`` on a clean clone) (``signoff run signoff/sieldo.toml``, extracted core) unless
the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure now
   * - 17
     - IBIAS missing at fast_hot, VIN 3.6 V: the pull-up switch's gate rests at VSS, so it sees 3.6 V, and the pass device, the cascodes and ``xcp2`` stand off VIN.
     - serious for lifetime
     - The switch's gate rests on ``enlo``, two PMOS diodes under VIN; the ``soa`` bench runs IBIAS at zero and 50 us late, and its listing names the case of each warning. The pass device held off with VIN across it is the written exception.
     - ``soa`` at fast_hot (``make soa``); a copy of ``no_bias``
     - switch gate to source 1.71 to 2.00 V without IBIAS at VIN 3.6 V (schematic, every corner); the cascodes, ``xmb1``, ``xmp2`` and ``xcp2`` still stand off 3.1 to 3.5 V without IBIAS (``make soa`` before this change), on the pending list
   * - 18
     - The monitor has no hysteresis, so a cell with a few ohms inside makes VOUT chop or slide while VIN sits at the threshold.
     - serious
     - ``enb`` shorts two of the divider's upper segments once released (11/20 to 11/18), the switch follows ``enb`` through ``en2``, and 0.25 pF on ``en`` deglitches it.
     - ``brownout``: crossings each way, passages at most 20 us
     - one crossing each way at every corner, falls of 0.15 to 0.31 us and rises of 1.31 to 1.41 us, cut-off at 1.33 to 1.35 V and release at 1.45 to 1.46 V at the pin (extracted, two-core CI run of commit 36275a9, with the cell ramped at 3 V/ms; the slower ramp of the first run stopped at typical)
   * - 19
     - Benches feed IBIAS from an ideal source that works at VIN = 0 and hold REF at 0.8 V from the start.
     - serious for verification
     - ``startup``, ``late_inputs`` and ``soa`` feed IBIAS through an hv PMOS mirror from VIN and raise REF with VIN; ``late_inputs`` keeps a run with IBIAS present before VIN.
     - ``startup``, ``late_inputs``, ``soa``
     - start-up peaks 1.2147 V (10 us) and 1.2023 V (1 ms); the slow-ramp bump is smaller (0.34 to 0.81 V before this change) but still there, on the pending list
   * - 20
     - A step from 10 to 0.1 mA rises by 158 mV at fast_hot, with no row.
     - serious against the project's aim
     - The class-AB pull-up, and the project row ``step_down_overshoot``.
     - ``load_step``
     - 106.9 mV at fast_hot (90.9 typical, 93.7 slow_cold)
   * - 21
     - ``psr`` and ``noise`` pass a wrong operating point; no margin between 0.1 and 1 mA; ``amp_headroom`` only at the three corners.
     - minor
     - Both decks print a failing figure when VOUT is more than 2% from 1.2 V; ``stability_light`` takes 0.1 and 1 mA under project rows.
     - ``psr``, ``noise``, ``stability_light``
     - a scratch copy with REF at 0.75 V printed ``psr_10k_db = 0`` and ``vout_noise_uvrms = 1e6``; at least 65.6 deg at 0.1 mA and 55.8 deg at 1 mA; ``amp_headroom`` at the crossings not run, on the pending list
   * - 22
     - Listings from uncommitted code, no stated VOUT capacitance, sinks' units not interdigitated, the pair placed for the planted fault.
     - minor, serious for integration
     - ``stability_cload`` with 0.3, 1 and 3 nF on VOUT through 1 ohm; the datasheet states the limit.
     - ``stability_cload``
     - 45 deg at a true 0 mA up to about 0.1 nF (48.9 deg at 0.1 nF, 25.1 deg at 1 nF, before this change); the listings, the interdigitation and the pair's place are on the pending list
   * - 23
     - A class-AB pull-up fed from the clamp conducts at balance and offsets the loop by 5% or more.
     - fatal as first written
     - The pull-up works from a dead zone: a 4/3 copy of the clamp's small side against 2 uA from IBIAS, and a second dead zone of 0.25 uA at ``pu``.
     - ``trimmed``, ``vout_error_mismatch``, ``stability``, ``load_step``
     - ``vout_error`` 0.442%, ``vout_error_mismatch`` 0.385% over 30 samples; ``pu`` within 0.1 mV of VIN at balance at every corner (schematic); 50.5 deg at 10 mA on the schematic, 50.3 deg extracted; release 115.9 mV at fast_hot; one dip of 53 mV after the release at typical on the schematic, no second cycle
   * - 27
     - The CPU budget leaves no room on two cores.
     - serious for CI
     - Nine plateaus in ``trimmed`` (gap to the dense sweep 0.0002 percentage points), the crossed-bit fault aimed at ``regulation``, the light loads in a deck of their own, then the levers of finding 35.
     - ``taskset -c 0,1 bash .ci/run`` and ``bash .ci/run`` on clean clones
     - see finding 35
   * - 35
     - No clean two-core CI time exists, and the budget with revisions 3b and 3c is over 90 minutes on two cores; measured, 6,247 s (104 minutes) on a clean clone of commit 5fcac9d.
     - serious for CI
     - ``trimmed`` trims and sweeps in one ngspice run from a 40 us start-up, ``brownout`` ramps ten times faster, ``divider_step`` takes operating points, and ``regulation``, ``load_step``, ``startup`` and ``trim`` settle and hold for less; on fewer than eight cores the drawn blocks run beside the whole circuit. Every changed figure stays within its recorded tolerance (design notes).
     - ``taskset -c 0,1 bash .ci/run`` and ``bash .ci/run`` on clean clones, machine otherwise idle
     - 2,817 s (47 minutes) on two cores and 908 s (15 minutes) on eight, commit 36275a9; 2,679 s on two cores (commit 7b3aa87) and 873 s on eight (commit 3dbe36b) on the final commits; every configuration SIGNOFF PASS
   * - 31
     - ``xce`` (gate on ``en``) and ``xao`` (drain on ``pu``) stand over 3.0 V in regulation at VIN 3.6 V.
     - serious for lifetime
     - The deglitch capacitor on a node within 2 V of VIN and a cascode over ``xao`` on a clamped rail, in the supervisor of Revision 4. Not landed.
     - ``make soa`` at fast_hot, with REF at 0 and 0.6 V added as cases
     - ``xao`` 3.60 V drain to source, ``xce`` 3.58 V gate to channel, in regulation (committed circuit, extracted); none but the pass device in the first cut of Revision 4 (design notes)
   * - 36, 37
     - A late reference makes VOUT rise to 1.15 V, collapse and rise again; a check of REF against a level of its own cannot stop it.
     - serious for integration
     - Release from REF, latched by a divider shift, and the cut-off from a band-gap cell. Not landed.
     - ``startup`` with REF reaching 0.8 V at VIN 1.3 V on its 1 ms ramp, in the first cut
     - one rise and a fall back of at most 1.4 mV at every corner, schematic, first cut of Revision 4; the committed ``startup`` bench does not run the late reference yet
   * - 38
     - A hold of the amplifier's IBIAS line would starve the monitor.
     - serious
     - The supervisor takes the IBIAS entry and hands error_amp its line. Not landed.
     - ``quiescent``, ``startup``
     - built in the first cut of Revision 4, not landed
   * - 39
     - With the pass gate at VIN and the amplifier biased or not, the cascodes, ``xmb1`` and ``xmp2`` stand over 3.0 V.
     - serious for lifetime
     - A floor under the cascode gates and a cascode over ``xmb1``. Not landed.
     - ``make soa`` at fast_hot
     - ``xm4`` 3.40 to 3.43 V, ``xm3`` 3.16 to 3.39 V, ``xmb1`` 3.46 to 3.48 V, ``xmp2`` 3.09 to 3.15 V without IBIAS, ``xm4`` 3.11 V with REF at 0 (committed circuit, extracted)
   * - 40
     - With IBIAS lost in regulation the gate floats and VOUT rises; slow rails let it pass 1.32 V.
     - serious
     - A bias watch with a second pull-up on the pass gate, and a resistor bleed. Not landed.
     - a ``bias_loss`` bench, in the first cut
     - at most 1.251 V at every corner and VIN end with IBIAS stepped to 0 in 10 ns, schematic, first cut of Revision 4
   * - 41
     - Revision 4 adds about 600 CPU seconds to an unmeasured budget.
     - minor
     - The budget is measured first (finding 35); 13 minutes remain under 60 on two cores.
     - the budget table in the design notes
     - the supervisor's 600 s fit; the power-down mode as estimated does not without sharing transients (design notes)
   * - 42
     - The datasheet had VOUT follow a missing REF; at 0 V or late it rests partway, and steps from no load dip further than stated.
     - minor
     - Datasheet rows rewritten.
     - uncommitted held transients
     - words only
