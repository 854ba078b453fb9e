# obelus-sram

obelus-sram is a 256-bit (16 words of 16 bits) single-port 6T SRAM macro on SKY130, for the flow and counter state of a network switch's packet classifier. Its bitcell is sized for read stability, and a column-based write assist adds write margin: during the high phase of a write each column's PMOS header turns off and a PMOS clamp pulls the column's cell supply `vddc` down to one threshold above a trimmed tap of a poly resistor ladder (four codes, 2 bits). Reads and idle cycles always see the full supply. Inputs are captured on the rising edge of `clk`, the selected row is read or written while `clk` is high, and the bitlines are precharged while it is low. The sense amplifiers fire on the external sense enable `sae`, but never before a detector at the array's far edge has seen the selected wordline arrive. A static `sleep` pin holds the data at the lowest current: the clock is blocked at once, the periphery is switched off behind a long-channel PMOS, the ladder turns off, and each column's supply is held at its retention level by a switched PMOS diode from `vdd` with the header off. The macro runs from 1.62 to 1.98 V and -40 to 100 C. Every leaf is drawn, one gdstk script a block, and the macro is assembled from them with its pins on the edge and its LEF: the bitcell, the 16 x 16 array, the column headers, and the periphery (input register, control, decoder, sense amplifiers, column I/O, tap ladder, sleep control and wordline detector). Every leaf and the macro pass DRC in KLayout and Magic and LVS in netgen, and every macro bench simulates the extracted leaves with the top level's wire loads taken from the extraction of the whole macro.

The datasheet, with the pins, timing, electrical figures at each corner, the assist and trim, the model, the March C- test and the drawn core, is `doc/datasheet.rst`.

## 1. Block diagram

