Design review
=============

The plan was reviewed before any design work, by readers who had only the specification and the
plan. Each worked concrete cases through it and reported only faults that they could show. The
plan was fixed as below, and no limit was eased. The last column gives the figure that the
covering test or run gives now, on the schematic (nothing is drawn yet), from the run named
under the table.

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
     - Figure now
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
     - not built yet (pending)
   * - 6
     - No planted fault moved a figure of the model.
     - minor
     - Added fault: the divider's top leg 20 units short.
     - faults check
     - caught by regulation, 3.23% at typical; the model is not built yet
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

Neither change has been reviewed in the same way as the plan, and the pending list keeps that
open.
