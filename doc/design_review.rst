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
REVIEW_ROWS

Figures are from ``signoff run signoff/sieldo.toml`` (RUN_NAME), except where a row names
``make soa`` or ``signoff sim``.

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

The planted fault with Cc on the diode-side cascode names the phase-margin row at 10 mA in
place of the undershoot row. With the fault, one load-step transient at typical had not
finished after 20 minutes of CPU time (the kit's models took about 0.4 s a time point), so the
undershoot row could not catch the fault within a run's time limit, and a time-out is no catch.
The stability bench reads -130 deg at 10 mA with the fault, at typical, VIN 1.6 and 3.6 V.
