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
