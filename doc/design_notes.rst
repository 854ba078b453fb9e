.. ===========================================================================
.. design_notes.rst  design failures met and their fixes
.. ===========================================================================

=======================
sram16x16 design notes
=======================

Each note below is a failure met while building the macro, with its cause
and the fix now in the design. Figures name the run that showed them.

1. Corner naming in the kit's combined models
=============================================

The first sizing assumed that ``sf`` means a slow NMOS and a fast PMOS, as
the header of the kit's model library says. The device tables
(``tables/devices.csv``, ``make tables``, schematic) show the opposite at
1.62 V and 100 C: the NMOS gives 377 uA/um at ``sf_hot`` against 310 uA/um
at ``fs_hot``, and the PMOS 134 uA/um against 172 uA/um. The corners where
hold and read are weakest (fast NMOS, slow PMOS) are therefore ``sf_hot``,
and the hardest write is at ``fs_hot``. Every bench runs at all five
corners, so no row depends on the name.

2. Tap kick from the clamp gates
================================

The 16 clamp gates couple to their falling ``vddc`` when the headers turn
off, because the clamp body sits on ``vddc``. Through the ladder's 20 to
40 kohm tap this pulled ``vtap`` down by 0.38 V, and ``vddc`` followed it to
about 30 mV below its level for 7 ns (``unit_colhead``, tt, schematic). A
2 pF inverted PMOS decoupling capacitor on ``vtap`` in ``assist_ref`` holds
the kick to 25 to 60 mV over the corners. The column benches carry the
other 15 clamps on ``vtap`` so that the kick is seen.

3. Slow assist settling with a 2 uA keeper
==========================================

With a keeper of about 2 uA the clamp meets it in moderate inversion, and
the last 100 mV of the collapse took 2.3 to 3.1 ns at tt (``unit_colhead``,
schematic), against the 1.1 ns between ``wa`` and the far wordline. The
column's ``vddc`` is also nearer 70 fF than 40 fF (55 fF of devices from an
AC run plus an estimated 15 fF of well and wire). The keeper is now a
0.42/0.8 um PMOS with its gate on ``vss`` (12.6 uA at tt, 6 uA at ss_cold,
21 uA at ff_hot, only while the header is off) and the clamp is 4/0.25 um,
which settles in 0.74 to 1.08 ns over the five corners.

4. Metastable cells in the assist level table
=============================================

At sf_hot and code 11 the operating point put all 16 cells of the column on
their metastable point, and their crowbar current pulled ``vddc`` 9.3 mV
low. The levels in ``tables/vddc.csv`` now come from 300 ns transients that
start the cells with alternating data, and ``hold_snm`` takes its DC level
the same way.

5. Assist lead over the wordline
================================

The decoder came out faster than its budget, so ``wa`` led the far wordline
by only 0.32 ns at tt and 0.49 ns at ss_cold (``unit_ctrl``, schematic),
while ``vddc`` needs 0.74 to 1.08 ns. An inverter chain could not fix this
at every corner, because it runs twice as fast at ff_hot as at ss_cold
while the collapse is nearly flat and slowest at 1.62 V and 100 C. In a
write the ``wlen`` rise now also waits for a long NMOS (0.42/2.0 um)
discharging a MOS capacitor, which tracks the collapse within a ratio of
1.3 to 1.9. Reads keep the early wordline.

6. Write driver and precharge overlap
=====================================

The first ``ctrl`` gave only 0.065 ns at tt and 0.094 ns at ss_cold between
the ``wen`` fall and the ``pch_n`` fall, because the ``pch_n`` path had two
gate stages fewer. The taps of the timing chain were moved (the late tap
from stage 20 to 16 and the precharge tap from 26 to 28), which gives 0.23
and 0.35 ns (``unit_ctrl``).

7. Flip-flop clock to output
============================

The first flip-flop had 0.39 ns from clock to output at tt, from four clock
stages and two stages after the slave node. The register clock now serves
as the true phase, the input inverter is gone and ``q`` is taken from the
slave node, which gives 0.305 ns at tt and 0.449 ns at ss_cold
(``unit_inreg``). Hold rose by about 40 ps and stays at 154 ps or less.

8. Sense amplifier offset
=========================

The first sense amplifier (2/0.2 um inputs, 1/0.15 um latch) had an offset
sigma of 40 mV, because the kit's NMOS threshold mismatch at short length
and small area is 1.4 to 2.4 times what an Avt of 3.4 mV um predicts, and
the latch pair reaches the input almost one to one. The inputs are now
3/0.4 um and the NMOS latch pair 6/0.2 um, for 10.45 mV over 40 samples at
ss_cold (``sense_offset``, schematic).

9. Sense amplifier memory
=========================

Two faults made the amplifier repeat its previous decision. With the latch
outputs on the top devices of the SR latch's NAND stacks, their load
depended on the stored state and gave 17 mV of hysteresis at tt. With no
equalizer, the latch pair kept about 2 mV of the last decision through the
reset and gave 11 mV at ss_cold. The latch outputs now drive the bottom
devices, and a PMOS across the two outputs equalizes them in reset, which
leaves 0.1 mV (``unit_sense``).

10. PMOS leakage at minimum length
==================================

A 0.15 um PMOS leaks about 90 nA/um at ff_hot against 0.3 nA/um at 0.20 um
(``tables/devices.csv``). The bitcell pull-ups are 0.20 um long, and the
static PMOS of the sense amplifier's latch and buffer, the ``din`` inverter
and the last wordline driver stage are 0.18 um long.

11. Interpolated transient output
=================================

With ``.option interp`` and a largest step above the print step, ngspice
wrote values of hundreds of volts on the clock pin of ``far_corner``, and
the measurements found no clock edge. The macro benches now save only the
nodes that they measure and resample them with ``linearize`` before
``wrdata``.

12. Expansion time of the macro netlist
=======================================

Each kit transistor is a subcircuit that carries its own model cards, so
ngspice expands a private copy of every bin for each of the macro's
devices. The whole macro spends about 150 s in subcircuit and parameter
expansion before the transient starts (``far_corner``, tt), against
10 s for 3 ns of transient. Whole-macro benches are therefore few and
short, and the block benches carry the sweeps.

13. Sense enable delay
======================