```
 addr, we, din ──► inreg (21 rising-edge flip-flops)
                     │ addr_q            │ we_q            │ din_q[15:0]
                     ▼                   ▼                 ▼
 clk ──► ctrl ──► wlen, pch_n, wen, wa, sae_i           colio x16 ◄── pch_n, wen
           ▲  ▲                                           │ precharge-equalize, write driver
 sae, assist_dis  wl_ok ◄── wlsense ◄── far ends of wl[15:0]
 addr_q ──► rowdec: predecode NAND, row NOR, drivers ──► wl[15:0]
 trim[1:0], assist_dis ──► assist_ref ──► vtap          │ bl[j], blb[j]
 sleep ──► sleepctl ──► vddp (periphery supply), slp_n, slp, slp_late, vddp_off
 vtap, wa ──► colhead x16 ──► vddc[j] ──► array 16 x 16 bitcell
 sae_i ──► sense x16: StrongARM and SR latch ──► dout[15:0]
```

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 570ffb8 with an empty HOME on 2026-12-26 (`signoff run signoff/sram16x16.toml`, verdict SIGNOFF OPEN, with two rows in `signoff/pending`: the share of one column in the array's sleep budget at fs_hot, and the power at 50 MHz), called the CI run below, unless another run is named. Every leaf is drawn and every macro run simulates the extracted leaves, with capacitance only, with the drawn wordline and bitline resistance and well junctions added and the top level's wire loads and supply straps taken from the drawn macro; `signoff` marks these rows "met" on the extracted netlists. The corners are `tt` (1.8 V, 25 C), `ss_cold` (1.62 V, -40 C, high R and C), `ff_hot` (1.98 V, 100 C, low R and C), `sf_hot` and `fs_hot` (1.62 V, 100 C). In this kit's models `sf` has the faster NMOS and `fs` the faster PMOS. The same figures before the periphery was drawn, and the cause of each change, are in `doc/macro_assembly.rst`.

The binding and stretch rows of the specification are in the table below.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Read access, far row and column (ns) | at most 5 (stretch 3.5) | 3.29 | 3.68 (stretch missed) | 3.11 | 3.45 | 3.50 |
| Read access at ss and 100 C (ns) | at most 5 | | 3.64 | | | |
| Checkerboard far row and column, bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Checkerboard whole array, bit errors | 0 | 0 | | | | |
| Read SNM, mean minus 3 sigma of 40 samples (mV) | at least 50 | | | | 215 (worst) | |
| Write trip margin, code 01 (mV) | at least 250 | 990 | 670 | 1200 | 1040 | 800 |
| Hold SNM, code 11, at the lowest `vddc` of a write (mV) | at least 150 | 426 | 467 | 376 | 335 | 264 |
| Standby leakage per bit, array with headers and precharge (nA) | at most 10 | | | 0.64 | | |
| Power at 50 MHz, alternating read and write (mW) | at most 0.5 | 0.714, missed (`signoff/pending`) | | | | |
| Bitline differential at `sae_i` (mV) | stretch, no limit | | 1621 | | | |
| Sense offset, one sigma of 40 samples (mV) | stretch, no limit | | 11.1 | | | |
| Bitline differential over offset sigma | at least 6 | | 146 | | | |
| Model against the slice, differential at `sae_i` (%) | at most 15 | 3.5 | 3.3 | 5.5 | 3.9 | 1.8 |
| Lowest supply of the failure model at code 01, ss and 100 C (V) | stretch, at most 1.4 | | 0.97 | | | |
| Trim code at ss and 1.62 V, -40 C and 100 C | stretch, no limit | | 01 and 01 | | | |
| Write trip margin at the trimmed code, -40 C and 100 C (mV) | stretch, no limit | | 670 and 810 | | | |
| March C- bench, differences from the model | 0 | 0 | | | | |
| March C- sequencer, unknown outputs after reset | 0 | 0 | | | | |
| Routed sequencer, DRC and antenna violations | 0 | 0 | | | | |
| Routed sequencer, worst setup and hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 11.23 and 0.144 | | | | |

The two rows of the routed sequencer come from a run of `flow/march_flow.sh` outside CI on 2026-12-27, with the 3 um core margin of its present configuration.

The project's own rows hold the edge order, the assist rules, the sense interlock, the rest and sleep currents and the mismatch runs. They are listed below; the rows of `wl_ok` and `sae_i` against `sae` are taken with `clk` and `sae` from 1 kohm sources with 100 ps edges.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| `vddc` within its level at the far wordline's 50% point | at most 50 mV | 22.2 mV | fs_hot |
| `vddc` back at `vdd` before the next access | at most 50 mV | 0.02 mV | fs_hot |
| `wen` fall ahead of the `pch_n` fall | at least 0 ns | 0.20 ns | ff_hot |
| `wl_ok` ahead of the external `sae` rise | at least 0 ns | 0.54 ns | ss_cold |
| `sae_i` rise after the external `sae` rise | at most 0.25 ns | 0.18 ns | ss_cold |
| Bitline differential at `sae_i` | at least 63 mV | 1614 mV | sf_hot |
| Cells that lost their data in the far_corner run, code 01 | 0 | 0 | every corner |
| Checkerboard far row and column, code 11, slice | 0 | 0 | every corner |
| Far-column cells that lost their data, code 11, slice | 0 | 0 | every corner |
| Slice checkerboard, 5 samples, code 01 | 0 in every sample | 0 | ss_cold, sf_hot, fs_hot |
| Slice checkerboard, 5 samples, code 11 | 0 in every sample | 0 | fs_hot |
| Write trip margin, code 01, mean minus 3 sigma of 20 samples | at least 250 mV | 490 mV | ss_cold |
| Hold SNM, code 11, mean minus 3 sigma of 20 samples | at least 150 mV | 220 mV | fs_hot |
| Read SNM with the bitlines at `vdd` + 120 mV, mean minus 3 sigma of 40 samples | at least 50 mV | 211 mV | sf_hot |
| `wlen` rise to the selected row's NOR output, decoder budget | at most 0.5 ns | 0.203 ns | ss_cold |
| Row NOR output to the far wordline's 50% point, driver budget | at most 0.6 ns | 0.222 ns | ss_cold |
| Tap within its level five time constants (1.3 us) after a code step | at most 2 mV | 0.66 mV | fs_hot |
| Whole macro from `vdd`, clock stopped low, worse register state | at most 7.7 uA | 5.46 uA (21.3 nA a bit) | ff_hot |
| Whole macro from `vdd` in the settled sleep | at most 0.5 uA | 0.163 uA (0.64 nA a bit) | fs_hot |
| Far column read back after a long sleep and two entries with a blocked write, code 11, slice | 0 | 0 | every corner |
| Same, cells of the far column changed | 0 | 0 | every corner |
| Same, 5 samples | 0 in every sample | 0 | fs_hot |
| `vddc` within 10 mV of its long-sleep level through the long sleep, slice (with 5 samples at fs_hot) | at most 10 mV | 0.002 mV | fs_hot |
| `vddc` fall below its level at the start of a 100 ns short sleep, slice (with 5 samples at fs_hot) | at most 10 mV | 0 mV | every corner |
| Highest wordline while `sleep` is high, `clk` rises 0.5 and 0.1 ns after it included | at most 100 mV | 0.36 mV | ff_hot |
| Sleep fall to the data of the first read after wake | at most 25 ns | 23.7 ns | ss_cold |
| Hold SNM at the lower of the level after entry and the long-sleep level, code 11 | at least 100 mV | 215 mV | fs_hot |
| Same, mean minus 3 sigma of 20 samples | at least 100 mV | 152 mV | fs_hot |
| One column's sleep current | at most 6.25 nA | 10.0 nA, missed (`signoff/pending`) | fs_hot |

The analog configurations of the drawn blocks and of the assembled macro all end SIGNOFF PASS in the same run, with zero DRC errors in KLayout and Magic and an LVS match, and their rows are in section 9; the macro's LEF passes the sign-off's check, its area is 29,903 um2 against its 30,000 um2 budget and its `clk` pin takes 29 fF. The six planted faults are all caught: the sense amplifier's bitline pins labelled the wrong way round in its layout (`tests/faults/sense_inputs_crossed.patch`) fails the LVS of `sense`; a copy slip in the schematic of `wlsense` (`tests/faults/wlsense_input_slip.patch`) and a decimal slip in the length of row 15's wordline driver in the schematic of `rowdec` (`tests/faults/rowdec_driver_slip.patch`) each fail their leaf's LVS against the drawn block (design note 53); a via left out of the bitcell's wordline strap (`tests/faults/array_layout_slip.patch`) fails the array's LVS; a trim that keeps its first passing code without a guard band (`tests/faults/march_trim_no_step.patch`) gives differences in `march_bench`; and the retention diode's gate contacted to `vdd` instead of its drain (`tests/faults/colhead_diode_gate_on_vdd.patch`) fails `retention_snm`.

The write margins before and after trim are the same at the slow corner, because the trim keeps the default code 01 there: 670 mV at -40 C and 810 mV at 100 C (benches `write_trip` and `trim`). The failure model's margins at every code and supply are in the datasheet, section 8. The assist levels per code come from `make vddc-table` (bench `vddc_table`, transient to a settled level, schematic, first cut) and are in `tables/vddc.csv`. They were not rerun on the drawn header.

## 3. Running

Two commands do all the set-up and the work on a fresh machine. `make run` draws every leaf and assembles the macro, then writes and reads the far row and column at the typical corner and prints the bit errors and the access time. `make test` runs the unit tests of the measurement code and then `signoff run` over every configuration in `signoff/`, with the wall and CPU time of each.

```
make run
make test
```

The project needs these tools, as installed on this machine:
- `signoff`, the sign-off command. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT` (sky130A).
- Python 3.11 with numpy, pytest, gdstk and the klayout module, which `make` installs from `requirements.txt`, and GNU `time`, which `.ci/run` installs.

Other targets, each outside CI:
- `make plots` draws the datasheet curves in `doc/` from the run folders of the last `make test`, from `tables/vddc.csv` and from `model/margins_ss_100c.csv`: the read butterflies of the 40 samples at sf_hot (`doc/read_butterfly.png`), the far-column reads at ss_cold (`doc/far_corner_read.png`), the collapse of `vddc` at codes 01 and 11 at ss_cold (`doc/assist_collapse.png`), the bitline differential of the model against the slice at each corner (`doc/model_bitline.png`), `vddc` against code at each corner (`doc/vddc_codes.png`) and the array failure against supply and code (`doc/failure_supply.png`). Those drawn from run folders come from the CI run of section 2, and the other two from the committed tables.
- `make margins` runs the failure model's block runs at every code, seven supplies from 0.8 to 1.98 V and 8 fixed-seed samples, at ss and 100 C, and writes `model/margins_ss_100c.csv`, from which the March C- bench draws its failure maps (about 90 CPU-minutes).
- `make vmin-check` runs the far-column slice at 1.4 V, ss and 100 C, with its mismatch samples at codes 01 and 11, to check the failure model on the transistors.
- `make cosim` runs the March C- sequencer in ngspice through `d_cosim` against the transistor slice at tt, for the background and the first read element.
- `make rule-checks` runs the kit's density deck and Magic's antenna check on the drawn core cells, and an implant check on every drawn leaf and the assembled macro; `make test` runs it too. The periphery leaves and the assembled macro are not run through the antenna check. The implant check holds the kit's rules nsd.5a and psd.5a, nsdm or psdm 0.125 um past every edge of its diffusion or tap except one that butts the other type, which the kit's KLayout deck installed here does not check and Magic's rules, which derive the implants, do not see; it fails on any shortfall and gives its place. `tests/test_rule_checks.py` applies a planted patch that stops the sense amplifier's latch-row implant at the cell's sides (`tests/faults/sense_implant_short.patch`) to a copy of the layout scripts and expects four places.
- `make crossings` runs each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`).
- `make low-supply` runs the far column at ss and 100 C from 1.62 V down (`doc/low_supply_sensing.rst`).
- `make slice-mismatch` runs the slice's mismatch rows with 20 samples a corner.
- `make tables`, `make vddc-table` and `make generated` regenerate the committed device, gate and assist tables, the array and slice netlists, the bench stimulus, the top level's wire loads (from `signoff extract` of every leaf, the core and the macro) and the macro's LEF.

