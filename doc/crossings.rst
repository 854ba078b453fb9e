.. ===========================================================================
.. crossings.rst  block benches at the corner crossings
.. ===========================================================================

==========================
sram16x16 corner crossings
==========================

1. Crossings
============

The locked corners pair slow devices with the low supply, the cold end and
high resistance and capacitance, and fast devices with the high supply, the
hot end and low resistance and capacitance. The specification's ranges
(1.62 to 1.98 V, -40 to 100 C) also allow the five crossings below, which
are defined in ``benches/crossings/crossings.toml``. Each block's shortest
bench was run once at each crossing and at the nearest locked corners
``tt``, ``ss_cold`` and ``ff_hot``, without mismatch.

The crossings and the locked corner that each is compared with are listed
below.

============  =======  =====  ====  =========  ==============
Corner        Process  vdd    Temp  Res, cap   Nearest locked
                       V      C
============  =======  =====  ====  =========  ==============
ss_cold_high  ss       1.98   -40   high       ss_cold
ss_rc_low     ss       1.62   -40   low        ss_cold
ff_hot_low    ff       1.62   100   low        ff_hot
ff_cold_high  ff       1.98   -40   low        ff_hot
ff_rc_high    ff       1.98   100   high       ff_hot
============  =======  =====  ====  =========  ==============

In the kit's combined models the res and cap settings select the resistor
models and the parameters of the capacitor devices. In this macro only the
res_high_po ladder of ``assist_ref`` is such a device. The array's wire R
and C and the estimated wire loads are fixed SPICE elements, and the
transistors carry their junction capacitance in the device corner. At
``ss_rc_low`` and ``ff_rc_high``, ``read_snm``, ``write_trip`` and the unit
benches of ``colio``, ``sense``, ``inreg``, ``ctrl`` and ``rowdec``
therefore repeat the figures of ``ss_cold`` and ``ff_hot`` to the last
printed digit. In ``hold_snm``, ``vddc_table``, ``unit_colhead`` and the
slice the ladder current moves by about a third and the column supply by
2.4 mV or less. The crossing of passives against transistors is exercised
for the ladder alone.

2. Runs
=======

The run started on Fri Dec 25 09:02:46 UTC 2026 (``date``) and ended at
09:18:09. It was started from the project's root with the command below,
under ``/usr/bin/time``::

   make crossings JOBS=2

The target built the GDS of the bitcell and the column header with
``python3 layout/core.py`` and then ran the two commands below::

   signoff sim benches/crossings/crossings.toml read_snm write_trip hold_snm vddc_table \
       unit_colhead unit_colio unit_sense unit_inreg unit_ctrl unit_rowdec \
       --corner ss_cold_high,ff_hot_low,ff_cold_high,ff_rc_high,ss_rc_low,tt,ss_cold,ff_hot \
       --samples 0 --out build/crossings/blocks -j 2
   signoff sim benches/crossings/crossings.toml slice_far --at code=1 \
       --corner ss_cold_high,ff_hot_low,ff_cold_high,ff_rc_high,ss_rc_low,tt,ss_cold,ff_hot \
       --samples 0 --out build/crossings/slice_far -j 2

Both commands exited with status 0. The whole target, with its 88 runs
(11 benches at 8 corners, one run each) and the extraction of the two drawn
cells for each command, took 922 s of wall time and 30.0 CPU-minutes
(1768 s user and 30 s system) on two cores, one ngspice thread a run.