The sense enable is one fixed delay after the ``clk`` rise at every corner.
At ss_cold the far wordline reaches 50% 1.42 ns after the ``clk`` rise in a
read (``unit_ctrl``), and the far bitline pair passes 90 mV 23 ps later
(``far_corner``, ss_cold). The first setting of 2.0 ns left a 1638 mV
differential at ss_cold, far above six sigma of the sense offset (63 mV),
so the delay was moved to 1.7 ns, which still gives 1335 mV at ss_cold and
cuts the access time there from 2.81 to 2.51 ns (``far_corner``, ss_cold,
schematic). The 0.28 ns left after the slowest far wordline covers the
wordline at ss and 100 C (1.37 ns).

14. Writability without the assist
==================================

With ``assist_dis`` high the write trip margin is still
800 mV at tt and 580 mV at ss_cold, against 990 and 680 mV with the assist
(``write_trip``, schematic, runs by hand with ``assist_dis`` set). The
first-cut cell, with a beta ratio of 2 and 0.20 um pull-ups, therefore
writes without help, and the assist adds margin rather than making the
write possible. The read SNM (238 mV at sf_hot, 40 samples) leaves room to
move the cell further towards read stability, which the assist would then
pay for.

15. Sense amplifier kickback on the high bitline
================================================

In the reads of ``far_corner`` at ss_cold the bitline that should stay
high falls from 1.62 V to about 1.25 V just as the sense amplifier fires,
and stays there while the wordline is on (``doc/far_corner_read.png``,
from the CI run). The cause is the kickback of the StrongARM input pair
(3/0.4 um) through its gate capacitance as the internal nodes fall, on a
bitline of about 25 fF. The decision is already made, every read and every
cell of the array is correct at every corner, and the precharge restores
the bitline in the low phase. The held cell does, however, see its bitline
0.37 V below its 1 node for the rest of the high phase, and that margin is
not measured yet. Isolating the amplifier inputs once it fires, or ending
the wordline at the sense enable, would remove it.

16. Sense enable ahead of the far wordline
==========================================

At ss and 100 C with 1.4 V the internal sense enable ``sae_i`` rose 0.02
to 0.08 ns before the far wordline reached 50%, because ``sae_i`` followed
the external ``sae`` whenever the wordline was late. Only the latch's
zero offset in simulation saved the read, and at 1.2 V 80 bits failed.
The cause was that nothing in the macro waited for a real wordline. A
detector at the array's far edge (``wlsense``) now discharges one of two
precharged NOR8 nodes from the far end of any wordline, and its output
``wl_ok`` is the fourth input of the sense enable gate in ``ctrl``. The
detector fires 0.17 to 0.21 ns after the far wordline's 50% point at
ss_cold (``slice_far``, ss_cold). With ``sae`` at 1.7 ns it was then 0.06
to 0.12 ns late at ss_cold (``far_corner`` and ``slice_far``, schematic),
so the interlock, not the fixed delay, would have set the sensing time.
``sae`` was therefore moved to 2.0 ns after the ``clk`` rise, the plan's
budget, and the two project rows ``interlock_ahead_of_sense_enable`` and
``sense_enable_lag`` now hold the order at every corner.

17. Column well junction and the collapse
=========================================

Capacitance-only extraction gives no n-well junction, so each column's
drawn well (68.4 um2, 77.3 um) is added to the array netlist as the kit's
well diode, 34.6 fF at 1.8 V reverse bias against the 16 fF estimate it
replaces. With it the collapse no longer settled within 50 mV of its level
by the far wordline's 50% point: 57 mV at fs_hot (``slice_far`` and
``far_corner``, extracted cells, schematic periphery) and 54 mV at ff_hot
once fs_hot was mended. The assisted write delay in ``ctrl`` lengthens from
a 0.42/2.0 um to a 0.42/3.0 um discharge NMOS, which gives 20 to 30 mV at
the five corners (``slice_far``). Reads are not affected. The column
benches ``write_trip`` and ``hold_snm`` carry the well as a 38 fF capacitor
instead, the diode's value over 0.8 to 1.8 V, because with the diode every
DC point of a mismatch sample went into gmin stepping and one ``hold_snm``
sample took 2 CPU-minutes instead of 10 s.

18. Wordline load of the slice
==============================

The slice keeps the cells of column 15 alone and carries the other cells'
load on each wordline as a capacitor. With 1.7 fF of access gates and
0.5 fF of wire a cell, the slice's far wordline came 40 to 80 ps later than
the whole macro's at ss_cold (schematic), and the access time 4% longer.
The schematic value was set to 1.1 fF of gates. With the drawn cell the
capacitor is 2.5 fF a cell, the extracted strap (22.8 fF over 16 cells)
and the gates, and the slice then matches the macro within 1.6% on access
(``doc/slice_check.rst``).

19. A write that flips before the wordline's 50% point
======================================================

At ff_hot and code 11 the drawn cell flips while the far wordline is still
below 50%, so the flip search, which started at the wordline's 50% point,
found no flip and the run failed (``slice_far``, ff_hot, code 11). The
search now starts at the ``clk`` rise, and such a write gives a negative
flip time.

20. Write trip search that stopped at 1.2 V
===========================================

The write trip search on the drawn cell stopped with an error at 1.2 V and
ss_cold, code 01: a trial at 0.31 V on the bitline left ``q - qb`` at
-0.28 V 5 ns after the header was back on, neither written nor held, and
the search took an unsettled cell as a broken run. The failure model needs
the margin down to 1.0 V, so a cell that has not settled after the fixed
recovery now counts as not written, and the trip point is searched by
bisection on a 10 mV grid between a trial at 0 V and one at the supply
(``write_trip``, ss_cold and ss at 100 C, 1.0 to 1.62 V). The corner
figures did not move, and a run costs 13 CPU-seconds instead of 28. The
first run of the failure model's margins then stopped at 0.8 V, ss and
100 C, where one sample with the assist off was not written even by a 0 V
bitline. Such a cell has a negative margin, which the model needs as a
figure, so the search now goes on below ground, down to a third of the
supply (``model_margins``).

21. Trim sequence that did not check its first writes
=====================================================

