.. ===========================================================================
.. datasheet.rst  sram16x16 macro datasheet
.. ===========================================================================

====================================
sram16x16 datasheet
====================================

1. Function
===========

``sram16x16`` is a 256-bit single-port SRAM macro of 16 words by 16 bits on
SKY130, with 6T cells sized for read stability and a column-based write
assist. Inputs are captured on the rising edge of ``clk``. The selected row
is read or written while ``clk`` is high, and the bitlines are precharged
while it is low. During the high phase of a write, the PMOS header of every
column turns off and a PMOS clamp pulls the column's cell supply ``vddc``
down to one threshold above a tap of a poly resistor ladder, chosen by the
2-bit code ``trim[1:0]``. Reads and idle cycles always see the full supply.
The sense amplifiers fire on the external ``sae``, but never before a
detector at the array's far edge has seen the selected wordline arrive.

The blocks are shown below.

.. code-block:: text

    addr, we, din --> inreg (21 rising-edge flip-flops)
                        | addr_q           | we_q           | din_q[15:0]
                        v                  v                v
    clk --> ctrl --> wlen, pch_n, wen, wa, sae_i     colio x16 <-- pch_n, wen
              ^  ^                                     | precharge-equalize, write driver
    sae, assist_dis  wl_ok <-- wlsense <-- far ends of wl[15:0]
    addr_q --> rowdec: predecode NAND, row NOR, drivers --> wl[15:0]
    trim[1:0], assist_dis --> assist_ref --> vtap      | bl[j], blb[j]
    vtap, wa --> colhead x16 --> vddc[j] --> array 16 x 16 bitcell
    sae_i --> sense x16: StrongARM and SR latch --> dout[15:0]

Every leaf is drawn and the macro is assembled with its pins and LEF
(section 12). Every macro run simulates the extracted leaves, with the top
level's wire loads taken from the extraction of the whole macro; such a
run is called "extracted" below. Figures kept from runs before the
periphery was drawn say "extracted core, schematic periphery".

Unless another run is named, every figure comes from one run of
``.ci/run`` on a clean clone of commit 570ffb8 with an empty HOME on
2026-12-26, called "the CI run" below, which ended SIGNOFF OPEN with two
items in ``signoff/pending`` (section 11). The margins table of section 8
and the failure maps of section 10 still come from ``make margins`` on the
design before the standby cut and the sleep mode, and say so. Figures of
the model say so.

2. Pins
=======

The subcircuit ``sram16x16`` has the pins below, in this order. Buses are
listed from the most significant bit.

========================  =========  ====================================================
Pin                       Direction  Function
========================  =========  ====================================================
``clk``                   in         rising edge captures the inputs and starts an access
``we``                    in         1 writes ``din``, 0 reads
``addr3`` ... ``addr0``   in         row address
``din15`` ... ``din0``    in         write data, bit j to column j
``sae``                   in         sense enable, 2.6 ns after the ``clk`` rise
``trim1``, ``trim0``      in         static assist code, default 01
``assist_dis``            in         static, 1 keeps every header on during writes
``sleep``                 in         static, 1 holds the data at the lowest current; rises at least 0.1 ns before a ``clk`` rise, falls only while ``clk`` is low, and ``clk`` stays low for 20 ns after the fall (section 13)
``dout15`` ... ``dout0``  out        read data, held from one read to the next
``vdd``, ``vss``          supply     1.62 to 1.98 V
========================  =========  ====================================================

3. Operating conditions
=======================

The macro is specified over the conditions below. Each sign-off corner
combines a process corner with an end of the ranges.

==============  =======  =====  ======  ======  ===============================
Corner          Process  vdd    Temp    R, C    Use
                         V      C
==============  =======  =====  ======  ======  ===============================
``tt``          tt       1.80   25      typ     typical figures, power
``ss_cold``     ss       1.62   -40     high    access, write, trim, sense offset
``ff_hot``      ff       1.98   100     low     leakage
``sf_hot``      sf       1.62   100     typ     read stability (fast NMOS)
``fs_hot``      fs       1.62   100     typ     hold at the deepest code
==============  =======  =====  ======  ======  ===============================

The access time at ss and 100 C is also specified, and the trim procedure
runs at ss and 1.62 V at both -40 and 100 C. In this kit's models ``sf``
has the faster NMOS and ``fs`` the faster PMOS.

4. Timing
=========

A cycle starts at the rising edge of ``clk``, which captures ``we``,
``addr`` and ``din``. The row is read or written while ``clk`` is high,
and the bitlines are precharged while it is low, so the specified 50 MHz
gives a 10 ns high phase and a 10 ns precharge. ``sae`` must rise 2.6 ns
after ``clk`` and fall with it. ``dout`` changes only after a read and
holds its value through writes and idle cycles. The figures of this
section come from ``clk`` and ``sae`` sources of 1 kohm with 100 ps edges.
A slower ``clk`` edge lengthens the hold and delays the wordline.