## 4. Blocks

The blocks are listed below. Every leaf is drawn and simulated from its extraction with capacitance only; the wordline and bitline resistance and each column's n-well junction, which such an extraction cannot see, are computed from the drawn shapes by `netlist/make_array.py`, and the top level's own wire loads come from the extraction of the whole macro.

| Cell | File | Count | Circuit | Drawn size (um) |
|---|---|---|---|---|
| bitcell | `cells/bitcell.spice` | 256 | 6T, pull-downs 0.84/0.15, access 0.42/0.15, pull-ups 0.42/0.20, n-tap and p-tap in every cell | 4.92 x 2.30 |
| colhead | `cells/colhead.spice` | 16 | header 3.2/0.2, clamp 4/0.25 on `vtap` in series with an NMOS switch on `wa`, keeper 0.42/0.8 on the late sleep net, retention diode of two 0.42/3.95 PMOS in series switched onto `vddc` in sleep | 4.92 x 10.33 |
| colio | `cells/colio.spice` | 16 | three precharge-equalize PMOS, two-high NMOS write drivers | 4.92 x 7.89 |
| sense | `cells/sense.spice` | 16 | StrongARM latch (inputs 3/0.4) with cross-quad input and latch pairs, NAND SR latch with a reset that powers it up low, output buffer, clamp that holds `dout` low in sleep and wake | 4.92 x 24.74 |
| rowdec | `cells/rowdec.spice` | 1 | address complements, NAND2 and NAND3 predecode, NOR2 per row, two-stage wordline drivers at the row pitch | 18.45 x 58.57 |
| wlsense | `cells/wlsense.spice` | 1 | two precharged NOR8 nodes on the far wordline ends, NAND2 output `wl_ok`, one pull-down a row at the row pitch | 7.75 x 36.13 |
| ctrl | `cells/ctrl.spice` | 1 | clock buffers whose first stage is a NAND with `slp_n`, 22-stage timing chain and gates for `wlen`, `pch_n`, `wen`, `wa`, `sae_i` | 46.12 x 37.39 |
| inreg | `cells/inreg.spice` | 1 | 21 transmission-gate master-slave flip-flops in three rows, each row with its own clock stage behind a NAND with `slp_n` | 129.03 x 39.00 |
| sleepctl | `cells/sleepctl.spice` | 1 | sleep buffer whose `slp_n` blocks the clock, periphery switch 400/0.25 with its pull-down, `vddp_off` that holds the wordlines, `wen`, `sae_i` and `dout` low until `vddp` is back, late sleep delay for the ladder | 34.06 x 21.59 |
| assist_ref | `cells/assist_ref.spice` | 1 | 18-unit res_high_po ladder of 0.35 x 45 um with a dummy bar at each end, taps at 3, 2, 1 and 0 eighteenths of vdd, 4-to-1 selector, 2 pF tap decoupling, off in sleep | 44.10 x 51.34 |
| array16x16 | `netlist/array16x16.spice` | 1 | generated by `netlist/make_array.py`, drawn R and well per cell and column | 78.72 x 36.80 |
| sram16x16 | `netlist/sram16x16.spice` | 1 | hand-written top level; its strap resistors and wire loads are generated from the drawn macro by `layout/macro.py` | 207.92 x 143.82 |
| slice15 | `netlist/slice15.spice` | | far-column slice for the mismatch runs, section 10 | |