The first cut of the trim bench read the far column twice and checked the
cells at the end, so the first write of each cell, from the inverse into
the checkerboard, was never proven: the inverse written next covered it.
Half of the cells' writes in one direction could have failed unseen. The
bench now also saves ``q - qb`` of every far-column cell 0.5 ns before
each ``clk`` rise and checks each against the sequence, so every cell is
seen to flip three times, at its own write cycles (``trim``, ss_cold at
-40 and 100 C, 48 flips at each).

22. A cosimulation in which no time passed
==========================================

The first run of the March C- sequencer in ngspice through ``d_cosim``
never saw a clock edge and gave no error. An Icarus top level without a
``timescale`` runs in units of 1 s under ``d_cosim``, so no Verilog time
passed between the analog steps. The cosimulation wrapper now sets
``timescale 1ns / 1ps`` (``make cosim``, tt). The same run used 1.6 cores
until the deck set ``num_threads=1``.

23. Simulator tolerance in the write cycle
==========================================

At ss_cold the slice's write-cycle edges moved by up to 170 ps between
``reltol=1e-3``, the project's setting, and ``reltol=1e-4``, while the read
edges moved by 10 to 20 ps (``slice_far``, ss_cold, code 11, two runs).
The far cell's flip time fell from 0.157 to 0.106 ns. No row is set on the
flip time, so the setting stays, and ``flip_ns`` is read as good to about
50 ps.

24. A disturbance that was the column supply
============================================

The first measurement of the unselected cells during a read found their 1
nodes 13 mV low, which looked like a disturbance from the bitline step.
Every read pulls ``vddc15`` down by about 11 mV as the low bitline falls,
and the 1 nodes follow their supply. A 1 node is now measured against its
own column supply, and the largest move is 2.7 mV (``slice_overshoot``,
five corners).

25. A sign-off longer than its half hour
========================================

With the model, the trim and the sequencer added, ``.ci/run`` took 2069 s
and then, with the failure model held to two workers, 1916 s on 8 cores,
against 30 minutes. The whole-array checkerboard, a single run of 64
cycles, took 27 to 28 minutes while the other runs shared the machine, and
the faults ran only after it. The checkerboard now runs as two halves at
once, the checkerboard from cells that hold its inverse and the inverse
from cells that hold the checkerboard, so that every write still flips its
cell. ``signoff sim`` of the two halves at tt took 10.6 minutes and 21
CPU-minutes, about the CPU time of the single run.

26. Standby current of the tap ladder
=====================================

With the clock stopped, ``assist_ref`` drew 9.0 uA at ff_hot, half of the
macro's standby current, because the ladder is on at all times. The trim
inverters and the disable pull-up also had PMOS devices of L = 0.15 that
sit off under full bias, at about 75 nA each at ff_hot, and the pull-up's
leakage flows into the selected tap. The ladder is now 18 units of
res_high_po of 0.35 x 45 um, about 3.6 times the old resistance with the
same ratios, and those PMOS devices have L = 0.25. The block draws 2.61 uA
at ff_hot and 2.19 uA at tt in standby, and 0.43 nA at ff_hot in sleep
(``unit_assist_ref``, schematic). A transient at ``reltol=1e-3`` does not
resolve currents below about 0.1 nA, so the sleep figure is read as an
upper bound. The footer's drop fell with the current, so every code's
``vddc`` level moved 1.4 to 3.6 mV lower (``make vddc-table``), with the
steps unchanged.

27. Tap settling after a code step
==================================

The longer ladder settles more slowly into the 2 pF of ``vtap``
decoupling, which cannot shrink because it holds the clamp gates' kick.
The slowest step, from code 01 to code 00, has a time constant of 258 ns at
ss_cold and at fs_hot, and it reaches 2 mV of the new level in 0.98 us
(``unit_assist_ref``, schematic). The sequencer's old wait of 32 cycles
would have left about 7 mV of the previous code. It now waits 65 cycles
(1.3 us at 50 MHz), five time constants, after which the tap is within
0.6 mV at every corner. The reset case of ``march_bench`` moved from 150 to
216 cycles into its trim to stay in the second code. After wake the tap
starts from ``vdd`` and needs 1.52 us at ss_cold and 1.58 us at fs_hot
(code 00) to come within 2 mV of its level, which is longer than the wait
between codes. The kick of the clamp gates is about the same as before,
and ``vddc`` settling at the wordline moved from 30.4 to 30.9 mV
(``slice_far``, fs_hot, code 01).

28. A column supply that leaked away in sleep
=============================================

With the keeper off and the header lengthened, a floating ``vddc`` fell by
22 mV in the 300 ns after the entry window at fs_hot, code 01, against a
10 mV hold. The cells' pull-ups, at 0.42/0.2 um, leak about 0.6 nA each
there, three to four times what the table of wide devices gives for their
length, because of their narrow-width threshold, and 16 of them drain the
117 fF column at about 80 mV/us. A wide device cannot make this up at every
corner: a header short enough to balance fs_hot pushed ``vddc`` up at
ff_hot and took the array's sleep current past 0.1 uA. The header therefore
carries 16 off copies of the cell pull-up from ``vdd`` to ``vddc``, gates
on ``vdd``, which leak in what the pull-ups leak out.

The first version of this note claimed that the copies also set the level
of a long sleep, near ``vdd``/2. They do not. They balance the cells'
PMOS leakage only, and the cells' off pull-downs leak ``vddc`` to ground as
well. At the fast-n, slow-p corner the NMOS leakage wins, and the operating
point of one column in sleep was 85 mV at sf_hot, with every cell at the
metastable point, so a sleep of some microseconds would lose the data. The
levels at the other corners (tt 516, ss_cold 433, ff_hot 929 and fs_hot
812 mV) looked safe, but those at tt and ss_cold were set by the
simulator's gmin of 1e-12 S across the 50 or so junctions on ``vddc``,
which at 25 C and below outweighs every device. At ss_cold that level gave
a hold SNM of about 50 mV.