The clock-to-output, setup and hold times of the drawn input register are
given below from the extracted leaf (``benches/unit/inreg_clk_q.sp`` for
the clock to ``addr_q0``, and ``benches/unit/inreg.sp`` for the searched
setup and hold, on a scratch configuration that lists the leaf with its
layout, runs of 2026-12-26), for inputs changed 0.3 ns before and after
the edge. A negative time means that the input may change after the edge.
sf_hot and fs_hot were not run on the drawn register.

=========  ==========  ======  ======
Corner     Clock to q  Setup   Hold
           ns          ps      ps
=========  ==========  ======  ======
tt         0.306       76      -22
ss_cold    0.455       203     -64
ff_hot     0.233       30      -8
=========  ==========  ======  ======

Setup and hold of 0.3 ns therefore hold at the three corners run. The
read access time, from the ``clk`` rise to ``dout`` at 50% into its load,
for the far row and column, is given below from the CI run (extracted).

=================  ======  =====
Corner             Access  Limit
                   ns      ns
=================  ======  =====
tt                 3.29    5.0
ss_cold            3.68    5.0
ff_hot             3.11    5.0
sf_hot             3.45    5.0
fs_hot             3.50    5.0
ss, 1.62 V, 100 C  3.64    5.0
=================  ======  =====

The reads of rows 14 and 15 in column 15 at ss_cold (bench
``far_corner``, the CI run) are drawn below.

.. image:: far_corner_read.png

ss_cold and ss at 100 C are over the stretch limit of 3.5 ns, and fs_hot
is at it; the drawn periphery and the later ``sae`` added 0.7 to 0.8 ns
(``doc/macro_assembly.rst``). With that clock, the external ``sae`` sets
the sensing time inside the range, and the far wordline detector's
``wl_ok`` comes 0.54 ns (ss_cold) to 1.60 ns (ff_hot) ahead of it.
``sae_i`` follows ``sae`` by 0.08 to 0.18 ns. With ``clk`` from a kit clock
buffer (``clkbuf_2`` or ``clkbuf_1``) at ss_cold, the detector's path
reaches the ``sae_i`` gate after ``sae``, so the detector fires the
amplifiers and the row ``sense_enable_lag`` is missed.


5. Electrical figures
=====================

The figures below are at each sign-off corner, from the CI run
(extracted). The write trip margin is at code 01 and the hold SNM at code
11 with the column collapsed, both without mismatch.

=======================================  ====  =======  ======  ======  ======  ===========
Figure                                   tt    ss_cold  ff_hot  sf_hot  fs_hot  Limit
=======================================  ====  =======  ======  ======  ======  ===========
Write trip margin, code 01 (mV)          990   670      1200    1040    800     250 or more
Hold SNM, code 11 (mV)                   426   467      376     335     264     150 or more
Bitline differential at sae_i (mV)       1798  1621     1964    1614    1634    63 or more
vddc at its level by the wordline (mV)   18.8  16.6     19.0    19.1    22.2    50 or less
=======================================  ====  =======  ======  ======  ======  ===========

The read SNM, the mean minus 3 sigma of 40 fixed-seed mismatch samples of
the drawn cell, is 215 mV at sf_hot, the worst corner (limit 50 mV), and
211 mV with the bitlines 120 mV above ``vdd``. Over mismatch, the write
trip margin at code 01 is 490 mV at mean minus 3 sigma of 20 samples at
ss_cold, and the hold SNM at code 11 is 220 mV at fs_hot. The sense
amplifier's offset, on the extracted amplifier, has a sigma of 11.1 mV over
40 samples at ss_cold, so the differential at ``sae_i`` is 146 sigma. The
array's standby leakage, with its headers and precharge, is 0.64 nA a bit
at ff_hot (limit 10 nA), run at that corner alone. The whole macro with
the clock stopped low draws 5.46 uA at ff_hot in the worse register state
(project limit 7.7 uA, held at every corner), 2.69 uA of it in the ladder,
2.61 uA in the periphery and 0.17 uA in the core (section 13). The power
at 50 MHz, with reads and writes alternating so that every written cell
flips and every output toggles, is 0.714 mW at tt, over its limit of 0.5
mW, run at that corner alone: 0.49 mW in the drawn periphery and 0.22 mW
in the core (design note 59). It stands in ``signoff/pending``.

The read butterflies of the 40 mismatch samples at sf_hot, the corner of
the smallest read SNM (bench ``read_snm``, the CI run), are drawn below.

.. image:: read_butterfly.png

6. Write assist
===============

