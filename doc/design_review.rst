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

4. Review of the first cut
==========================

The landed first cut was reviewed against its own runs. Each finding below
was seen in a run of that design on the schematic, and each now has a fix
and a run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 3.1
     - serious
     - At ss, 100 C and 1.4 V ``sae_i`` rose 1.90 ns after the ``clk``
       rise and the far wordline reached 50% 0.02 to 0.08 ns later, so
       the bitline differential at ``sae_i`` was 0.01 to 1.8 mV. Only the
       latch's zero offset in simulation saved the read; at 1.2 V 80 bits
       failed. Nothing kept the amplifier off until the wordline was up.
     - A far-end wordline detector (``wlsense``, two precharged NOR8
       nodes on the 16 far ends) gives ``wl_ok``, the fourth input of the
       ``sae_i`` gate in ``ctrl``. No development delay is added. ``sae``
       moved from 1.7 to 2.0 ns after the ``clk`` rise, because the
       detector fires 0.17 to 0.21 ns after the far wordline's 50% point
       at ss_cold (design note 16).
     - Project rows ``interlock_ahead_of_sense_enable`` (``wl_ok`` ahead
       of ``sae``), ``sense_enable_lag`` (``sae_i`` at most 0.25 ns after
       ``sae``) and ``sense_margin`` (differential at ``sae_i`` at least
       63 mV, six sigma of the 10.4 mV offset) on ``far_corner`` at every
       corner, extracted cells. The record from 1.62 V down to the lowest
       passing supply is in ``doc/low_supply_sensing.rst``.
   * - 3.2
     - serious
     - No run covered the whole function under mismatch. Only single
       cells and the sense amplifier were sampled.
     - A far-column slice (``netlist/slice15.spice``): column 15 with the
       whole ``inreg``, ``ctrl``, ``rowdec``, ``assist_ref``,
       ``wlsense``, its own ``colhead``, ``colio`` and ``sense``, the
       other 15 headers as real ``colhead`` instances on their columns'
       supply capacitance and well, and the other columns' wordline,
       ``pch_n``, ``wen`` and ``sae_i`` loads. It matches the whole macro
       within 1.6% on access, 0.9% on the differential at ``sae_i``,
       2 mV on the collapse depth and 5 mV on the lowest ``vtap`` at
       ss_cold, sf_hot and fs_hot (``doc/slice_check.rst``).
     - Project rows ``slice_checkerboard_mismatch`` and
       ``slice_cells_kept_mismatch`` (5 fixed-seed samples at ss_cold,
       sf_hot and fs_hot, code 01) and their ``_deep`` twins (5 samples
       at fs_hot, code 11); ``write_trip_margin_mismatch`` (20 samples,
       ss_cold) and ``hold_snm_mismatch`` (20 samples, fs_hot); ``make
       slice-mismatch`` for 20 samples a corner.
   * - 3.3
     - moderate
     - The README said that the assist makes writes possible. With
       ``assist_dis`` high the write trip margin at ss_cold over 10
       samples is 480 to 640 mV (sigma 55 mV), and at code 01 550 to
       740 mV (sigma 59 mV), so the assist adds about 70 to 100 mV inside
       the range, and its collapse is shallowest at ss_cold.
     - The README says what the assist does, with these figures. The
       cell is not resized.
     - ``write_trip`` with ``assist_dis`` set, 10 samples at ss_cold
       (figures of the review run); ``write_trip_margin`` and
       ``write_trip_margin_mismatch``.
   * - 3.4
     - moderate
     - One whole-macro run holds about 2.3 GB, and eight at once fill
       18 of the machine's 23 GB before extraction adds nodes.
     - The peak memory of the largest extracted run was measured, and the
       Makefile holds the parallelism to the available memory divided by
       3.5 GB.
     - ``make test`` prints the parallelism it chose; the README gives
       the measured peak.

5. Review of the plan changes
=============================