The header now has a floor: seven off low-threshold NMOS of 0.42/0.15 from
``vdd``, gates and sources on a floor node, that leak in what the
pull-downs leak out, and an NMOS switch on ``slp`` that joins the floor
node to ``vddc`` only in sleep. Regular-threshold copies would sit with
their source at ``vddc`` and lose about a decade to the body effect (16
copies of 0.84/0.15 stopped at 0.26 V at sf_hot). Tied straight to ``vddc``
the floor devices added about 4 fF and moved the core's write collapse at
ss_cold to 1.11 ns, past its 1.1 ns row, so the switch keeps them off the
column outside sleep. The retention bench finds the long-sleep level at
``gmin`` = 1e-15 S, so that the devices set it. The levels and margins
after the change are in the table below (``retention_snm``, extracted
header, code 11, entry window of 50 ns, the longest delay of ``slp_late``
over the corners).

=========  ================  ===============  =============  ================
Corner     Short sleep (mV)  Long sleep (mV)  Hold SNM (mV)  Column (nA)
=========  ================  ===============  =============  ================
tt         724               789              307            1.9
ss_cold    907               585              190            16.9
ff_hot     521               943              182            5.9 (5.3, 01)
sf_hot     616               542              201            9.2
fs_hot     498               814              97             12.5
=========  ================  ===============  =============  ================

The keeper was off during the entry window, so the clamp did not stop at
its write level. It kept closing in weak inversion, and the level lay 150
to 250 mV below the write level of the same code, lower for a longer
window. At fs_hot, code 11, with the 50 ns window of the first sleep
control, ``vddc`` ended at 498 mV, where the hold SNM was 97 mV. With the
window cut to about 20 ns (note 31) it was still 540 mV and the mismatch
row gave 64 mV at mean minus 3 sigma. The header's ``slp`` pin is now
driven from the ladder's late sleep net, so the keeper stays on through
the window and the clamp stops at its write level, as in a write, and the
floor joins the column only when the window ends. At fs_hot, code 11, the
level after the window rose to 780 mV and the retention SNM to 261 mV, and
the smallest figure is now the long-sleep level at ss_cold (``retention_snm``,
extracted header, run on 2026-12-25).

The column supply also rose by 14 to 51 mV in the first retention
interval of ``slice_far``, which note 31 records with its fix.

The low-threshold floor devices were then taken out, because the macro is
built of ``nfet_01v8`` and ``pfet_01v8`` alone, and the seven copies are
now plain ``nfet_01v8`` of the same size, drawn without the low-threshold
implant. They lose the decade to the body effect that the low-threshold
devices made up: a long sleep at sf_hot settles at 126 mV, where the
retention SNM is 11 mV against 100 mV, while the other corners keep 191 mV
or more (``retention_snm``, extracted header, run on 2026-12-25). This is
the third attempt at the long-sleep level at sf_hot, after the pull-up
copies alone (85 mV) and the low-threshold copies (542 mV), and the row
stands in ``signoff/pending`` with this figure. The sleeps of the slice,
100 ns after a 45 ns entry, keep every cell at every corner, so the fault
is in a sleep of microseconds or more at the fast-n, slow-p corner and
high temperature.

29. Supply current of a sleep entered with the inputs high
===========================================================

The first whole-macro run with a sleep after the state in which every
flip-flop holds 0 with 1 at its input (``far_corner``, ff_hot) drew 500 uA
from the periphery's strap in sleep, and ``vddp`` stayed at 1.05 V instead
of falling to ground. Each data, address and write-enable pin drove the
master's transmission gate directly, so an input held high forward-biased
the pass PMOS's drain into the gated n-well and fed ``vddp`` through the
master's feedback devices against the switch's pull-down. The flip-flop now
takes its input through an inverter on ``vddp``, so every pin sees gates
alone and may be held at any level in sleep.

30. A standby window that caught the tap settling
=================================================

The first tail of ``far_corner`` measured the second register state after
a sleep and a wake. Its ladder current was 18.4 uA at ff_hot against
9.1 uA before the sleep, because the tap had been held at ``vdd`` in sleep
and the 2 pF of decoupling was still discharging through the ladder, which
takes microseconds. Both standby windows now come before any sleep, and
the two sleeps follow.

31. Column supply moving after the sleep entry window
=====================================================

On the slice at code 11 the column supply rose by 52 mV at sf_hot and
41 mV at fs_hot during the first retention interval, against 10 mV. The
ladder's late sleep signal rose 40 to 50 ns after ``sleep``, and the tap
then took another 60 to 80 ns to reach ``vdd`` through the 0.84/0.25
pull-up, so the clamps were still letting go of ``vddc`` while the
interval ran. The late sleep now rises about 20 ns after ``sleep`` (a
4/2.5 MOS capacitor in place of 5/5), and the pull-up is 4.2/0.25, which
lifts the tap within 10 ns and leaks 0.05 nA at ff_hot when off. The
drift fell to 0.3 mV at sf_hot and 0.06 mV at ss_cold (``slice_far``,
code 11, extracted core, schematic periphery).

32. A clocked-inverter slave that slowed the register
=====================================================

The input inverter that keeps the gated well's junctions off the data pins
inverts the data, and the first flip-flop restored the polarity with a
clocked inverter in place of the slave's transmission gate. Its pull-up
opened only when ``ckn`` fell, one stage after ``clk``, and lost the head
start that the gate's NMOS gives a rising slave node. The clock to a
falling output grew from 0.449 to 0.549 ns and the setup from -26 to 150 ps
(``unit_inreg``, ss_cold, schematic). A third inverter in the master now
restores the polarity on the setup path and the slave keeps its
transmission gate, which gives 0.456 ns and 111 ps.

33. A write enable complement that rose into the window
=======================================================

With a 0.25 um PMOS, ``we_qn`` rose late in a read after a write, and the
margin from the settled ``we_qn`` and ``wr_n`` to the window opening fell
from 0.270 to 0.065 ns (``gate_margin_ns`` of ``unit_ctrl``, ss_cold,
schematic). A ``we_qn`` still low when ``win_n`` falls lets ``wen_pre``
pulse, which would turn the write drivers on in a read. The PMOS is now
2.31/0.18 um, with the drive of the former 0.15 um device, and the margin
is 0.276 ns.

34. A later wordline in the assisted write
==========================================