When ``we`` is captured high, ``ctrl`` raises ``wa`` as soon as ``we_q``
has settled, and every column's header turns off. The column's clamp, a
PMOS from ``vddc`` to ``vss`` with its gate on ``vtap``, then pulls ``vddc``
down to one PMOS threshold above ``vtap``, and a keeper that conducts only
while the header is off sets the level. The wordline waits for the
collapse behind a long-channel delay in ``ctrl``, and ``wa`` falls after
the wordline is off, so ``vddc`` is back at ``vdd`` before the next access.
With ``assist_dis`` high the headers stay on and ``vtap`` is held at
``vdd``.

``assist_ref`` is a ladder of 18 equal ``res_high_po`` units of 0.35 x 45 um with taps at
3, 2, 1 and 0 eighteenths of ``vdd``, selected by ``trim[1:0]``. The level
of ``vddc`` at each code, settled, is given below from ``make vddc-table``
(bench ``vddc_table``, schematic header and ladder, ``tables/vddc.csv``).
Code 00 is the shallowest and 11 the deepest.

=========  ========  ========  ========  ========  ==============  ===========
Corner     Code 00   Code 01   Code 10   Code 11   Smallest step   Ladder
           mV        mV        mV        mV        mV              uA
=========  ========  ========  ========  ========  ==============  ===========
tt         1304.7    1214.4    1122.0    1027.5    90.3            2.19
ss_cold    1362.4    1284.0    1202.3    1117.7    78.4            1.84
ff_hot     1227.9    1127.6    1025.5    921.7     100.4           2.61
sf_hot     1164.4    1083.4    1000.1    915.0     81.0            1.89
fs_hot     1072.2    990.7     907.5     822.7     81.5            1.88
=========  ========  ========  ========  ========  ==============  ===========

The codes are ordered at every corner and adjacent codes differ by 78 mV
or more. The level sits highest at ss_cold, where writing is hardest, so the
code is trimmed there (section 7). The curves are in ``doc/vddc_codes.png``,
and the collapse in a write of row 15 at ss_cold is in
``doc/assist_collapse.png``.

.. image:: vddc_codes.png

The assist adds write margin on top of a cell that writes without it. Its
effect against supply, from the failure model, is in section 9.2.

7. Trim procedure
=================

The trim procedure sets the shallowest code that writes the far column
reliably, plus one code of guard band. It runs once in production, at the
slow corner and 1.62 V, with the assist on and on column 15, the column
at the far end of the wordlines.

1. The column's cells are first written to the inverse of the checkerboard.
2. Starting at code 00, the procedure writes the checkerboard, writes and
   reads back its inverse, then writes and reads back the checkerboard, so
   that every cell of the column flips both ways.
3. The first code at which every read is right passes, and the search
   stops there.
4. The result is that code plus one. A pass at code 11 leaves 11 and sets
   the flag that no guard band is left. A part with no passing code is
   rejected (result 4) and keeps the default code 01.

The March C- sequencer of section 10 runs the same procedure in logic. It
holds each new code for 65 cycles (1.3 us) before its first write, five
time constants of the selected tap into the 2 pF of ``vtap`` decoupling at
ss_cold (258 ns, bench ``unit_assist_ref``), after which the tap is within
0.6 mV of its code at every corner (row ``tap_settled_after_code_step``,
the CI run). The first code of a trim waits 100 cycles (2.0 us), because
after reset, power-up or wake the tap starts at ``vdd`` and needs up to
1.63 us (fs_hot) to come within 2 mV of code 00. One code costs up to 113
cycles, and the first 35 more.

The bench ``trim`` runs step 2 on the far-column slice from its second
write, with the cells starting in the checkerboard that its first write
leaves, 64 cycles a code: each write is then read back before the cell is
written again. Besides the reads it checks the cell states of the whole
column before every ``clk`` rise. Its results in the CI run (extracted
core, no mismatch) are below.

===========  =============  ======  =============  ====================  =============
Temperature  Codes tried    Result  No guard band  Margin at the result  Flips checked
===========  =============  ======  =============  ====================  =============
-40 C        1 (00 passes)  01      no             670 mV                32
100 C        1 (00 passes)  01      no             810 mV                32
===========  =============  ======  =============  ====================  =============

Code 00 passes at both temperatures, so the part is set to code 01, the
default, with one code of guard band. The saturation at 11 and the reject
were not reached in these runs. They are checked in logic by the March C-
bench (section 10) and by the tests of the bench's code choice.

8. Margins before and after trim
================================

The part leaves reset at code 01, the default, and the trim of section 7
sets its code. The write trip margin at ss_cold (1.62 V) before trim, at
code 01, and after trim, at the trimmed code, is given below from the CI run
(benches ``write_trip`` and ``trim``, extracted core, no mismatch).

===========  ====================  ==========  ============
Temperature  Before trim, code 01  After trim  Trimmed code
===========  ====================  ==========  ============
-40 C        670 mV                670 mV      01
100 C        810 mV                810 mV      01
===========  ====================  ==========  ============