The sense interlock, the slice and the drawn core were reviewed as plan
changes before they were built. The table below gives what the design
does about each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 4.1
     - serious
     - An interlock that adds a bitline development time releases
       ``sae_i`` after ``sae`` at ss_cold, so the interlock and not the
       fixed delay sets the sensing time, and no row notices.
     - ``wl_ok`` is the real far wordline with no added delay, and
       ``sae`` is placed so that ``wl_ok`` leads it at every corner.
     - ``interlock_ahead_of_sense_enable`` and ``sense_enable_lag``,
       every corner.
   * - 4.2
     - serious
     - Dropping the estimated loads for a capacitance-only extraction
       loses the wordline and bitline resistance and the 16 fF of n-well
       junction a column, so the settling rows turn optimistic.
     - ``netlist/make_array.py`` adds one R a cell pitch from the drawn
       met2 wordline strap (2.05 ohm) and met1 bitlines (1.25 ohm), and
       each column's drawn n-well (68.4 um2, 77.3 um) as the kit's well
       diode, 34.6 fF at 1.8 V. The column benches carry it as 38 fF.
     - ``vddc_settled_at_wordline``, ``vddc_restored`` and the read
       access rows on the extracted cells (design note 17).
   * - 4.3
     - serious
     - Taps only in a header row and a far-edge strap leave the leaf cell
       untapped, and 16 rows of 2.2 um put the middle rows past 15 um.
     - Every bitcell carries its own n-tap on ``vddc`` and p-tap on
       ``vss`` with whole contacts, so the leaf is clean alone and no
       strap row is needed. The cost is a 4.92 x 2.30 um cell.
     - DRC and LVS of ``signoff/bitcell.toml``,
       ``signoff/array16x16.toml`` and ``signoff/core16x16.toml``.
   * - 4.4
     - serious
     - A slice whose other clamps are plain capacitors passes a 5% check
       on ``vddc`` while it is shallower than the macro, so the trim
       would pick one code too deep.
     - The other 15 headers are real ``colhead`` instances. The slice is
       held to 10 mV of the macro on the collapse depth and the lowest
       ``vtap``.
     - ``doc/slice_check.rst``: 2 mV and 5 mV at worst.
   * - 4.5
     - serious
     - Slice runs of the 64-cycle pattern at three corners, two codes and
       five samples cost 120 to 150 CPU-minutes.
     - The slice rows use the 10-cycle far-row sequence, about 0.8
       CPU-minutes a run, and the 20-sample set is a make target.
     - ``make test`` prints the wall and CPU time of every configuration
       and the total.

6. Review of the specification as built
=======================================

With every row of the specification met, the landed design was reviewed
again, and each finding below was seen in a run of it. The table below
gives the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 5.1
     - serious
     - The README and the datasheet gave the array's standby row (0.63 nA
       a bit at ff_hot, the array with its headers and precharge) as the
       macro's. With the clock stopped low the whole macro drew 18.6 uA
       at ff_hot: the tap ladder 9.0 uA and the periphery about 9.1 uA,
       mostly large 0.15 um PMOS drivers that are off at rest.
     - Each part of the macro has its own supply strap, and ``far_corner``
       ends with the clock stopped low in both register states, taking
       the current of each strap from the transient. The documents give
       the whole macro beside the array's row.
     - ``far_corner`` at every corner; row ``standby_current``
       (5.54 uA at ff_hot in the CI run).
   * - 5.2
     - serious
     - The power sequence wrote 0xAAAA every time, because the row parity
       and the inverse flag cancelled, so half the writes flipped nothing
       and ``dout`` never toggled after the first read.
     - Each write of the power sequence stores the inverse of its row,
       and the rows alternate in parity, so every written cell flips and
       every output toggles.
     - ``tests/test_pattern.py``; row ``power_50mhz`` (0.461 mW at tt).
   * - 5.3
     - moderate
     - The write trip search never checked that the cell held its state
       before the wordline rose, and a cell flipped at every level, the
       bitline at ``vdd`` included, was given a margin of ``vdd``.
     - Each trial records the smallest split of the cell before the
       wordline rises, and the search fails on a cell that lost its
       state or that flipped with the bitline at ``vdd``.
     - ``tests/test_trip.py``; rows ``write_trip_margin`` and
       ``write_trip_margin_mismatch``.
   * - 5.4
     - minor
     - At fs, -40 C and 1.62 V the write trip margin at code 01 is
       640 mV, below ss_cold's 670 mV, at a crossing that no locked
       corner covers.
     - Recorded with the crossings.
     - ``doc/crossings.rst``, section 7.

7. Review of the plan changes for standby, sleep and the drawn macro
====================================================================