At 0.2 um the ``wd2`` PMOS delayed the wordline of an assisted write by
0.165 ns at ss_cold (``unit_ctrl``, schematic), because its higher
threshold moves the inverter's switching point down the slow ``wd1`` ramp.
A longer ``wd2`` NMOS, tried to raise that point, made it later. At
1.0/0.18 um the wordline comes 0.118 ns later (3.64 against 3.52 ns after
``clk``), which only adds to the collapse time, and the PMOS leaks about
5 nA at ff_hot against 76 nA before.

35. Read edges that move from cycle to cycle
============================================

After the standby cut the interlock slack at ss_cold fell from 0.173 to
0.138 ns (``far_corner``), although no device from ``clk`` to the far
wordline had changed. A copy of the run that also saved the inner nodes
showed ``tap_wl`` of the unchanged chain moving by up to 66 ps between
reads of the same row, in the old design and the new alike, while the mean
``wl_ok`` rise over the six reads moved by 4 ps (1.800 to 1.804 ns after
``clk``). The slack is the smallest over the reads, so it carries about
30 ps of scatter from the simulator's tolerance (note 23). A change on the
read path is judged by the mean of the read edges, and the row by its
limit.

36. A retention level set by a balance of leakages
==================================================

In sleep each column supply was held by 16 off copies of the cell pull-up
and 7 off NMOS copies behind a switch, which only balance leakages and have
no restoring gain. At sf_hot the cells' off pull-downs won, and the long
sleep settled at 126 mV with a hold SNM of 11 mV (``retention_snm``); on the
slice ``vddc15`` fell from 1.035 V after entry to 0.215 V after 500 us. The
copies and the floor are gone. Two 0.42/3.95 PMOS in series, connected as
one diode from ``vdd`` and joined to ``vddc`` by an NMOS switch on the late
sleep net, now set the level, whose current rises steeply as ``vddc``
falls. The long-sleep level is 849 to 1251 mV over the corners and the
retention SNM 229 mV or more (``retention_snm``, extracted header), and the
header's area fell from 55.7 to 50.8 um2.

37. A retention diode that tracks vdd
=====================================

A diode from ``vdd`` sits a fixed drop below it, so the highest supply,
ff_hot at 1.98 V, gets the highest level and the most leakage. A single
0.42/0.15 diode settled at 1.83 V there and drew 8.7 nA a column. An NMOS
follower gated by the sleep net gave 1.31 V at ff_hot but only 0.91 V at
fs_hot, where its slow NMOS must carry the cells' 10 nA. Two long PMOS in
series settle at 1.234 V and 5.76 nA at ff_hot. Near moderate inversion, as
at the hot corners, a tenfold change of leakage moves their level by 160 to
170 mV, against about 60 mV at ss_cold.

38. One column's sleep current at fs_hot
========================================

At fs_hot the column draws 10.0 nA at its 849 mV level, against the 6.25 nA
share of the array's sleep budget (``column_sleep_current``, extracted
header). The bitcell's 0.42/0.2 pull-ups leak 0.47 nA each at fs_hot with
``vddc`` at 0.4 V, 0.60 nA at 0.8 V and 0.93 nA at 1.6 V (device run,
schematic), so no level that keeps the data brings 16 of them under
6.25 nA. Three retention devices were tried: one 0.42/0.15 diode (14.3 nA
a column at fs_hot), an NMOS follower on the sleep net (0.91 V at fs_hot,
where it must still carry the cells' 10 nA) and two 0.42/3.95 diodes in
series (10.0 nA). A 0.42/0.25 pull-up would leak 0.17 nA at 0.8 V, about 2.7 nA a
column, but it changes the drawn bitcell and every margin of the array, so
the row stands in ``signoff/pending`` with its best figure. The whole
macro's sleep current, which the column share is derived from, holds its
limit at fs_hot.

39. The real sleep control lowers the short-sleep level
=======================================================

The retention bench drove the late sleep net as an ideal edge. With the
macro's own ``sleepctl`` in the bench the late net rises over about 7 ns,
the keeper lets go while the tap is still low, and at fs_hot, code 11, the
level after entry fell from 780 to 724 mV and the retention SNM from 256 to
229 mV. The smallest SNM is therefore at fs_hot, where the mismatch row now
runs.

40. Retention diode too close to the cell edge
==============================================

The first drawing of the retention diode put its diffusion 0.175 um from
the header's edge, inside the 0.18 um well enclosure that Magic checks on
the cell alone, and its poly contact 0.23 um from the p diffusion, where
0.235 um is needed. The fingers are now 3.95 um long and the upper finger
sits 20 nm higher.

41. A failure model that stopped on a written cell
==================================================

The failure model used the signed-off write trip search, which fails a
trial in which the cell flips with its bitline at ``vdd``. At ss and 100 C
one sample at 1.62 V, code 01, flipped at every level, so the model gave no
lowest supply. In the model such a cell is written, because every access
writes its whole row, and it now counts as a passing write with ``vdd`` as
its margin. A cell lost before the wordline counts as a hold failure. The
signed-off ``write_trip`` bench still fails both.

42. A trim whose first code started on an unsettled tap
=======================================================

The sequencer waited 65 cycles before every trim code. That covers a step
between neighbouring codes, but after wake or power-up the tap starts at
``vdd`` and needs up to 1.59 us (fs_hot) to come within 2 mV of code 00.
The first code of a trim now waits 100 cycles (2.0 us at 50 MHz), and
``march_bench`` counts the reads under each code before its first write.

43. Standby windows that averaged the integrator's ringing
==========================================================

With the trapezoidal rule the strap currents of ``far_corner`` rang after
every edge, by up to 60 uA in the periphery strap and 20 uA in the core
strap about a mean of tens of nanoamperes, and the 10 ns standby windows
averaged the ringing: the core read -0.024 uA at tt and the periphery
-0.47 uA. The deck now runs with Gear's second-order method, which damps
it; in the same windows the parts then vary by less than 0.01 uA. The read
figures at tt moved by 8 ps (access 2.569 to 2.561 ns) and the write enable
gap by 28 ps. The standby windows also ended on the next clock edge and
now end 1 ns before it.

44. A sleep operating point that would not converge
===================================================

The first settled-sleep run started a second transient of ``far_corner``
from its operating point with ``sleep`` high. With the periphery's supply
at ground every gated node hangs on subthreshold conductances, and the
operating point fell into gmin stepping that had not finished after 8 CPU
minutes. The run now starts from the ordinary operating point, raises
``sleep`` at 1 ns and runs for 20 us with steps of up to 1 us, since
nothing switches after the entry, and the current is averaged over the
last 5 us. A column supply still rising towards its level there only adds
to the current, so the figure is an upper bound.

45. A clock edge that started an access in the sleep entry
==========================================================

With ``sleep`` rising 2 ns before a ``clk`` rise and a write on the inputs,
the slice at sf_hot captured the write while ``vddp`` collapsed, raised the
far wordline to 1.12 V and flipped cell (15, 15). The first clock stage of
``ctrl`` and of ``inreg`` is now a NAND2 with the always-on ``slp_n``, so no
stage was added to the read path, and a new always-on ``vddp_off`` holds the
16 wordlines, ``wen`` and ``sae_i`` low from the ``sleep`` rise until
``vddp`` is back. The ``clk`` pin reaches the gate 50 to 60 ps sooner than
``sleep`` reaches ``slp_n``, so a ``clk`` rise 20 ps before ``sleep`` still
passes and one at the same instant leaves a runt of up to 110 mV at the hot
corners. The datasheet therefore asks for a lead of 0.1 ns, which
``slice_sleep`` tests with a blocked write at every corner.

46. Output latches that woke with dout high
===========================================

At wake the output latch came up with ``dout`` high, because ``qb`` carries
the output buffer's gate and rises more slowly than ``q`` while ``vddp``
ramps. ``vddp_off`` now also holds ``q`` low and clamps ``dout`` until
``vddp`` is back, so ``dout`` stays below 25 mV from wake until the first
read at every corner (``slice_sleep``). The first read after each wake reads
the row whose far cell holds 1, so the wake time is taken on an edge that
the read itself drives.

47. A long sleep from an operating point that lost the data
===========================================================

The long sleep of ``slice_sleep`` starts from the operating point with
``sleep`` high. Given as ``.nodeset``, the cells went through dynamic gmin
stepping to their metastable point (q = qb = 0.22 V at ss_cold); given as
``.ic`` on both nodes, the high node was forced to 1.5 V and dragged
``vddc`` up through the pull-ups. The bench now holds only the low node of
each cell at 0, so the high node and ``vddc`` settle at the long-sleep
level.

48. A fault patch that stopped applying
=======================================

The wordline holds were first appended at the end of ``rowdec``, which broke
the context of ``rowdec_driver_slip.patch``, so the planted fault would not
have applied. The block now sits ahead of the drivers.

49. A short-sleep level that rises
==================================

With the retention diode the column supply no longer stays where the clamps
leave it at entry: it rises towards the long-sleep level, by 55 mV in the
100 ns interval at ff_hot and 14.7 mV at fs_hot (``slice_far`` before the
sleep moved to ``slice_sleep``, code 11), against a row that allowed 10 mV
either way. A rise only adds hold margin, and the retention SNM is taken at
the lower of the level after entry and the long-sleep level, so the row
``retention_level_held`` now holds the fall below the level at the start
of the interval, and the bench still prints the drift either way. The
long-sleep level is held by its own row, ``long_sleep_level_held``.

50. A sign-off over its budget
==============================

The sign-off took 210 CPU-minutes in the clean-clone run of the release
before and 278 in a second one, over the 170 CPU-minutes and 25 minutes of
the budget, with seven whole-macro runs at once holding 19.2 GB. The
changes and their effect on the runs that cost most are below, each the
sum of the wall times of a bench's single-threaded runs (the two halves of
the checkerboard counted apart); "before" gives the second run's figures,
"after" the CI run's.