At the slow corner the trim keeps the default code, so the margins before
and after trim are the same.

The spread over mismatch at each code comes from the failure model's block
runs at ss and 100 C (``make margins``, bench ``model_margins``, 8
fixed-seed samples a supply, extracted cell and header, schematic ladder,
``model/margins_ss_100c.csv``). The table below gives the median and the
lower-tail sigma (section 9.2) of the write trip margin at each code and
with the assist off, and of the hold SNM at each code.

=======  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Supply   Write off    Write 00     Write 01     Write 10     Write 11     Hold 01      Hold 11
V        mV           mV           mV           mV           mV           mV           mV
=======  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0.8      40 / 41      40 / 41      40 / 38      40 / 38      40 / 36      299 / 9      282 / 11
1.0      145 / 43     190 / 41     200 / 41     210 / 36     215 / 31     343 / 9      294 / 11
1.2      245 / 37     360 / 41     380 / 41     400 / 41     405 / 40     372 / 8      312 / 10
1.4      355 / 40     530 / 38     550 / 34     560 / 19     575 / 23     401 / 7      333 / 9
1.62     475 / 40     700 / 27     750 / 50     810 / 85     840 / 100    429 / 8      352 / 8
1.8      575 / 40     865 / 54     955 / 103    1155 / 247   1340 / 360   450 / 8      366 / 6
1.98     675 / 46     1040 / 82    1115 / 129   1150 / 153   1165 / 163   468 / 8      380 / 5
=======  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Each code adds margin at every supply from 1.0 V up, and the assist at code
01 adds 55 mV at 1.0 V and 275 mV at 1.62 V over the assist off. At 0.8 V
every code gives the margin of the assist off, because the tap plus the
clamp's threshold lies above the supply there. Above 1.6 V the deep codes spread the margin upward, because some
samples come near to flipping with both bitlines high, and one sample in
eight (seed 2) gains nothing from codes 00 to 11 there (660 to 670 mV at every
code at 1.62 V). That sample was not studied further. The hold SNM falls by
about 40 mV a code, and stays at 280 mV or more at every supply run.

9. Model against the transistors
================================

The model (``model/``) is Python that takes its parameters from block
runs at the same corner and in the same run as the transistor figures it
is compared with.

9.1 Bitline differential
------------------------

During a read the discharging bitline loses charge to the selected cell and
to the unselected cells that store 0 on its side,

    dQ/dt = I_cell(V_bl, V_wl(t)) + n_low * I_cell(V_bl, 0),

and its voltage follows from a charge table V(Q) of the bitline, which
holds every junction and gate on it at its own bias. The other bitline
loses only its own cells' leakage. Both start at the precharged level when
``pch_n`` rises, and the model gives the differential at ``sae_i``. The
bench ``model_bitline`` makes its tables with three block runs through the
sign-off header and netlist: the far cell's read current against bitline
and wordline voltage (DC sweep of the extracted cell), the far bitline
pair's charge against voltage (a 20 uA drain on the slice's column 15) and
the far wordline's rise with the ``pch_n`` and ``sae_i`` edges (input
register, control, decoder and detector on the slice's array). It then
runs the far-column slice, and compares the differential of both reads of
cell (15, 15) at ``sae_i``.

The agreement at each corner, from the CI run (bench ``model_bitline``,
extracted), is given below for the read of cell (15, 15) that agrees
worst, with the time the bench prints as ``sense_ns``.

=======  =====  =====  =====  ==========
Corner   Model  Slice  Error  sense_ns
         mV     mV     %      ns
=======  =====  =====  =====  ==========
tt       1875   1811   3.5    2.09
ss_cold  1674   1622   3.3    2.52
ff_hot   2070   1962   5.5    2.07
sf_hot   1688   1624   3.9    2.11
fs_hot   1665   1635   1.8    2.11
=======  =====  =====  =====  ==========

The model is within 5.5% of the transistors at every corner, against a
limit of 15%, and reads high at every corner. The curves at each corner
are below.

.. image:: model_bitline.png

9.2 Cell failure against supply and code
----------------------------------------

Each margin m of a cell (read SNM, write trip margin at a code, hold SNM
at the same code with the column collapsed) has a lower tail taken as
normal over mismatch, and the cell fails it when m < 0, with probability

    p = Phi(-mu / sigma).

mu is the median of 8 fixed-seed samples and sigma the RMS deviation of the
samples below the median, which is sigma for normal samples. Only the lower
tail is fitted, because the write trip margin spreads upward at the deep
codes above 1.6 V, where some cells come near to flipping with both
bitlines high, a state that a write never makes. A cell works when it
passes all three, and the 256-bit array when every cell works:

    P_cell  = 1 - (1 - p_read)(1 - p_write)(1 - p_hold)
    P_array = 1 - (1 - P_cell)^256