Every figure in this document comes from the schematic periphery
(``assist_ref``, ``colio``, ``sense``, ``inreg``, ``ctrl``, ``rowdec``,
``wlsense``) with the extracted bitcell and column header, as the run logs
print it ("Schematic of assist_ref, colio, sense, inreg, rowdec and 2
more", "Schematic of inreg, ctrl, rowdec, assist_ref, wlsense and 2
more"). The runs are in ``build/crossings/blocks/spec`` and
``build/crossings/slice_far/spec``, one folder per bench and corner.

In this run ``write_trip`` and ``hold_snm`` still carried each column's
n-well as the kit's well diode. They now carry it as a 38 fF capacitor
(design note 17), and the crossings were not run again with that change.

The settings of the runs differ from the rows in three ways.

- ``--samples 0`` leaves out every row that has samples, and signoff
  refuses ``--samples 1``. ``read_snm`` therefore ran once without mismatch,
  and against the 50 mV row, which is the mean minus 3 sigma of 40 samples,
  its figure is a rough check only.
- The slice's only rows without samples are at code 11, so it ran with
  ``--at code=1`` at the default code. The rows that signoff printed for it
  (``checkerboard_far_deep`` and ``unselected_cells_kept_deep``) judged
  code 01 in spite of their names.
- ``hold_snm`` stayed at its own code 11, which its row requires, because a
  shared ``--at code=1`` would have moved it. ``write_trip`` and
  ``unit_colhead`` are at code 01, and ``vddc_table`` prints every code.

3. Bitcell and assist level
===========================

The cell margins are listed below against the rows ``read_snm`` (at least
50 mV, rough without mismatch), ``write_trip_margin`` (at least 250 mV, code
01) and ``hold_snm_assisted`` (at least 150 mV, code 11). The lowest column
supply is that of the ``hold_snm`` write at code 11.

============  ========  ==========  ========  ===========  =======
Corner        Read SNM  Write trip  Hold SNM  Lowest vddc  Verdict
              mV        mV          mV        mV
============  ========  ==========  ========  ===========  =======
tt            404       990         426       991          works
ss_cold       411       670         467       1094         works
ss_cold_high  490       1000        484       1144         works
ss_rc_low     411       670         467       1095         works
ff_hot        361       1200        375       907          works
ff_hot_low    328       1560        337       826          works
ff_cold_high  418       1150        450       1107         works
ff_rc_high    361       1200        375       906          works
============  ========  ==========  ========  ===========  =======

The high supply at the slow corner raises every margin. At ``ff_hot_low``
the read SNM (328 mV) and the hold SNM (337 mV) are the lowest of the run,
against 361 and 375 mV at ``ff_hot``. The read sees the low supply with
fast, hot devices, and the hold sees the lowest column supply of the run
(826 mV). The write trip margin is smallest at ``ss_cold`` and equal at
``ss_rc_low``, so no crossing gives a new worst.

The assist levels of ``vddc_table`` are listed below for every code,
against the sizing rules of the assist (50 mV or more between adjacent
codes, 10 uA or less in the ladder).

============  ====  ====  ====  ====  ==========  ======  =======
Corner        00    01    10    11    Least step  Ladder  Verdict
              mV    mV    mV    mV    mV          uA
============  ====  ====  ====  ====  ==========  ======  =======
tt            1307  1216  1124  1029  90.2        7.46    works
ss_cold       1364  1286  1204  1119  78.2        6.26    works
ss_cold_high  1493  1393  1291  1187  99.5        7.66    works
ss_rc_low     1364  1286  1205  1120  78.2        8.34    works
ff_hot        1232  1131  1029  924   100.4       9.02    works
ff_hot_low    1104  1022  939   854   81.2        7.35    works
ff_cold_high  1453  1354  1252  1148  99.4        9.55    works
ff_rc_high    1231  1131  1028  924   100.5       6.79    works
============  ====  ====  ====  ====  ==========  ======  =======

The resistance corner moves the ladder current (8.34 uA at ``ss_rc_low``
against 6.26 uA at ``ss_cold``, 6.79 uA at ``ff_rc_high`` against 9.02 uA at
``ff_hot``) and leaves the levels within 1 mV, since the taps are ratios of
one ladder. The highest ladder current is 9.55 uA at ``ff_cold_high``.

4. Periphery blocks
===================

The column header bench ``unit_colhead`` prints no pass flag. Its collapse
time, settled level at code 01, restore time, tap dip, keeper current and
idle current of one column are listed below.

============  ======  =====  =======  =======  ======  =====
Corner        Settle  Level  Restore  Tap dip  Keeper  Idle
              ns      mV     ns       mV       uA      nA
============  ======  =====  =======  =======  ======  =====
tt            1.07    1179   0.61     45.9     12.6    0.86
ss_cold       1.13    1263   0.65     28.4     6.0     0.48
ss_cold_high  0.89    1355   0.58     47.0     15.6    0.95
ss_rc_low     1.12    1264   0.65     28.2     6.0     0.64
ff_hot        1.02    1079   0.57     64.8     21.1    10.48
ff_hot_low    1.29    985    0.63     46.3     11.1    7.96
ff_cold_high  0.73    1315   0.49     50.2     19.8    1.23
ff_rc_high    1.04    1077   0.57     65.0     21.1    10.13
============  ======  =====  =======  =======  ======  =====

The slowest collapse is at ``ff_hot_low`` (1.29 ns against 1.02 ns at
``ff_hot``), where ``unit_ctrl`` gives ``wa`` a lead of 2.06 ns over the
far wordline. Whether the collapse is in time is judged in the slice
(section 5).

The column I/O bench ``unit_colio`` prints its ``written`` flag, the write
time (a bitline below 0.1 V after ``wen``), the precharge time and the
residual bitline error, listed below.

============  =======  =====  =========  ========  =======
Corner        written  Write  Precharge  Residual  Verdict
                       ns     ns         mV
============  =======  =====  =========  ========  =======
tt            1        0.360  0.695      0.003     works
ss_cold       1        0.381  1.007      0.000     works
ss_cold_high  1        0.312  0.735      0.000     works
ss_rc_low     1        0.381  1.007      0.000     works
ff_hot        1        0.393  0.548      0.023     works
ff_hot_low    1        0.420  0.657      0.024     works
ff_cold_high  1        0.254  0.581      0.002     works
ff_rc_high    1        0.393  0.548      0.023     works
============  =======  =====  =========  ========  =======

The slowest write is at ``ff_hot_low`` (0.420 ns against 0.393 ns at
``ff_hot``), still within the 1 ns of the sizing rule.

The sense amplifier bench ``unit_sense`` prints its ``held`` flag and the
times listed below, from the ``sae`` rise to ``dout`` at 90 and 20 mV of
input, with the latch and output parts and the kickback on the bitlines.

============  ====  =============  =============  =====  ======  ========  =======
Corner        held  Resolve 90 mV  Resolve 20 mV  Latch  Output  Kickback  Verdict
                    ns             ns             ns     ns      mV
============  ====  =============  =============  =====  ======  ========  =======
tt            1     0.442          0.503          0.129  0.313   17.7      works
ss_cold       1     0.645          0.764          0.155  0.490   19.9      works
ss_cold_high  1     0.414          0.468          0.109  0.306   18.4      works
ss_rc_low     1     0.645          0.764          0.155  0.490   19.9      works
ff_hot        1     0.341          0.385          0.113  0.228   19.3      works
ff_hot_low    1     0.470          0.540          0.155  0.315   17.3      works
ff_cold_high  1     0.303          0.345          0.085  0.217   18.7      works
ff_rc_high    1     0.341          0.385          0.113  0.228   19.3      works
============  ====  =============  =============  =====  ======  ========  =======

The input register bench ``unit_inreg`` prints ``setup_ok`` and ``hold_ok``
for inputs changed 0.3 ns before and after the edge, the clock to output
time and the searched setup and hold times, listed below.

============  ========  =======  ==========  =====  ====  =======
Corner        setup_ok  hold_ok  Clock to q  Setup  Hold  Verdict
                                 ns          ps     ps
============  ========  =======  ==========  =====  ====  =======
tt            1         1        0.305       -43    111   works
ss_cold       1         1        0.449       -26    154   works
ss_cold_high  1         1        0.294       -36    104   works
ss_rc_low     1         1        0.449       -26    154   works
ff_hot        1         1        0.242       -50    94    works
ff_hot_low    1         1        0.320       -54    118   works
ff_cold_high  1         1        0.223       -43    80    works
ff_rc_high    1         1        0.242       -50    94    works
============  ========  =======  ==========  =====  ====  =======

The control bench ``unit_ctrl`` (with ``rowdec`` and ``wlsense`` as its
loads) prints ``order_ok`` and ``quiet_ok``, and the edge gaps listed below:
the ``wa`` rise to the far wordline rise, the far wordline fall to the
``wen`` fall, the ``wen`` fall to the ``pch_n`` fall, the ``wl_ok`` margin
and the ``sae_i`` delay after ``sae``.

============  ========  ========  ========  =========  ============  ============  ===========  =======
Corner        order_ok  quiet_ok  wa to wl  wl to wen  wen to pch_n  wl_ok margin  sae_i delay  Verdict
                                  ns        ns         ns            ns            ns
============  ========  ========  ========  =========  ============  ============  ===========  =======
tt            1         1         1.775     0.358      0.235         0.171         0.128        works
ss_cold       1         1         2.301     0.554      0.350         0.288         0.182        works
ss_cold_high  1         1         1.523     0.384      0.248         0.196         0.122        works
ss_rc_low     1         1         2.301     0.554      0.350         0.288         0.182        works
ff_hot        1         1         1.621     0.268      0.180         0.120         0.110        works
ff_hot_low    1         1         2.057     0.334      0.220         0.142         0.144        works
ff_cold_high  1         1         1.092     0.240      0.163         0.120         0.090        works
ff_rc_high    1         1         1.621     0.268      0.180         0.120         0.110        works
============  ========  ========  ========  =========  ============  ============  ===========  =======

``wen_dis_ok`` was 1 at every corner. ``ff_cold_high`` gives the shortest
assist lead (1.092 ns against 1.621 ns at ``ff_hot``), still above its
0.73 ns collapse in ``unit_colhead``, and the shortest ``wen`` to ``pch_n``
gap (0.163 ns against 0.180 ns).

The row decoder bench ``unit_rowdec`` prints ``decode_ok`` and the times
listed below, from the ``wlen`` rise to the far wordline, through the
predecode and the driver, with the far wordline's 10 to 90% rise, its fall
to 10% after the ``wlen`` fall and the largest glitch on an unselected
row.

============  =========  ======  ======  ======  ====  =====  ======  =======
Corner        decode_ok  Far wl  Decode  Driver  Rise  Off    Glitch  Verdict
                         ns      ns      ns      ps    ns     mV
============  =========  ======  ======  ======  ====  =====  ======  =======
tt            1          0.223   0.097   0.125   89    0.326  0.13    works
ss_cold       1          0.315   0.138   0.178   124   0.485  0.14    works
ss_cold_high  1          0.210   0.093   0.118   83    0.326  0.17    works
ss_rc_low     1          0.315   0.138   0.178   124   0.485  0.14    works
ff_hot        1          0.175   0.076   0.099   76    0.261  0.12    works
ff_hot_low    1          0.231   0.101   0.131   95    0.330  0.10    works
ff_cold_high  1          0.160   0.071   0.089   69    0.255  0.15    works
ff_rc_high    1          0.175   0.076   0.099   76    0.261  0.12    works
============  =========  ======  ======  ======  ====  =====  ======  =======

5. Far column
=============

The far-column slice at code 01 is listed below against the limits of the
rows that use its figures: bit errors and disturbed bits 0, settling and
restore of ``vddc`` at most 50 mV, ``wen`` to ``pch_n`` gap and interlock
slack at least 0 ns, ``sae_i`` lag at most 0.25 ns, bitline differential
at least 63 mV and access at most 5 ns. Apart from the bit errors and
disturbed bits, these rows are held on the whole macro (``far_corner``) in
sign-off, and the slice stands in for it here.

============  ======  =========  ======  =======  ============  =====  =====  =======  ======  =======
Corner        Errors  Disturbed  Settle  Restore  wen to pch_n  Slack  Lag    Bitline  Access  Verdict
                                 mV      mV       ns            ns     ns     mV       ns
============  ======  =========  ======  =======  ============  =====  =====  =======  ======  =======
tt            0       0          25.4    0.010    0.258         0.824  0.129  1841     2.57    works
ss_cold       0       0          20.5    0.004    0.440         0.135  0.184  1575     2.85    works
ss_cold_high  0       0          25.5    0.006    0.246         0.812  0.124  2020     2.54    works
ss_rc_low     0       0          20.0    0.004    0.440         0.135  0.184  1575     2.85    works
ff_hot        0       0          24.5    0.021    0.190         1.109  0.112  1993     2.44    works
ff_hot_low    0       0          26.5    0.016    0.231         0.791  0.145  1649     2.62    works
ff_cold_high  0       0          33.8    0.030    0.157         1.170  0.092  2003     2.39    works
ff_rc_high    0       0          25.7    0.020    0.190         1.109  0.112  1993     2.44    works
============  ======  =========  ======  =======  ============  =====  =====  =======  ======  =======

``ff_cold_high`` gives the largest settling error (33.8 mV against 24.5 mV
at ``ff_hot``), at the corner of the shortest assist lead in
``unit_ctrl``, and the smallest ``wen`` to ``pch_n`` gap (0.157 ns against
0.190 ns), as ``unit_ctrl`` shows too. The smallest
interlock slack and the largest ``sae_i`` lag stay at ``ss_cold`` (0.135
and 0.184 ns), and ``ss_rc_low`` repeats them. Note that the high bitline
sits 9 to 80 mV above ``vdd`` when ``sae_i`` rises at every corner, locked
ones too, so the differential can exceed the supply (2020 mV at
``ss_cold_high``).

6. Failures
===========

No block stopped working and no row was missed at any crossing. The list
of blocks that failed or missed a row is therefore empty. The crossings
that came nearest a limit are listed below.

- Hold SNM at code 11, ``ff_hot_low``, 337 mV against 150 mV (375 mV at
  ``ff_hot``).
- Read SNM without mismatch, ``ff_hot_low``, 328 mV against 50 mV for the
  mean minus 3 sigma (361 mV at ``ff_hot``).
- ``vddc`` settling in the slice, ``ff_cold_high``, 33.8 mV against 50 mV
  (24.5 mV at ``ff_hot``).
- ``wen`` to ``pch_n`` gap in the slice, ``ff_cold_high``, 0.157 ns against
  0 ns (0.190 ns at ``ff_hot``).

7. The fast PMOS at the cold end
================================

The write trip margin at code 01 is smallest where the clamp takes ``vddc``
deepest and the NMOS drive of the cell is weakest. The corner
``fs_cold_low`` (fs, 1.62 V, -40 C) was added to
``benches/crossings/crossings.toml`` for it, and ``write_trip`` was run
there and at ``ss_cold`` with the command below, on 2026-12-25 (extracted
cell and header, schematic ladder, with the write trip search that checks
the cell's state before the wordline).

::

   signoff sim benches/crossings/crossings.toml write_trip \
       --corner fs_cold_low,ss_cold --samples 0 --out build/cross_fs -j 2

The margin was 640 mV at ``fs_cold_low`` and 670 mV at ``ss_cold``, so the
crossing lies 30 mV below the smallest locked corner and 390 mV above the
250 mV of the specification. No other bench was run at this corner.

8. Not covered
==============

The run covers one nominal run per bench and corner. No mismatch sample
was run at a crossing, and the whole-macro benches (``far_corner``,
``checkerboard``, ``power``, ``leakage``) and ``sense_offset`` were not run.
The slice ran at code 01 only, so its rows at code 11 were not judged at
the crossings. The ``sf`` corner has no crossing in this set, and ``fs`` has the one of section 7.
The wire R and C of the array did not follow the kit's res and cap
settings in this run (section 1), so no run moved the interconnect against
the transistors. Since then the array's computed wire resistance follows
the res setting through the kit's metal sheet resistance parameters
(``netlist/make_array.py``), and the crossings were not rerun with it.