## 5. Ports

The macro subcircuit `sram16x16` has the ports below, in this order. Buses are listed from the most significant bit.

| Port | Direction | Function |
|---|---|---|
| clk | in | rising edge captures the inputs and starts an access, low phase precharges |
| we | in | 1 writes `din`, 0 reads |
| addr3 ... addr0 | in | row address |
| din15 ... din0 | in | write data, bit j to column j |
| sae | in | sense enable, one fixed delay after the `clk` rise (2.6 ns), falls with `clk` |
| trim1, trim0 | in | static assist code, 00 shallowest, 11 deepest, default 01 |
| assist_dis | in | static, 1 keeps every header on during writes |
| sleep | in | static, 1 holds the data at the lowest current; rises only while `clk` is low and no access is under way, and at least 0.1 ns before the next `clk` rise |
| dout15 ... dout0 | out | read data, held from one read to the next |
| vdd, vss | supply | 1.62 to 1.98 V |

Setup and hold of `we`, `addr` and `din` are 0.3 ns or less on the drawn register at tt, ss_cold and ff_hot (203 ps setup at ss_cold at most, datasheet section 4), so a driver may change them 0.3 ns after the `clk` rise. `sae` is gated inside with the captured read enable and with `wl_ok`, so a write never disturbs `dout` and a late wordline makes a read slower, never wrong.