Between the supplies run, mu and sigma are linear in the supply. The lowest
supply is the lowest point of a 10 mV grid at and above which P_array is at
most 1e-3. It must lie inside the supplies run, or the bench fails.

At ss and 100 C the bench ``model_vmin`` runs the block runs at 0.8, 1.0,
1.2 and 1.62 V with 8 samples each, in the CI run (extracted cell and
header, schematic ladder). The results are below.

======  ======================  ===========================  ==============================
Supply  Array failure, code 01  Cell write failure, code 01  Cell write failure, assist off
======  ======================  ===========================  ==============================
0.8 V   1                       0.053                        0.059
1.0 V   3.1e-6                  1.2e-8                       2.1e-5
1.2 V   7.6e-12                 1.3e-20                      4.9e-10
1.62 V  below 1e-15             7.5e-98                      1.7e-25
======  ======================  ===========================  ==============================

The lowest supply at which the array passes at code 01 is 0.95 V, and
1.04 V with the assist off, against the stretch limit of 1.4 V. The assist
decides the array's pass below about 1.05 V: at 1.0 V it lowers the write
failure of a cell by more than three decades. The write trip search of the
model classes each sample: a cell that held its state until the wordline
and then flipped at every bitline level, ``vdd`` included, is written,
because every access writes its whole row, and a cell that lost its state
before the wordline is a hold failure. Of the 64 searches at code 01 and
the 64 with the assist off, one (1.62 V, code 01) was written at every
level and none lost its state; the bench prints the count of each class at
each supply. The signed-off ``write_trip`` bench still fails both cases. At 0.8 V the column cannot
collapse, and writes fail with or without it. The model covers the cells
alone. The periphery on the slice at ss and 100 C reads right down to
1.2 V, with the far wordline detector, not ``sae``, setting the sensing
time at 1.5 V and below, and at 1.1 V the inputs' 0.3 ns hold falls inside
the flip-flops' hold time (``doc/low_supply_sensing.rst``). With the
specified 0.3 ns input hold, the macro's lowest supply at ss and 100 C is
therefore set by its periphery at 1.2 V, above the cells' 0.95 V
(``doc/low_supply_sensing.rst`` gives the design before the clock block).

The model was checked on the transistor slice at 1.4 V, ss and 100 C, with
``make vmin-check`` (run on 2026-12-25, extracted cell and header,
schematic periphery, before the array's wire resistance followed the res
corners, a change that moved the slice's access and differential at
ss_cold by less than 0.1%). The model gives an array failure below 1e-15 there.
All 10 mismatch samples of the slice, 5 at code 01 and 5 at code 11, wrote
and read the far column with no bit error and left every cell of the
column intact, with access times of 3.56 to 3.75 ns.

The curves of the model's array failure against supply at each code, from
the margins table of section 8, are below. At 1.8 V the wide upward spread
of the write margin at codes 10 and 11 gives a lower-tail sigma of 250 to
360 mV, and the model then shows a failure of 4e-4 to 3e-2 although the
lowest of the 8 samples is 760 mV. The normal tail is pessimistic there.

.. image:: failure_supply.png

10. March C- test
=================

The sequencer ``march_seq`` (``rtl/march_seq.sv``) drives the macro's
``we``, ``addr``, ``din`` and ``trim`` from the macro's own ``clk`` and
compares ``dout``. It runs March C- over the 16 words with the checkerboard
as the data background (0 stands for the checkerboard and 1 for its
inverse):

    ⇕(w0); ⇑(r0, w1); ⇑(r1, w0); ⇓(r0, w1); ⇓(r1, w0); ⇕(r0)

It runs to the end and keeps the address and the lowest failing bit of
the first mismatch. On ``start_trim`` it runs the trim procedure of
section 7 on bit 15 and sets ``trim[1:0]``, which resets to 01. Its ports are listed
below.

==================  =========  =========================================
Port                Direction  Function
==================  =========  =========================================
``clk``             in         the macro's clock
``rst_n``           in         asynchronous reset, active low
``start_march``     in         starts March C- at the present code
``start_trim``      in         starts the trim procedure
``dout[15:0]``      in         the macro's read data
``we``              out        to the macro
``addr[3:0]``       out        to the macro
``din[15:0]``       out        to the macro
``trim[1:0]``       out        assist code, 01 after reset
``busy``            out        a procedure is running
``done``            out        the last procedure has ended
``fail``            out        March C- found a mismatch
``fail_addr[3:0]``  out        address of the first mismatch
``fail_bit[3:0]``   out        lowest failing bit of that word
``trim_reject``     out        no code passed the trim
``trim_no_guard``   out        the trim ended at 11 without a guard band
==================  =========  =========================================