The standby cut, the sleep mode and the drawn macro were reviewed as plan
changes before they were built. The table below gives what the design
does about each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 6.1
     - serious
     - Every rising edge from ``clk`` to the far wordline is pulled up by
       a PMOS that is off at rest. At L = 0.2 each would be about 58%
       slower at ss_cold, and ``wl_ok`` would come after ``sae``.
     - The read path's rising edges keep their 0.15 um PMOS. The cut goes
       to the ladder, to the large final drivers of ``wa``, ``wen``,
       ``pch_n`` and ``sae_i``, to the register's clock buffer and to the
       flip-flops (design notes 32 to 35). The deep cut is the sleep mode.
     - Rows ``interlock_ahead_of_sense_enable``, ``sense_enable_lag`` and
       ``read_access`` at every corner.
   * - 6.2
     - serious
     - The periphery's standby current depends on what the 21 flip-flops
       hold, from about 2.4 to 11 uA, so a bench in the favourable state
       passes while parts draw more.
     - ``far_corner`` measures both states, every flip-flop holding 0
       with 1 at its input and the reverse, and the larger is the figure.
     - Row ``standby_current``; ``far_corner`` prints both states.
   * - 6.3
     - serious
     - A ladder cut to about 1 uA would settle nine times slower into its
       2 pF, and the sequencer's 32-cycle wait between trim codes would
       leave 24 to 35 mV of the previous code.
     - The ladder draws 2.87 uA at ff_hot (3.6 times the old
       resistance). Its time constant is 258 ns at ss_cold, and the
       sequencer waits 65 cycles (1.3 us), five time constants.
     - Row ``tap_settled_after_code_step`` at every corner;
       ``march_bench``.
   * - 6.4
     - serious
     - Sleep as first planned had no retention level: the keeper pulls
       ``vddc`` up with the header off, the off header floats it back to
       ``vdd``, and a path of a few nA needs microseconds to milliseconds
       to bring 75 fF down 100 mV.
     - The keeper's gate is on the late sleep net, the header is 3.2/0.2,
       and at entry the clamps take ``vddc`` to the code's write level
       before the ladder turns off. Off copies of the cells' pull-ups and
       pull-downs hold it there (design notes 28 and 31).
     - Rows ``retention_level_held``, ``data_kept_through_sleep`` and their
       mismatch rows, ``retention_snm`` and ``retention_snm_mismatch``.
       The leakage balance failed in a long sleep at sf_hot and was
       replaced (8.1).
   * - 6.5
     - serious
     - The standby, sleep and drawn-macro work as first written would add
       100 to 160 CPU-minutes to a sign-off at 171.
     - The standby and sleep currents lengthen the ``far_corner`` runs,
       and sleep, wake and read-back lengthen the ``slice_far`` runs; the
       retention SNM is a DC bench of one column; the load columns of the
       column benches carry the header's write-time devices alone.
     - ``make test`` prints the time of each configuration. The CI run of
       commit 65c6d34 took 210.0 CPU-minutes for the sign-off and 2254 s
       for the whole of ``.ci/run`` on 8 cores, over the budget; the CI
       run of this release took 155.7 CPU-minutes and 1437 s (8.7).

8. Review of the sleep mode as built
====================================