===============  =====  ===========  ==========  ===============================================
Bench            Runs   Before, min  After, min  Change
===============  =====  ===========  ==========  ===============================================
far_corner       6      68           43          KLU; standby windows and a settled sleep run in
                                                 place of two sleeps after entry
slice_far        25     52           18          KLU; the sleep moved to ``slice_sleep``
slice_sleep      10     none         7           new
trim             2      47           7           KLU; 64 cycles a code in place of 80
checkerboard     2      40           14          KLU
model_bitline    5      16           6           KLU, and the shorter ``slice_far`` it runs
model_vmin       1      11           12          KLU; its search now classes every sample
===============  =====  ===========  ==========  ===============================================

KLU takes a whole-macro transient in about half the CPU time of the
default solver and a slice transient in two thirds, with the same figures
to every printed digit (``far_corner`` at tt and ``slice_far`` at
ss_cold, each run both ways). The whole sign-off then took 155.7
CPU-minutes and 1411 s on 8 cores. The largest run held 2.48 GB, so 2.72 GB
is reserved a run and eight runs share the machine.

51. Wire estimates that the drawn periphery did not meet
=========================================================

Drawing the periphery showed how far the schematics' wire estimates were
from the drawn wires. The input register's clock net carries 149 fF where
15 fF was assumed, the sense amplifier's latch nodes 6.7 fF where 0.5 fF
was assumed, a timing-chain node of the control block 0.8 fF on a minimum
inverter (59 ps a stage at ss_cold against 42 ps), and the top level's
``wl_ok`` line from the detector on the east edge back to the control
block 32 fF where 8 fF was assumed. Each leaf's own row held on its
extracted layout except the register's clock-to-output time (0.867 ns at
ss_cold against 0.5 ns), but the read path of the whole macro slipped:
``far_corner`` at ss_cold on the extracted leaves (first cut, before the
retune below) put the far wordline at 2.21 ns after ``clk`` against 1.51
ns, ``wl_ok`` 0.58 ns behind the external ``sae`` and the access at 3.88
ns, so the interlock and sense-enable-lag rows failed. The estimates are
gone from the schematics, each drawn leaf is simulated from its extraction
and the top level's loads come from the extraction of the whole macro.

52. A tap time-constant row that the extraction missed by 0.4 %
================================================================

The drawn tap ladder was first given a row on its time constant, at most
260 ns, five of which make the trim sequencer's 1.3 us wait. The extracted
ladder gave 261.1 ns at ss_cold, because the decoupling's gate fringe and
35 fF of wiring on ``vtap`` are seen only by the extraction. The row was
not widened. The ladder's configuration now holds the requirement that the
wait stands for, the tap within 2 mV of its code 1.3 us after a step
(``unit_assist_ref.tap_step_mv``), which the extracted ladder meets with
0.60 mV at ss_cold (``signoff run signoff/assist_ref.toml``). The time
constant is still printed by its own bench.