The bench ``march_bench`` compiles the sequencer with a behavioural model
of the macro in Icarus and runs it against failure maps, which say for each
code which cells fail and how: a cell that is never written and holds its
power-up value, a cell that a read sets to one value, and a cell that a
write to another row of its column sets to one value. Fifteen hand-written
maps cover each kind of failure, both values, the lowest failing bit, the
last read, a failure outside the far column, each trim result, a reset in
the middle of a trim and a trim straight after reset. For every trim the
bench counts the reads under each code before its first write, 101 for the
first code and 66 for each later one, against the reference. Four more are drawn by the failure model
(``model/failmap.py``, seed 1) at ss and 100 C from the margins table of
section 8, at 0.8, 0.85, 1.0 and 1.8 V. At 0.8 V the model fails 35 to 45
cells at each code and the part is rejected, at 0.85 V it fails 3 to 6 and
the trim ends at 11 without a guard band, and at 1.0 and 1.8 V it fails
none. For each map a Python reference gives the expected verdicts and the
sequence of writes, and the bench counts every difference. A reset test
counts the output bits that are unknown after reset. A watchdog ends a run
after 5000 cycles.

The results are below: the first two from the CI run, the last three
from a run of the flow outside CI on 2026-12-27.

===================================================  ========  =========
Figure                                               Result    Limit
===================================================  ========  =========
Differences between the sequencer and the reference  0         0
Unknown output bits after reset                      0         0
Route DRC and antenna violations                     0         0
Worst setup slack, slow and fast corners, 5% derate  11.23 ns  0 or more
Worst hold slack, slow and fast corners, 5% derate   0.144 ns  0 or more
===================================================  ========  =========

The sequencer is routed by the kit's stock OpenROAD flow on sky130hd
(``flow/march_flow.sh``), at a 20 ns clock, into a 101.9 x 101.9 um die with
561 cells and a 3 um margin between core and die (the same run of the flow
outside CI). The margin keeps the via stack of the last met4 power strap
clear of the met3 pins at the die's edge. It is timed at the slow corner
(ss, -40 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) with nominal
parasitics. The worst setup path runs from ``start_march`` and the worst
hold path from ``dout`` into the read data register.

``make cosim`` runs the sequencer in ngspice through ``d_cosim`` (Icarus)
against the transistor far-column slice at tt, for the background ⇕(w0)
and the first element ⇑(r0, w1), 57 clock cycles from reset. Only column
15 has cells and a sense amplifier in the slice, so only ``dout15`` comes
from transistors, and the other 15 bits are returned by the cosimulation
wrapper from an ideal copy of the data written. The column starts at the
inverse of the checkerboard, so the background flips every cell. All 16
reads of bit 15 came back right, with no read left between the rails, and
the sequencer reported a pass (run on 2026-12-25, extracted cell and
header, schematic periphery, 381 CPU-seconds). No run with a planted
failure was made through ``d_cosim``.

11. Sign-off
============

The macro is signed off by ``signoff run`` over the configurations in
``signoff/``, which ``make test`` runs after the unit tests. Only its last
line ``SIGNOFF PASS`` is a sign-off. In the CI run the configurations of the
thirteen drawn blocks and of the assembled macro ended ``SIGNOFF PASS`` and
``sram16x16`` ended ``SIGNOFF OPEN``: every row of the specification and of
the project was met but ``column_sleep_current`` (10.0 nA at fs_hot against
6.25 nA, section 13) and ``power_50mhz`` (0.714 mW at tt against 0.5 mW,
section 5), which stand in ``signoff/pending`` with three attempts each in
the design notes.

The planted faults are patches applied to a copy, and each turns a passing
check into a failing one. They are listed below, each caught in the CI run.

================================  ===============================================  ======================================
Fault                             Slip                                             Caught by
================================  ===============================================  ======================================
``sense_inputs_crossed``          the sense amplifier's bitline pins swapped       LVS of ``sense``
``wlsense_input_slip``            row 14's detector input on row 15's far end,     LVS of ``wlsense``
                                  in the schematic
``rowdec_driver_slip``            row 15's driver PMOS 1.8 um long in the          LVS of ``rowdec``
                                  schematic, not 0.18 um
``array_layout_slip``             a via left out of the wordline strap             LVS of ``array16x16``
``march_trim_no_step``            the trim keeps its first passing code            ``march_bench_failures``
``colhead_diode_gate_on_vdd``     the retention diode's gate contacted to ``vdd``  ``retention_snm``
================================  ===============================================  ======================================

With every leaf drawn, a slip in a schematic alone no longer reaches a
simulation; it makes the schematic disagree with the drawn block, which
LVS finds (design note 53).

In the CI run the sign-off took 1804 s on this machine's 8 cores and 207.8
CPU-minutes, and the whole of ``.ci/run`` 1835 s, over the budget of 30
minutes and 200 CPU-minutes by 4 s and 7.8 CPU-minutes. The largest single
run held 3.08 GB.

