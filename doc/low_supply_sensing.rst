.. ===========================================================================
.. low_supply_sensing.rst  sensing below the supply range
.. ===========================================================================

====================================
sram16x16 sensing below the range
====================================

1. Run
======

The far column was run at ss and 100 C, code 01, from 1.62 V down in
steps of 0.1 V, with ``make low-supply`` on 2026-12-25 (``signoff sim
signoff/sram16x16.toml slice_far --corner ss_cold --samples 0 --at
temp=100 --at vdd=1.62,1.5,1.4,1.3,1.2,1.1,1.0 --at code=1``). The bench is
``slice_far`` on the far-column slice (``doc/slice_check.rst``), with the
extracted bitcell and column header and the schematic periphery, and
``sae`` stays at its fixed 2.0 ns after the ``clk`` rise at every supply.

2. Results
==========

The table below gives, for each supply, the worst of the reads of rows 14
and 15. The interlock slack is the time by which ``wl_ok`` leads ``sae``.
Where it is negative the far wordline detector, not ``sae``, releases the
sense amplifiers.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Bit errors
     - Interlock slack (ns)
     - ``sae_i`` after ``sae`` (ns)
     - Differential at ``sae_i`` (mV)
     - Access (ns)
   * - 1.62
     - 0
     - 0.20
     - 0.18
     - 1547
     - 2.85
   * - 1.5
     - 0
     - -0.03
     - 0.26
     - 1058
     - 3.07
   * - 1.4
     - 0
     - -0.38
     - 0.69
     - 1029
     - 3.66
   * - 1.3
     - 0
     - -0.87
     - 1.24
     - 949
     - 4.45
   * - 1.2
     - 0
     - -1.61
     - 2.07
     - 877
     - 5.65
   * - 1.1
     - no result
     -
     -
     -
     -
   * - 1.0
     - no result
     -
     -
     -
     -

Down to 1.2 V every read passes, and the differential at ``sae_i`` stays
at 877 mV or more, because the amplifiers wait for the real wordline. The
access time grows from 2.85 to 5.65 ns instead of the read failing. Below
about 1.5 V the interlock sets the sensing time, as intended outside the
range.

At 1.1 and 1.0 V the run gives no result. The first cycle selects row 14
instead of row 15: the bench changes the inputs 0.3 ns after each ``clk``
rise, and at 1.1 V that is inside the input flip-flops' hold time, so
they capture the next cycle's address and ``we``. The lowest supply at
which the far-column reads pass with the specified 0.3 ns hold is
therefore 1.2 V at ss and 100 C. No run with a later input change was
made.