53. Schematic slips that a drawn block no longer simulates
============================================================

Two planted faults changed a schematic only: a copy slip in the detector's
row 14 input and a decimal slip in the length of row 15's wordline driver.
With every leaf drawn, the macro's benches simulate the extracted layout,
so a slip in a schematic alone no longer reaches a simulation; it makes the
schematic disagree with the layout. Both faults now sit in their leaf's own
configuration and are caught by its LVS, and a new fault, the sense
amplifier's bitline pins labelled the wrong way round in the layout,
fails the LVS of ``sense``.

54. Nets merged where two drops met
===================================

Three shorts of the first drawn leaves came from met2 drops of different
nets that met between their tracks: ``addr_q1`` with ``addr_n0`` in the row
decoder's predecoder channel, ``ck`` with ``win`` in the control block, and
the register's clock with ``vss`` where the clock buffer's last PMOS finger
lay outside its n-well and Magic read it as a substrate tap. DRC saw none
of them, because the shapes merged; LVS did. The decoder and control
scripts now refuse any pair of drops that would meet, and the register's
well and rails end past its last column.

55. Systematic offset from unequal latch wiring
================================================

The first drawn sense amplifier showed -4.6 mV of offset with no mismatch
(``sense_offset`` at ss_cold on a scratch copy of ``signoff/sense.toml``),
because ``la`` and ``lb`` were wired unequally; the offset moves about
25 mV per femtofarad of imbalance on those nodes. Reordering the hop tracks
(``ia``, ``la``, ``lb``, ``ib``) and mirroring a ``vss`` strap down to the
lower latch row brought it within 1.1 mV at tt, ss_cold and ff_hot.

56. Via pads that could not stand at the pin pitch
===================================================

The top level lands its met3 and met4 on the leaves' met2 pins, which sit
0.43 to 0.46 um apart. A lone met3 pad must have 0.24 um2 (m3.6), so it is
0.38 x 0.64 um, and two such pads on neighbouring pins clash unless their
landings are at least 1.0 um apart in height. Close pins now drop to
landing levels 1.0 um apart, or jog sideways below the leaf, and where a
short segment joins two pads of one net the gap between them is filled, to
avoid the notch narrower than the spacing that KLayout flagged. The
assembly script checks its own wires and pads for spacing before it
writes the GDS, and picks each landing from a short fixed list of offsets.

57. Wire loads computed from the drawing against the extraction
================================================================

The top level's wire loads were first computed from the drawn shapes: area
over the metal below and perimeter to substrate at Magic's rules. Magic's
extraction of the whole macro, less what the leaves' own extractions hold,
gave 1.5 to 4 times as much on the long lines (``sae_i`` 19.5 against 4.7
fF, ``wl_ok`` 31.6 against 21.2 fF, ``addr0`` 25.9 against 11.0 fF),
mostly the sidewall coupling of parallel tracks that the computation
leaves out. One ``far_corner`` run at ss_cold with each set, on the same
leaves, gave an access of 3.883 and 3.974 ns, an interlock slack of -0.585
and -0.648 ns and a ``sae`` lag of 0.953 and 1.026 ns, in the same CPU time.
The extracted loads are used: they include the coupling and are the more
pessimistic.

58. A read path that fell behind sae
====================================

On the extracted leaves the read wordline came 0.7 ns later at ss_cold and
``wl_ok`` 0.58 ns behind the external ``sae`` (note 51). Four changes
brought it back, each measured with ``slice_far`` at ss_cold on the
extracted leaves. The detector's output PMOS, the address complements, the
``wlen`` gate and chain stages 13 and 14 were widened for their drawn
loads, which moved the far wordline about 0.2 ns earlier. The timing chain
lost six stages ahead of ``tap_set``, because the redrawn register settles
0.48 ns after ``clk`` at ss_cold where the chain was sized for a slower
one; ``unit_ctrl`` keeps the address, window and write-enable margins
positive at ss_cold, tt and ff_hot (0.017 ns at ff_hot for ``tap_wl``
after ``wr_n``, the smallest). ``sae_i`` no longer waits behind a NAND4 of
``sae``, ``wl_ok``, ``win`` and ``we_qn``: the three slow terms form
``okd`` ahead of ``sae``, and ``sae`` passes three NAND2 in parallel and a
larger last stage. The slack was then 0.32 ns at ss_cold, but the lag of
``sae_i`` behind ``sae`` stayed 0.31 ns there against 0.25 ns, because
``okd`` follows ``wl_ok`` by about 0.5 ns on the long, slow ``wl_ok`` edge.
``sae`` now rises 2.6 ns after ``clk`` in place of 2.0 ns, which the
specification leaves to the design; ``slice_far`` then gives a slack of
0.42 ns and a lag of 0.19 ns at ss_cold, and 0.58 ns and 0.14 ns at ss
and 100 C. The access at ss_cold is 3.67 ns, over the 3.5 ns stretch and
inside the 5 ns limit.

59. Power over its limit on the drawn macro
===========================================

With every leaf drawn, ``power`` at tt gave 0.714 mW against the 0.5 mW
limit, where the design with a schematic periphery and estimated wire
loads drew 0.460 mW. A run of the same deck with the periphery's supply
split by block (a scratch copy of the top level, extracted leaves) put
0.218 mW in the core, 0.226 mW in the input register, 0.128 mW in the
control block, 0.089 mW in the sense amplifiers, 0.021 mW in the decoder,
0.015 mW in the detector and 0.013 mW in the sleep control. Three attempts
on the extracted netlist, each a copy of that run with devices resized,
moved it little: the register's row clock stages and clock NAND at half
width gave 0.694 mW, and with the last stages of ``wen``, ``pch_n`` and
``sae_i`` also at two thirds 0.690 mW, and with the sense amplifiers'
output buffers also at half 0.689 mW. The power is in the drawn wiring
and the gates that every cycle switches, not in oversized drivers. The row
stands in ``signoff/pending`` with its best figure of the committed design.
Meeting it needs a change of architecture: a read wordline that ends once
the amplifiers have resolved, so that a read swings its bitlines by a few
hundred millivolts, and a clock to the sixteen data flip-flops in writes
only.