12. Drawn macro
===============

Every leaf is drawn with a short gdstk script of its own in ``layout/``
under the kit's ordinary logic rules, with no router, no generator library
and no schematic writer, and ``layout/macro.py`` assembles the macro
(``doc/macro_assembly.rst``). The bitcell is a thin cell, 4.92 x 2.30 um,
with the n-well strip of the two pull-ups along the column in its middle
and an NMOS strip on each side. Its two halves are alike, the right half
being the left one turned by 180 degrees, so the two cross-couple wires
need not cross on one layer. The wordline is a met2 strap, and the
bitlines and ``vddc`` are met1 along the column. Every cell carries its own
n-tap on ``vddc`` and p-tap on ``vss``. The column blocks are drawn at the
column pitch and mirrored in odd columns as the cells are; the sense
amplifier's input pair and NMOS latch pair are each a cross quad with
shorted dummies at the ends of every row. The latch rows' dummies run
their diffusion onto the sense amplifier's sides, so their nsdm reaches
0.125 um past both sides, and the cell's boundary box gives its pitch. The
row decoder's rows and the wordline detector are drawn at the row pitch,
and the tap ladder's bars stand side by side with a shorted dummy bar at
each end.

The macro's outline and pins are given below. Every signal pin is a met3
rectangle 0.30 x 0.50 um at the bottom edge, centred on a met3 routing
track (0.34 um plus a multiple of 0.68 um from the left edge); the
supplies are met3 straps along the west edge that reach the bottom edge.
The LEF view is ``lef/sram16x16.lef``, generated by ``layout/macro.py``;
it covers every other metal, li1 to met4, with obstructions.

======================================  ===========================================
Item                                    Value
======================================  ===========================================
Size                                    207.92 x 143.82 um (29,903 um2)
Area per bit                            116.8 um2
Metal used                              li1 to met4; met5 is free
``din[j]``, ``dout[j]``                 bottom edge, under column j
control pins                            bottom edge, south-west
``vss``, ``vdd``                        1.8 um met3 straps at x 1.0 and 3.4 um
======================================  ===========================================

The areas are listed below.

=============================  ==================  ============
Cell                           Size                Area per bit
=============================  ==================  ============
bitcell                        4.92 x 2.30 um      11.3 um2
array16x16                     78.72 x 36.80 um    11.3 um2
core16x16 (array and headers)  78.72 x 47.13 um    14.5 um2
sram16x16                      207.92 x 143.82 um  116.8 um2
=============================  ==================  ============

Every leaf and the macro pass the kit's KLayout deck and Magic's full rules
with zero errors and an LVS match in netgen, and the LEF passes the
sign-off's check against the layout, in the sign-off of section 11. The
kit's density deck and Magic's antenna check (``make rule-checks``) are
run on the core's cells only. The kit's KLayout deck installed here has no
check of the implant's 0.125 um past diffusion and tap (nsd.5a and
psd.5a), and Magic's rules derive the implants, so ``make rule-checks``
also checks it on every leaf and the macro, and ``make test`` fails on any
shortfall. The metal density of the core over its own
outline is 0.15 (li1), 0.24 (met1), 0.38 (met2) and 0.06 (met3). Density
is a chip rule judged after fill over the die, so these figures are for
the integrator. Each wordline's met2 has an antenna ratio of about 28 on
its 32 access gates against a limit of 400 (estimate from the drawn
shapes); the top level's long met3 and met4 lines are not checked for
antennas.

.. image:: layout_macro.png

13. Sleep mode
==============

A static ``sleep`` pin holds the data at the lowest current. It may rise
only while ``clk`` is low and no access is under way, and a ``clk`` rise
must come 0.1 ns or more after the ``sleep`` rise, both at their 50%
points. From the ``sleep`` rise the macro ignores ``clk`` and ``sae``, and
``we``, ``addr`` and ``din`` may take any level, because every input pin
drives gates alone.

At entry the always-on sleep buffer drives ``slp_n`` low, which blocks the
clock in the first clock stage of ``ctrl`` and of ``inreg``, and
``vddp_off`` holds the 16 wordlines, ``wen``, ``sae_i`` and the output
latches low. The periphery's switch (a 400/0.25 um PMOS in ``sleepctl``)
turns off and a pull-down takes the gated supply ``vddp`` to ground, so the
flip-flops and latches lose their state. ``wa`` stays high from the
always-on supply, so every header is off, and the clamps take each
column's ``vddc`` down to the write level of the trimmed code, as in a
write, with the keepers still on. About 20 ns later the late sleep net
turns the ladder, the keepers and the clamps off and switches on each
column's retention diode, two 0.42/3.95 um PMOS in series from ``vdd``. The
diode's current rises steeply as ``vddc`` falls, so ``vddc`` rises from the
clamped level towards the long-sleep level, where the diode supplies what
the cells leak, and stays there however long the sleep lasts. ``dout`` is
held low for the whole of the sleep.