The landed standby cut and sleep mode were read again as at a design
review, and each finding below was seen in a run of that design. The table
gives the fix and the run that covers it. "The CI run" is the run of
``.ci/run`` named in the README, section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 8.1
     - serious
     - The sleep level of ``vddc`` was a balance of off devices with no
       restoring gain. At sf_hot the long sleep settled at 126 mV with a
       hold SNM of 11 mV, and on the slice ``vddc15`` fell to 0.215 V
       after 500 us, a drift that a 100 ns row cannot see.
     - Two 0.42/3.95 PMOS in series, connected as a diode from ``vdd`` and
       switched onto ``vddc`` by the late sleep net, set the level; the
       leakage copies and the floor are gone (design notes 36 to 38).
     - ``retention_snm`` at every corner and ``retention_snm_mismatch``
       (20 samples at fs_hot); ``slice_sleep`` starts in the long sleep
       from its operating point and holds ``long_sleep_level_held`` and
       ``data_kept_through_sleep``, at every corner and with 5 samples at
       fs_hot. The column share of the sleep current,
       ``column_sleep_current``, is missed at fs_hot and stands in
       ``signoff/pending`` (note 38).
   * - 8.2
     - serious
     - A ``clk`` rise 2 ns after ``sleep`` rises still ran an access while
       ``vddp`` collapsed; at sf_hot a write flipped cell (15, 15), and in
       a read the wordline floated at 0.37 V.
     - The always-on ``slp_n`` blocks the clock in the first clock stage of
       ``ctrl`` and ``inreg``, and ``vddp_off`` holds the wordlines,
       ``wen`` and ``sae_i`` low in sleep. A ``clk`` rise must come 0.1 ns
       or more after the ``sleep`` rise (design note 45).
     - ``slice_sleep`` at every corner, with blocked writes of the inverse
       data 0.5 ns and 0.1 ns after the ``sleep`` rise: rows
       ``cells_kept_through_sleep`` and ``wordlines_low_in_sleep``.
   * - 8.3
     - moderate
     - At wake the output latches powered up with ``dout`` high, so the
       first read after wake showed no edge, and the wake time added the
       second read's access to the first read's rise.
     - ``vddp_off`` resets the output latch and clamps ``dout`` low until
       ``vddp`` is back; the first read after every wake reads a 1 (design
       note 46).
     - ``wake_to_first_read`` on ``slice_sleep``, which also prints the
       highest ``dout`` between wake and the first read.
   * - 8.4
     - moderate
     - The sleep and standby current rows held at ff_hot alone, one column
       drew 9.2 nA at fs_hot, and the sleep windows 45 ns after entry held
       part of the entry transient; parts read negative in the standby
       windows.
     - The standby windows run with Gear integration, which damps the
       trapezoidal ringing that the windows had averaged, and end before
       the next clock edge; the sleep current comes from a second
       transient of ``far_corner`` that sleeps for 40 us (20 us before design
       note 60); a part that reads
       negative fails the post (design notes 43 and 44).
     - ``standby_current``, ``sleep_current`` and ``column_sleep_current``
       at every corner; tests of the post.
   * - 8.5
     - moderate
     - The retention bench drove the late sleep net as an ideal edge, and
       at fs_hot, code 11, its level after entry was 61 mV above the
       macro's.
     - The retention bench instances ``sleepctl`` (design note 39).
     - ``retention_snm``.
   * - 8.6
     - moderate
     - The failure model stopped on a cell that flipped with its bitline at
       ``vdd``, so ``lowest_supply`` was not measured.
     - The model counts such a cell as written if it held its state until
       the wordline, and as a hold failure if not; the signed-off
       ``write_trip`` still fails both (design note 41).
     - ``lowest_supply`` from ``model_vmin``, which prints the samples of
       each class at each supply.
   * - 8.7
     - serious
     - The sign-off took 210 and 278 CPU-minutes in two clean-clone runs,
       over the budget, and seven whole-macro runs at once held 19.2 GB.
     - KLU in place of the default solver, a shorter ``far_corner`` tail,
       the sleep moved from the 25 ``slice_far`` runs into 10 short
       ``slice_sleep`` runs, and a 64-cycle trim sequence; the memory
       reserved a run is the measured peak with a tenth for margin.
     - ``make test`` prints the wall and CPU time and the largest run of
       each configuration (README, section 11).
   * - 8.8
     - minor
     - The sequencer's first wait, 65 cycles, is shorter than the tap's
       settling from ``vdd`` after wake or power-up (up to 1.59 us).
     - The first code of a trim waits 100 cycles, 2.0 us (design note 42).
     - ``march_bench``, case ``failmap_trim_after_reset``.
   * - 8.9
     - serious
     - ``clk`` high at the ``sleep`` fall, or rising soon after it,
       wrote ``din`` into the addressed row with ``we`` low.
     - Documented: ``clk`` stays low until the first access.
     - No bench: sleep benches hold ``clk`` low.
   * - 8.10
     - moderate
     - With ``clk`` from ``clkbuf_2`` or ``clkbuf_1`` at ss_cold, ``sae_i``
       came more than 0.25 ns after ``sae``; the detector fired the
       amplifiers.
     - Documented: timing figures hold for 1 kohm, 100 ps sources.
     - No bench: benches use those sources.

9. Review of the drawn implants
===============================

A run of the kit's implant enclosure rule on the drawn layouts, outside
the sign-off, found the fault below; the kit's KLayout deck installed here
has no such rule. "Covered by" names the run of ``.ci/run`` on a clean
clone of commit ee9d1ec.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9.1
     - moderate
     - nsdm stopped at the sense amplifier's sides, where the latch rows'
       dummy diffusion ends: nsd.5a failed at four places in ``sense``
       and four at the ends of the macro's amplifier row.
     - nsdm 0.125 um past both sides; the cell's pitch is its boundary
       box (design note 61).
     - The implant deck of ``make rule-checks``, zero places in every
       leaf and the macro; a planted patch in ``tests/test_rule_checks.py``.
