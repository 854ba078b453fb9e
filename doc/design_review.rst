.. ===========================================================================
.. design_review.rst  findings against the plan and their fixes
.. ===========================================================================

==========================
sram16x16 design review
==========================

1. Scope
========

The plan of the macro was reviewed twice before circuits existed, by
reading the kit models and by hand calculation, with no simulation. Each
finding below is a failing case worked through the plan, its severity, the
fix now in the design, and the bench or row that covers it. Where the part
that a finding belongs to is not built yet, the coverage says so, and the
item stands in ``signoff/pending``.

2. First review
===============

The table below holds the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1.1
     - serious
     - An NMOS diode clamp from ``vdd`` sits in weak inversion at the
       shallow codes because of body effect, so binary pull-down legs move
       ``vddc`` by tens of millivolts instead of the 300 mV of the code
       table, and code 00 falls below the column leakage at 100 C.
     - The clamp is a PMOS from ``vddc`` towards ``vss`` with its gate on
       one of four taps of a kit poly resistor ladder, so the codes are
       ordered at every corner by construction.
     - ``write_trip`` at code 01 and ``hold_snm`` at code 11, every corner;
       ``tables/vddc.csv`` (``make vddc-table``) for the step per code.
   * - 1.2
     - serious
     - With 10 uA legs the 40 fF of ``vddc`` needs 2.5 to 4 ns to collapse,
       but only about 1 ns was available before the far wordline rose, so
       the write leaned on the cell's own pull-up, which a DC bench never
       shows.
     - The PMOS clamp sinks hundreds of microamps at first. ``wa`` leads
       ``wlen``.
     - ``far_corner`` prints ``vddc`` at the far wordline's 50% point and
       its distance from the settled level (project row
       ``vddc_settled_at_wordline``), and the cell flip time.
   * - 1.3
     - serious
     - Level-sensitive inputs let the next word's ``din`` write into the
       row still selected after the ``clk`` fall.
     - Rising-edge flip-flops (``inreg``). Every enable that uses a
       captured input is gated by a delayed clock edge.
     - ``far_corner`` switches the inputs 0.3 ns after each ``clk`` rise;
       ``checkerboard_far`` at every corner.
   * - 1.4
     - serious
     - "Shallowest passing code plus one" overflows two bits when only
       code 11 passes and gives nothing when no code passes.
     - The result saturates at 11 with a no-guard-band flag, and a part
       with no passing code is rejected (code 4).
     - Later, with the trim bench, the model and the March C- sequencer.
   * - 1.5
     - serious
     - Trim on the whole macro costs 30 to 60 CPU minutes.
     - Trim runs on a one-column slice and stops at the first passing
       code.
     - Later, with the trim bench.
   * - 1.6
     - minor
     - The power estimate used 15 fF bitlines and too little for the
       sense amplifiers.
     - Re-estimated at 183 uW against 0.5 mW.
     - ``power_50mhz``.
   * - 1.7
     - minor
     - No order was set between the ``wen`` and ``pch_n`` falls, so the
       precharge could fight the write drivers.
     - ``wen`` falls before ``pch_n``.
     - ``far_corner`` prints the gap (project row ``wen_before_precharge``).
   * - 1.8
     - minor
     - At ff_hot the low bitline reaches ground before ``sae``, so a linear
       model of the bitline misses.
     - The model uses the cell current as a function of bitline voltage.
     - Later, with the model; ``far_corner`` already prints the time to
       90 mV.

3. Second review
================

The second review worked five more cases through the plan. The table below
holds them, with what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 2.1
     - serious
     - With only a clamp on ``vtap``, the clamp conducts whenever its
       header is on, about 0.6 V of overdrive in every idle and read cycle
       and in standby: 16 x 30 uA x 1.8 V is 0.86 mW against 0.5 mW, and
       about 2 uA per bit against 10 nA. With ``assist_dis`` high the
       ladder is off and ``vtap`` floats.
     - An NMOS switch on ``wa`` is placed in series with each clamp, so a
       clamp conducts only while its header is off. With ``assist_dis``
       high, ``wa`` stays low and ``vtap`` is pulled to ``vdd``.
     - ``standby_leakage`` (0.63 nA per bit at ff_hot) and
       ``power_50mhz`` (0.373 mW at tt); ``unit_colhead`` prints the idle
       current of one column (0.45 to 15.8 nA over the corners).
   * - 2.2
     - serious
     - A trim that writes only the checkerboard passes a code at which no
       cell had to flip (column 15 already held the pattern), and writing
       only the inverse flips each cell one way only.
     - At each code the procedure writes the checkerboard, writes and reads
       its inverse, then writes and reads the checkerboard again, so every
       cell flips both ways before the code passes.
     - Later, with the trim bench and the March C- sequencer; the rule is
       part of the trim description.
   * - 2.3
     - serious
     - A DC write-trip sweep lets ``vddc`` follow the bitline through the
       pull-up against only the keeper, so every code gives the same trip
       point and the row passes with the clamp removed.
     - ``write_trip`` searches the bitline level with transient writes at
       the real assist and wordline timing.
     - ``write_trip_margin`` at every corner. Runs of ``write_trip`` at tt
       with the code set by hand give 930, 990, 1040 and 1080 mV for codes
       00 to 11, so the figure follows the assist level.
   * - 2.4
     - serious
     - During a write the selected cell charges its new 1 node from the
       collapsed ``vddc``, so the other 15 cells of the column sit below
       the DC level for the rest of the write, which a DC hold bench never
       sees.
     - ``hold_snm`` takes the lowest ``vddc`` of a transient write at code
       11 and measures the butterfly there. ``far_corner`` also runs at
       code 11 and checks every cell of the array after the run.
     - ``hold_snm_assisted``; project rows ``checkerboard_far_deep``,
       ``unselected_cells_kept`` and ``unselected_cells_kept_deep``.
   * - 2.5
     - serious
     - A 0.1 uA keeper gives a settling time constant near 18 ns in weak
       inversion, and at ff_hot the 16 cells leak more than the keeper
       supplies, so the clamp no longer sets the DC level. Only 1.1 ns is
       available between ``wa`` and the far wordline's 50% point.
     - The keeper carries current only while the header is off. At about
       2 uA the last 100 mV still took over 2 ns, so the keeper is a
       0.42/0.8 um PMOS giving 6 to 21 uA over the corners, and the clamp
       is 4/0.25 um. The settling budget is 1.1 ns, and the collapse
       settles in 0.74 to 1.08 ns (``unit_colhead``, schematic).
     - Project row ``vddc_settled_at_wordline`` at every corner (worst
       19.8 mV at ff_hot); ``power_50mhz`` includes the keeper (0.373 mW
       at tt).