## 6. Write assist

During a write the headers of all 16 columns turn off as soon as the captured `we_q` has settled, and each column's clamp pulls `vddc` to one PMOS threshold above the selected tap. The wordline waits for the collapse behind a long-channel delay in `ctrl`, and `vddc` returns to `vdd` after the wordline is off. The assist levels per code come from `make vddc-table` (bench `vddc_table`, schematic) and are in `tables/vddc.csv`.

The assist adds write margin; it does not make the write possible. On the drawn cell at ss_cold, over 10 fixed-seed samples, the write trip margin is 570 to 750 mV (mean 655 mV, sigma 49 mV) at code 01 and 420 to 600 mV (mean 505 mV, sigma 49 mV) with `assist_dis` high, so the assist adds about 150 mV there (`signoff sim signoff/sram16x16.toml write_trip --corner ss_cold --samples 10 --at assist_dis=0,1`, extracted bitcell and header, run on 2026-12-25). The review of the first cut found 550 to 740 mV and 480 to 640 mV on the schematic cell, about 70 to 100 mV of assist, with the collapse shallowest at ss_cold, where writes are weakest, and both near 300 mV at 1.2 V. The cell is sized for read stability, and the assist is what lets it stay so.

## 7. Sense interlock

With `clk` and `sae` from 1 kohm sources with 100 ps edges, the external `sae` sets the sensing time inside the range, one fixed delay of 2.6 ns after the `clk` rise (2.0 ns before the periphery was drawn, design note 58). A detector at the far edge of the array (`wlsense`) discharges one of two precharged NOR8 nodes when the far end of any wordline rises, and its output `wl_ok` is an input of the `sae_i` gate in `ctrl`. A late wordline at low supply therefore delays `sae_i` instead of letting the amplifier resolve an empty bitline pair. No bitline development delay is added. The project rows `interlock_ahead_of_sense_enable` and `sense_enable_lag` hold `wl_ok` ahead of `sae` and `sae_i` within 0.25 ns of `sae` at every corner with that clock, and `sense_margin` holds the differential at `sae_i` at six sigma of the sense offset or more. With `clk` from a kit `clkbuf_2` or `clkbuf_1`, `sense_enable_lag` is missed at ss_cold, where the detector fires the amplifiers. Below the range the interlock takes over (`doc/low_supply_sensing.rst`).

## 8. Standby and sleep