On wake the switch turns the periphery back on within about 2 ns and the
headers restore ``vddc``. ``dout`` stays low until the first read drives
it. ``clk`` must be low when ``sleep`` falls and stay low until the first
access, which may start 20 ns after the fall. A ``clk`` that is high at
the fall, or rises sooner after it, can write ``din`` into the addressed
row whatever the level of ``we``. An assisted write must wait until
the tap has settled from ``vdd`` to its code, at most 1.63 us (code 00,
fs_hot, bench ``unit_assist_ref``), and ``trim`` or ``assist_dis`` may be
used to write earlier without the assist. The March C- sequencer waits
100 cycles (2.0 us at 50 MHz) before the first code of a trim.

The figures of the sleep mode come from the CI run. The currents are the
whole macro's, averaged from each part's strap: standby over 10 ns with
the clock stopped low in the worse register state, and sleep over the
last 10 us of a 40 us sleep entered with every input high, from a second
transient of ``far_corner`` (extracted). The level after entry, the
long-sleep level, the retention SNM and the column's sleep current come
from ``retention_snm`` (extracted header, ladder and sleep control), and
the slice's long-sleep level, the wake times and the reads from
``slice_sleep`` at code 11.

The figures of the sleep mode at each corner are in the table below. The
wake time of the tap comes from ``unit_assist_ref`` in the CI run
(extracted ladder).

==================================================  ======  =======  ======  ======  ======  =====
Figure                                              tt      ss_cold  ff_hot  sf_hot  fs_hot  Limit
==================================================  ======  =======  ======  ======  ======  =====
Standby, whole macro, worse state (uA)              2.27    1.87     5.46    2.04    3.08    7.7
Sleep, whole macro, settled (uA)                    0.0034  0.0020   0.097   0.020   0.163   0.5
One column in sleep, long-sleep level (nA)          0.008   0.0001   5.71    1.04    10.0    6.25
vddc after entry, code 11 (mV)                      923     1045     797     821     701     
Long-sleep level, retention bench (mV)              1252    1048     1235    960     849     
Long-sleep level, slice (mV)                        1164    853      1234    955     849     
Retention SNM, lower level (mV)                     398     449      323     308     215     100
vddc fall through 100 ns of short sleep (mV)        0       0        0       0       0       10
vddc rise through 100 ns of short sleep (mV)        1.7     0.6      70.1    2.9     16.8    
Long-sleep level held, slice (mV)                   0.0001  0.0000   0.0002  0.0000  0.0017  10
Highest wordline in sleep (mV)                      0.29    0.22     0.36    0.21    0.31    100
Sleep fall to vddp within 50 mV (ns)                2.85    4.53     2.15    3.57    3.31    
Sleep fall to vddc within 50 mV (ns)                3.55    5.83     2.69    4.43    4.11    
Highest dout from wake to the first read (mV)       17      10       18      8       17      
Sleep fall to the first read's data (ns)            23.3    23.7     23.1    23.4    23.5    25
Wake to tap within 2 mV, code 00 (us)               1.52    1.56     1.46    1.50    1.63    
==================================================  ======  =======  ======  ======  ======  =====

The sleep current holds the array with its headers and precharge, the
ladder, and the periphery behind its switch with the sleep buffer, the
always-on ``wa`` stage and the output clamps. The retention SNM is the hold
margin of a cell, bitlines at ``vdd``, at the lower of the level after the
entry window and the long-sleep level. Over 20 fixed-seed samples at
fs_hot, the corner of the smallest margin, its mean minus 3 sigma is
152 mV (limit 100 mV). The 5 fixed-seed samples of ``slice_sleep`` at
fs_hot kept every cell, read back right after every wake and held the
long-sleep level to within 0.003 mV.

The slice's long-sleep level lies below the retention bench's at tt and
ss_cold, where the cells leak least (1164 and 853 mV against 1252 and
1048 mV). The retention bench runs at a gmin of 1e-15 S and the slice at
the default 1e-12 S, whose current is of the order of that leakage; this
is the likely cause, but no run has checked it. The slice's data test is
made at the lower level in either case. At ff_hot and fs_hot the short-sleep level rises towards the
long-sleep level through the 100 ns interval, which adds hold margin, and
the row holds its fall.

One column draws 10.0 nA in sleep at fs_hot, against the 6.25 nA share of
the array's budget that the row ``column_sleep_current`` allows. The
cell's pull-ups leak that much at any level that keeps the data (design
note 38), so the row stands in ``signoff/pending``. The whole macro's
sleep current holds its limit at every corner.
