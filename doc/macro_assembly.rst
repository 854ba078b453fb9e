.. ===========================================================================
.. macro_assembly.rst  the drawn macro against the schematic periphery
.. ===========================================================================

===================================
sram16x16 assembly record
===================================

1. The assembly
===============

``layout/macro.py`` places the drawn leaves as the floorplan of the
architecture shows and draws the top level's wires, supplies and pins.
The control column (``ctrl`` at the bottom, ``sleepctl`` above it and the
row decoder beside the array) stands west of a 10 um corridor; the sixteen
columns (``sense``, ``colio`` and the core, 1 um apart) stand over the
input register; the wordline detector and the tap ladder stand east of a
9 um corridor. Every top-level wire runs on met3 north to south and on met4
east to west, over leaves that use met2 and below, with via stacks onto the
leaves' met2 pins and the ends of their met1 rails. Signal pins lie on the
bottom edge on the met3 tracks (0.34 um plus a multiple of 0.68 um):
``din[j]`` and ``dout[j]`` under column j, the control pins together on the
south-west. ``vdd`` and ``vss`` are 2 um met3 straps on the west edge that
reach the bottom edge. The script checks its own wires for the kit's
spacing before it writes the GDS, the LEF (``lef/sram16x16.lef``, checked
by ``[[rebuilt]]`` in ``signoff/macro.toml``) and the LVS netlist.

2. Wire loads, computed or extracted
====================================

The top level's wire loads in ``netlist/sram16x16.spice`` and
``netlist/slice15.spice`` can be computed from the drawn top-level shapes
(area over the metal below and perimeter to substrate, at Magic's rules,
``layout/macro.py --loads``) or taken from ``signoff extract`` of the whole
macro less what the extractions of the leaves already hold
(``layout/macro.py --extracted``). The extraction gave 1.5 to 4 times the
computed value on the long lines, mostly the sidewall coupling of parallel
tracks. One ``far_corner`` run at ss_cold with each set, on the same
extracted leaves (the first cut of the read path, before its retune), is
below; both runs took the same CPU time (8.1 and 8.2 minutes).

==========================  ==========  ===========
Figure at ss_cold           Computed    Extracted
==========================  ==========  ===========
``access_ns``               3.883       3.974
``interlock_slack_ns``      -0.585      -0.648
``sae_lag_ns``              0.953       1.026
``wen_pch_gap_ns``          0.446       0.391
``bitline_mv``              1566        1597
``vddc_settle_mv``          15.3        15.6
``standby_ua``              1.877       1.877
==========================  ==========  ===========

The extracted loads are used, because they hold the coupling and are the
more pessimistic; ``make generated`` rewrites them.

3. Before and after
===================

The before run is the clean-clone CI run of commit 93441e4 (drawn core,
schematic periphery with estimated wire loads, ``sae`` at 2.0 ns); the
after run is the clean-clone CI run of commit 570ffb8 (every leaf
extracted, the top level's loads from the extraction of the macro, the
retuned read path and ``sae`` at 2.6 ns). Each cell of the table gives
``far_corner`` before / after.

===================================  =============  =============  =============  =============  =============
Figure                               tt             ss_cold        ff_hot         sf_hot         fs_hot
===================================  =============  =============  =============  =============  =============
Access (ns)                          2.56 / 3.29    2.85 / 3.68    2.44 / 3.11    2.70 / 3.45    2.74 / 3.50
``wl_ok`` ahead of ``sae`` (ns)      0.89 / 1.28    0.25 / 0.54    1.14 / 1.60    0.67 / 0.99    0.60 / 0.99
``sae_i`` after ``sae`` (ns)         0.13 / 0.11    0.18 / 0.18    0.11 / 0.08    0.16 / 0.14    0.15 / 0.13
Differential at ``sae_i`` (mV)       1841 / 1798    1625 / 1621    1988 / 1964    1638 / 1614    1661 / 1634
``vddc`` at the wordline (mV)        29.9 / 18.8    24.8 / 16.6    27.3 / 19.0    29.2 / 19.1    34.7 / 22.2
``wen`` ahead of ``pch_n`` (ns)      0.25 / 0.30    0.38 / 0.45    0.17 / 0.20    0.27 / 0.32    0.32 / 0.37
Standby (uA)                         2.27 / 2.27    1.88 / 1.87    5.53 / 5.46    2.04 / 2.04    3.07 / 3.08
Sleep (uA)                           0.003 / 0.003  0.002 / 0.002  0.097 / 0.097  0.019 / 0.020  0.162 / 0.163
===================================  =============  =============  =============  =============  =============

Every read and write in both runs returned the right data, and no cell of
the array lost its data. The causes of the changes are these.

- Access is 0.7 to 0.8 ns longer because ``sae`` rises 0.6 ns later (design
  note 58) and the extracted sense amplifier resolves more slowly, its
  latch nodes carrying 6.7 fF of wiring against the 0.5 fF estimate.
- ``wl_ok`` leads ``sae`` by more, although the far wordline comes about
  0.1 ns later than with the schematic periphery, because ``sae`` moved
  0.6 ns.
- The lag of ``sae_i`` stays near 0.18 ns at ss_cold with 110 fF on the
  drawn ``sae_i`` where about 25 fF was assumed, because ``sae`` now passes
  one NAND2 and a larger last stage instead of a NAND4.
- The differential at ``sae_i`` is the full swing at every corner in both
  runs, a few tens of millivolts lower after, where the drawn bitline
  carries more capacitance.
- ``vddc`` is closer to its level at the far wordline's 50% point. The
  write wordline waits for the collapse and comes later with the extracted
  decoder and drivers, which leaves the collapse more time; the two were
  not measured apart.
- The gap from the ``wen`` fall to the ``pch_n`` fall grows by 0.03 to 0.07
  ns, with the chain stages slower on their drawn wiring.
- Standby and sleep are unchanged within 1.3%. The ladder, the cells and
  the periphery's off devices set them, and the drivers widened for the
  drawn loads have long-channel PMOS where those are off at rest.

The power at 50 MHz rose from 0.460 to 0.714 mW at tt (design note 59);
it stands in ``signoff/pending``.