Each part of the macro has its own supply strap from the `vdd` pin. `far_corner` ends with the clock stopped low in both register states (every flip-flop holding 0 with 1 at its input, then the reverse), and the current of each strap is averaged over 10 ns, 75 ns after the clock fall, with Gear integration, which damps the ringing that the trapezoidal rule leaves in the straps. The same deck then runs a second transient from its operating point into a sleep entered with every input high, 40 us long, and averages each strap over its last 10 us. Both operating points of `far_corner`, and those of `checkerboard` and `power`, come from a 3 us transient with every source at its starting value (ngspice's `optran`), which reaches the DC point that gmin stepping found in about a sixth of its time (design notes, note 60). The whole macro's figures at each corner in the CI run are below (extracted leaves); standby is the worse register state.

| Corner | Standby (uA) | of it: array and headers, ladder, periphery (uA) | Sleep (uA) | of it: array and headers, ladder, periphery (uA) |
|---|---|---|---|---|
| tt | 2.27 | 0.007 / 2.24 / 0.025 | 0.0034 | 0.0033 / 0.000004 / 0.0001 |
| ss_cold | 1.87 | 0.005 / 1.86 / 0.007 | 0.0020 | 0.0017 / 0.00007 / 0.0002 |
| ff_hot | 5.46 | 0.166 / 2.69 / 2.61 | 0.097 | 0.095 / 0.0003 / 0.0012 |
| sf_hot | 2.04 | 0.026 / 1.92 / 0.096 | 0.020 | 0.019 / 0.0004 / 0.0006 |
| fs_hot | 3.08 | 0.242 / 1.92 / 0.915 | 0.163 | 0.162 / 0.0001 / 0.0008 |
| ss, 1.62 V, 100 C | 1.83 | 0.008 / 1.74 / 0.076 | 0.010 | 0.010 / 0.00001 / 0.0002 |

The array row holds the array, the column headers, the precharge devices and the write drivers; the ladder row the tap ladder with its selector; the periphery row everything behind the periphery's switch together with the switch, the sleep control, the always-on `wa` stage and the output clamps. The specification's standby row names the array alone, 0.64 nA a bit at ff_hot (bench `leakage`).

In sleep (`sleep` high, raised only while `clk` is low and at least 0.1 ns before the next `clk` rise) the always-on `slp_n` blocks the clock ahead of `ctrl` and `inreg`, the wordlines, `wen`, `sae_i` and `dout` are held low, the periphery's switch turns off and its supply is pulled to ground, and the clamps take each column's supply to the trimmed code's write level before the ladder turns off about 20 ns later. Each column's retention diode, two 0.42/3.95 PMOS in series from `vdd` switched on by the late sleep net, then lifts `vddc` towards its long-sleep level, 849 mV (fs_hot) to 1252 mV (tt), where it supplies what the cells leak; a tenfold change of leakage moves that level by tens of millivolts, so it holds through a sleep of any length. The hold SNM at the lower of the level after entry and the long-sleep level is 215 mV or more at every corner (`retention_snm`). `dout` stays low through wake until the first read drives it. `clk` must be low when `sleep` falls and stay low until the first access, 20 ns or more later, or the addressed row can be overwritten; the data of a first read 20 ns after the fall come 23.1 to 23.7 ns after it. An assisted write must wait up to 1.63 us for the tap to settle from `vdd` (code 00, fs_hot, bench `unit_assist_ref`). One column draws 10.0 nA in sleep at fs_hot, over its 6.25 nA share of the array's budget, because the cell's pull-ups leak that much at any level that keeps the data; that row stands in `signoff/pending`, and the whole macro's sleep current holds its 0.5 uA limit at every corner. The datasheet, section 13, has the rules and the figures at every corner.

## 9. Drawn macro

Every leaf is drawn with a short gdstk script of its own in `layout/` under the kit's ordinary logic rules, with no router, no generator library and no schematic writer, and `layout/macro.py` assembles the macro. `make layout` writes the GDS into `build/gds/` and the LEF into `build/lef/`; no GDS is committed, and the committed LEF `lef/sram16x16.lef` is checked against the one just built. The plots are `doc/layout_macro.png`, `doc/layout_bitcell.png`, `doc/layout_array.png`, `doc/layout_colhead.png` and `doc/layout_core.png`.

The bitcell is a thin cell, 4.92 x 2.30 um: an n-well strip along the column in the middle holds the two pull-ups, with an NMOS strip on each side. Its two halves are alike, the right half being the left one turned by 180 degrees, because a mirror would cross the two cross-couple wires on one layer. The wordline is a met2 strap through the row, contacted to each access gate, and runs out to the far edge, where `wlsense` takes the far ends. The bitlines and `vddc` are met1 along the column. Every cell carries its own n-tap on `vddc` and p-tap on `vss`. The header is 4.92 x 10.33 um. `colio` and `sense` are drawn at the column pitch and mirrored in odd columns as the cells are; the sense amplifier's input pair and its NMOS latch pair are each a cross quad with shorted dummies at both ends of every row, symmetric about the column's centre line. The latch rows' dummies run their diffusion onto the sense amplifier's sides, where it meets the mirrored neighbour's, so their nsdm reaches 0.125 um past both sides; the cell's boundary box on the kit's prBoundary layer gives its pitch, and `layout/macro.py` places it by that box. The row decoder's row part and `wlsense` are drawn at the row pitch. The tap ladder's 18 resistor bars stand side by side with a shorted dummy bar at each end.

The macro is placed as the floorplan of the architecture shows: the control column (`ctrl`, `sleepctl` and the row decoder beside the array) on the west, the 16 columns (`sense`, `colio` and the core) over the input register in the middle, and the wordline detector and the tap ladder on the east. The top level's own wires run on met3 north to south and met4 east to west over the leaves, which use met2 and below. Every signal pin is on met3 at the bottom edge, on the routing tracks (0.34 um plus a multiple of 0.68 um): `din[j]` and `dout[j]` under column j, the control pins together on the south-west. `vdd` and `vss` are 2 um met3 straps along the west edge that reach the bottom edge; an integrator joins them from met4. `doc/macro_assembly.rst` records the assembly and what it changed.

The drawn sizes of the leaves are in section 4.

Each drawn block has a configuration of kind `analog`, which passes the kit's KLayout deck and Magic's full rules with zero errors and an LVS match in netgen, with one short row on the block alone; `signoff/macro.toml` holds the whole macro's DRC, LVS and LEF.

| Configuration | Cells | Row |
|---|---|---|
| `signoff/bitcell.toml` | bitcell | read current of the extracted cell, at least 15 uA |
| `signoff/colhead.toml` | colhead | collapse settling of one column, at most 1.1 ns |
| `signoff/array16x16.toml` | array16x16, bitcell | read current of the far corner cell, at least 15 uA; area |
| `signoff/core16x16.toml` | core16x16 and its children | collapse settling of column 15 with all 16 columns collapsing, at most 1.1 ns |
| `signoff/colio.toml` | colio | `wen` to the bitline below 0.1 V against a cell on full supply, at most 1.0 ns |
| `signoff/sense.toml` | sense | `sae` to `dout` with 90 mV of bitline differential, at most 1.0 ns |
| `signoff/wlsense.toml` | wlsense | far wordline to `wl_ok`, at most 0.25 ns |
| `signoff/rowdec.toml` | rowdec | row NOR output to the far wordline, at most 0.6 ns |
| `signoff/ctrl.toml` | ctrl | `wen` fall ahead of the `pch_n` fall in a write, at least 0 ns |
| `signoff/inreg.toml` | inreg | `clk` to `addr_q0`, at most 0.5 ns |
| `signoff/sleepctl.toml` | sleepctl | `sleep` rise to the `slp_n` fall, at most 100 ps |
| `signoff/assist_ref.toml` | assist_ref | tap within 2 mV of its code 1.3 us after a code step |
| `signoff/macro.toml` | sram16x16 and every leaf | DRC, LVS and LEF of the whole macro; area at most 30,000 um2; `clk` pin capacitance at most 130 fF, which the kit's smallest clock buffer drives |

The area per bit is compared below with the foundry's SRAM cell and two published SKY130 macros, whose sizes come from their LEF views. No kit cell is copied or used.

| Design | Size | Area per bit |
|---|---|---|
| obelus-sram bitcell (logic rules, tapped) | 4.92 x 2.30 um | 11.3 um2 |
| obelus-sram array, 16 x 16 | 78.72 x 36.80 um | 11.3 um2 |
| obelus-sram macro, 256 bits, with its periphery and pins | 207.92 x 143.82 um | 116.8 um2 |
| foundry SRAM cell (special rules) | 1.31 x 1.58 um | 2.07 um2 |
| OpenRAM macro sky130_sram_1kbyte_1rw1r_32x256_8 (8192 bits, dual port) | 479.78 x 397.50 um | 23.3 um2 |
| SRAM22 macro sram22_64x32m4w8 (2048 bits) | 274.79 x 205.29 um | 27.5 um2 |

The cell is 5.5 times the foundry cell, the price of logic rules and a tap in every cell. At 256 bits the periphery takes most of the macro: the array is 10% of its area.

## 10. Far-column slice

The mismatch runs of the whole function use a slice of the macro (`netlist/slice15.spice`): column 15 with every block that acts on it, the other 15 column headers as real instances on their columns' supply, and the other columns' loads on the shared lines. It matches the whole macro within 1.6% on access and 0.9% on the bitline differential at `sae_i`, and within 2 mV on the collapse depth and 5 mV on the lowest `vtap`, at ss_cold, sf_hot and fs_hot (`doc/slice_check.rst`, the design before the sleep mode). Two benches run on it: `slice_far`, the 10 far-row cycles of `far_corner`, and `slice_sleep`, which starts in a long sleep from its operating point, wakes and reads the far column, then enters sleep twice with a `clk` rise 0.5 ns and 0.1 ns after the `sleep` rise and a write of the inverse data on the inputs, and reads back after each wake. One `slice_far` run cost about 1.2 CPU-minutes and one `slice_sleep` run about 1.0 in the CI run, against about 9 for a whole-macro `far_corner` run.

The slice's mismatch rows run 5 fixed-seed samples a corner in CI. The larger set, `make slice-mismatch` (20 samples at each of ss_cold, sf_hot and fs_hot at code 01, and 20 at fs_hot at code 11, extracted cells, schematic periphery), was run once on 2026-12-25, on the design before the retention diode, the clock block and the drawn periphery. All 80 samples read and wrote with zero bit errors and left every cell of the column intact. Over them the worst access was 2.88 ns (ss_cold), the worst `vddc` settling 36.7 mV (fs_hot), the smallest lead of `wl_ok` over `sae` 0.089 ns (ss_cold) and the smallest differential at `sae_i` 1425 mV (ss_cold). It was not rerun for this release.

## 11. Sign-off cost

The whole `.ci/run` of the results above took 1835 s on this machine's 8 cores, and the sign-off 1804 s and 207.8 CPU-minutes. That is over the budget of 30 minutes and 200 CPU-minutes that the drawn macro was given, by 4 s and 7.8 CPU-minutes, and over the 25 minutes and 170 CPU-minutes aimed at. The block configurations run side by side first, one run each, then the macro's models configuration takes every core. The largest single run held 3.08 GB (the AC run of the flat extracted macro in `signoff/macro.toml`, which runs beside the small block configurations), the largest of `sram16x16` 2.95 GB, and `make test` still reserves 2.72 GB a run for the eight runs of `sram16x16`. The configurations took the times below.

| Configuration | Wall (s) | CPU-minutes |
|---|---|---|
| array16x16 | 50 | 0.8 |
| assist_ref | 16 | 0.2 |
| bitcell | 6 | 0.1 |
| colhead | 35 | 0.6 |
| colio | 19 | 0.3 |
| core16x16 | 90 | 1.5 |
| ctrl | 65 | 1.1 |
| inreg | 41 | 0.7 |
| macro | 188 | 3.2 |
| rowdec | 92 | 1.5 |
| sense | 15 | 0.2 |
| sleepctl | 7 | 0.1 |
| wlsense | 8 | 0.1 |
| sram16x16 | 1610 | 197.3 |

The runs of `sram16x16` that cost most are below, each the sum over its runs of their time from start to last file in the run folders of the CI run, which for these single-threaded runs is close to their CPU time; the figures of the CI run of 93441e4, with the schematic periphery, are beside them.

| Bench | Runs | Minutes | Before |
|---|---|---|---|
| `far_corner` | 6 | 54.2 | 42.9 |
| `slice_far` | 25 | 29.4 | 18.4 |
| `slice_sleep` | 10 | 9.8 | 6.9 |
| `read_snm` | 200 | 8.8 | |
| `write_trip` | 25 | 8.7 | 8.2 |
| `read_snm_lifted` | 200 | 8.0 | |
| `hold_snm` | 25 | 5.7 | |
| `power` | 1 | 4.7 | |

The extracted leaves made the whole-macro runs about 26% and the slice runs about 60% slower, mostly the register, whose extraction holds 2,062 capacitors, the row decoder (774) and the control block (493). A cheaper run would lump the extracted coupling to ground, or keep only the register's flip-flops that the slice uses; neither was done in this release.

## 12. Limits of this release

`signoff/pending` holds two items, each with three recorded attempts in the design notes and its best figure: one column's share of the array's sleep budget, 10.0 nA at fs_hot against 6.25 nA, which the bitcell's pull-ups set (note 38; the whole macro's sleep current holds its limit at every corner), and the power at 50 MHz, which the drawn periphery's wiring takes over its 0.5 mW limit (note 59). The limits below are of the models and views.
- The extraction is capacitance only, at the kit's one nominal set of capacitances at every corner, because the kit has no parameter that scales interconnect capacitance. The wordline and bitline resistance and the column well junction are computed from the drawn shapes, and so are the supply straps of the top level, each as one resistor on the main path from the `vdd` pin. The resistance follows the metal sheet resistance of the res corners, but not the metal's temperature coefficient, and the resistance from the strap to each access gate (about 0.3 kohm through its contacts) is left out.
- The top level's wire loads are lumped to ground: each net carries its extracted capacitance, coupling to its neighbours included, as one capacitor.
- The 90 fF of the other sense amplifiers and the 20 fF bitlines of the other columns in the slice are estimates of devices that the slice leaves out.
- The antenna check runs on the core's cells only, not on the periphery leaves or the top level's long met3 and met4 lines.
- Both bitlines step 54 to 91 mV above `vdd` when the precharge devices turn off, and stay there for about 2 ns. It costs at most 4.1 mV of read SNM, and the row `read_snm_lifted_bitlines` holds the read SNM with the bitlines 120 mV above `vdd` (`doc/bitline_overshoot.rst`).
- Density is a chip rule judged after fill, so the core's metal density is given for the integrator (`doc/datasheet.rst`, section 12).

## 13. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `layout/` | one gdstk script a drawn block, the macro's assembly with its LEF and load generator, the shared drawing module, the plot script and the antenna and density checks |
| `netlist/` | generated array, slice array and LVS netlists, their generator, the top level and slice with their generated strap and wire-load sections |
| `benches/` | ngspice testbenches of the sign-off rows and the command benches of the model, the trim and the sequencer; `benches/model/` holds the model's block decks, `benches/march/` the sequencer's testbench and cosimulation, `benches/unit/` single blocks, `benches/crossings/` the crossing corners |
| `measure/` | measurement code (SNM, write trip, waveforms, deck runs) and the bench sequences |
| `model/` | the bitline and cell failure model, the failure maps and the committed margins table |
| `rtl/` | the March C- and trim sequencer in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `tables/` | device, gate and assist level tables with their decks and generator |
| `tests/` | unit tests; `tests/cases/` holds the generated bench inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lef/` | the macro's LEF view, generated by `layout/macro.py` and checked against the layout in the sign-off |
| `doc/` | the datasheet, design review, design notes, records and plots |