60. Operating points that took half of each whole-macro run
===========================================================

The sign-off of the drawn macro took 207.8 CPU-minutes against 200, and
``far_corner`` alone 54 of them. ngspice's own accounting of one
``far_corner`` run at tt (a scratch copy of the CI run's deck, one
thread) gave 594 s, of which about 140 s went to the operating point of
the first transient and about 170 s to that of the sleep transient: direct
Newton fails on the 20,671 equations of the macro with its extracted
leaves, and dynamic gmin stepping then refactors the matrix at every step.
The slice's operating point takes 1 to 5 s, so only the whole-macro decks
pay it. Two other causes were ruled out first: lumping the extracted
coupling capacitors to ground left a ``slice_far`` run at 69 s against
74 s, and the netlist's expansion takes 3 s under the kit's compatibility
mode, which the sign-off's start-up file sets.

The fix is ngspice's operating point by transient (``optran``), with
direct Newton, gmin and source stepping off: a transient from the
``.ic`` states with every source at its starting value. With 10 ns steps
for 3 us it took about 20 s. Its point matched gmin stepping's where the
circuit has one DC state (the assist reference at tt within 0.1 uV); where
it has several, it left the flip-flops and the output latches at rails,
where gmin stepping had left some at mid-levels and the column supplies
at 1.607 V under cells held at 1.5 V. With 100 ns steps for 10 us half of
the 224 unwritten cells lost their state at ff_hot (``disturbed_bits`` =
115), so the steps are 10 ns; with 10 ns and with 20 ns steps every cell
kept its ``.ic`` state at all six corners (scratch runs of the CI decks).

From the new start, the sleep current at ss and 100 C read -16 pA in the
ladder's strap over 15 to 20 us: the tap decoupling was still
discharging, and the core current still falling 0.4 nA a microsecond from
either start. Over 30 to 40 us both starts agree (core 8.92 against
8.81 nA, ladder +43 against +50 pA), so the sleep transient now runs 40 us
and averages its last 10 us. The macro's pin capacitance bench keeps gmin
stepping: its flat netlist runs on the Sparse solver, where the
transient was slower than gmin stepping.

A copy of the CI run's ``far_corner`` deck at tt and at ss_cold with the
new operating point gave the same access time (3.28825 and 3.6825 ns),
interlock slack and bitline differential, a column supply at the wordline
8 and 3 mV lower, a tap low point 12 and 5 mV lower and a standby current
1.1 and 0.3% lower; the write figures move because the first write now
starts with the column supplies at ``vdd`` rather than at 1.607 V.
``power`` at tt gave 0.7151 against 0.7143 mW, and ``checkerboard`` at tt
the same access time (3.2937 ns) and no disturbed cell. The six
``far_corner`` runs of the committed deck (``signoff sim``, six at once)
took 355 to 380 s each and met every row; the CI run's had taken 54.2
minutes in all, eight runs at once.

The write trip search had a cost of its own: without a fourth argument,
ngspice held every step of its 16 ns trials to the 10 ps output step. At
most 50 ps a step, each trial of copies of four CI decks (ss_cold, ff_hot,
fs_hot, one ss_cold sample) came out the same, and ``held``, the smallest
``q - qb`` before the wordline, moved by at most 59 mV against its
threshold of a quarter of the supply. ``signoff sim`` of ``write_trip``
then gave all 25 margins of the CI run unchanged in 158 s of runs against
511 s, and of ``model_vmin`` the same ``margins.csv`` for its 32 samples
in 12.2 against 25.1 CPU-minutes.

61. Implant that stopped at the sense amplifier's sides
=======================================================

The latch rows of the sense amplifier end in shorted dummies whose
diffusion runs onto the cell's sides to meet the mirrored neighbour's. The
nsdm over them stopped at the sides, so the kit's rule nsd.5a (nsdm
0.125 um past n+ diffusion) failed on both sides of both rows: four
places in the leaf and four at the two ends of the macro's row of 16. The
sign-off's DRC passed, because the kit's KLayout deck installed here has
no nsd.5a and Magic derives the implants from the device types.

The fix is one nsdm box over the latch rows from 0.125 um left of the cell
to 0.125 um right of it. The cell draws its 4.92 um pitch on prBoundary
(235/4), and ``layout/macro.py`` places a leaf by that box where it has
one. An XOR of the layouts before and after the fix, run here, held only
the new nsdm strips, and the sense netlist extracted by ``signoff extract``
was the same before and after, so no bench was rerun. ``make
rule-checks`` now checks nsd.5a and psd.5a on every leaf and the macro;
on the layouts before the fix it found the eight places, and in the
clean-clone CI run of commit ee9d1ec it found none.

62. Power strap at the sequencer's pin edge
===========================================

The sequencer's flow ran with the platform's 1 um margin between core and
die. The last met4 power strap lies 95 um from the core's left edge, ends
0.57 um past the core's right edge, and so came within 0.8 um of the
die's edge. Its via stack down to met1 has met3 pads there, and the met3
pins on the right edge run 1 um in from it. The detailed router met four
met3 spacing errors between those pads and the pins ``dout[1]``,
``dout[3]``, ``fail_bit[1]`` and ``trim_no_guard``, and took 31 passes and
354 s of its 430 s of wall time to clear them, on an idle machine, with
its 2 threads. The bench's time-out is 10 minutes. The project's CI run of
commit 7be904b, with the sign-off's other runs beside the flow, ended
SIGNOFF FAIL on the spec check of ``sram16x16``; the part of its log on
record names no ``march_flow`` among the commands whose figures were
taken, where the clean-clone run of commit ee9d1ec did.

The fix is a 3 um margin (``CORE_MARGIN`` in ``flow/march/config.mk``):
the strap now ends 2.9 um from the die's edge. In a run of the flow
outside CI on 2026-12-27 the die grew from 97.9 to 101.9 um a side with
the same 561 cells, the router reached zero errors at its third pass, and
the flow took 152 s of wall time and 204 CPU-seconds, against 430 s and
763 CPU-seconds before. The worst setup and hold slacks came out 11.23 and
0.144 ns, against 11.24 and 0.147 ns.
