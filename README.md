# obelus-sram

obelus-sram is a 256-bit (16 words of 16 bits) single-port 6T SRAM macro on SKY130, for the flow and counter state of a network switch's packet classifier. Its bitcell is sized for read stability, and a column-based write assist adds write margin: during the high phase of a write each column's PMOS header turns off and a PMOS clamp pulls the column's cell supply `vddc` down to one threshold above a trimmed tap of a poly resistor ladder (four codes, 2 bits). Reads and idle cycles always see the full supply. Inputs are captured on the rising edge of `clk`, the selected row is read or written while `clk` is high, and the bitlines are precharged while it is low. The sense amplifiers fire on the external sense enable `sae`, but never before a detector at the array's far edge has seen the selected wordline arrive. A static `sleep` pin holds the data at the lowest current: the clock is blocked at once, the periphery is switched off behind a long-channel PMOS, the ladder turns off, and each column's supply is held at its retention level by a switched PMOS diode from `vdd` with the header off. The macro runs from 1.62 to 1.98 V and -40 to 100 C. The bitcell, the 16 x 16 array and the 16 column headers are drawn by one gdstk script and pass DRC and LVS, and every macro bench simulates the extracted cells. The periphery (input register, control, decoder, sense amplifiers, column I/O, tap ladder and wordline detector) is hand-written SPICE on the schematic.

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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 65c6d34 with an empty HOME on 2026-12-25 (`signoff run signoff/sram16x16.toml`, verdict SIGNOFF OPEN: every row met but `retention_snm`, which stands in `signoff/pending` with the stretch figure `lowest_supply` that the model did not give), unless another run is named. The bitcell and the column header are the drawn cells, extracted with capacitance only, with the drawn wire resistance and well junction added; the periphery is schematic with estimated wire loads. `signoff` calls such a run "on the schematic", because the periphery has no layout. The corners are `tt` (1.8 V, 25 C), `ss_cold` (1.62 V, -40 C, high R and C), `ff_hot` (1.98 V, 100 C, low R and C), `sf_hot` and `fs_hot` (1.62 V, 100 C). In this kit's models `sf` has the faster NMOS and `fs` the faster PMOS.

The binding and stretch rows of the specification are in the table below.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Read access, far row and column (ns) | at most 5 (stretch 3.5) | 2.57 | 2.84 | 2.45 | 2.71 | 2.75 |
| Read access at ss and 100 C (ns) | at most 5 | | 2.85 | | | |
| Checkerboard far row and column, bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Checkerboard whole array, bit errors | 0 | 0 | | | | |
| Read SNM, mean minus 3 sigma of 40 samples (mV) | at least 50 | 328 | 338 | 284 | 220 | 331 |
| Write trip margin, code 01 (mV) | at least 250 | 990 | 670 | 1200 | 1040 | 800 |
| Hold SNM, code 11, at the lowest `vddc` of a write (mV) | at least 150 | 426 | 467 | 375 | 335 | 264 |
| Standby leakage per bit, array with headers and precharge (nA) | at most 10 | | | 0.64 | | |
| Power at 50 MHz, alternating read and write (mW) | at most 0.5 | 0.461 | | | | |
| Bitline differential at `sae_i` (mV) | stretch, no limit | | 1590 | | | |
| Sense offset, one sigma of 40 samples (mV) | stretch, no limit | | 10.4 | | | |
| Bitline differential over offset sigma | at least 6 | | 152 | | | |
| Model against the slice, differential at `sae_i` (%) | at most 15 | 2.0 | 2.1 | 4.4 | 2.9 | 1.9 |
| Lowest supply of the failure model at code 01, ss and 100 C (V) | stretch, at most 1.4 | | not measured (`signoff/pending`) | | | |
| Trim code at ss and 1.62 V, -40 C and 100 C | stretch, no limit | | 01 and 01 | | | |
| Write trip margin at the trimmed code, -40 C and 100 C (mV) | stretch, no limit | | 670 and 810 | | | |
| March C- bench, differences from the model | 0 | 0 | | | | |
| March C- sequencer, unknown outputs after reset | 0 | 0 | | | | |
| Routed sequencer, DRC and antenna violations | 0 | 0 | | | | |
| Routed sequencer, worst setup and hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 12.04 and 0.128 | | | | |

The project's own rows hold the edge order, the assist rules, the sense interlock and the mismatch runs. They are listed below.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| `vddc` within its level at the far wordline's 50% point | at most 50 mV | 34.7 mV | fs_hot |
| `vddc` back at `vdd` before the next access | at most 50 mV | 0.02 mV | fs_hot |
| `wen` fall ahead of the `pch_n` fall | at least 0 ns | 0.21 ns | ff_hot |
| `wl_ok` ahead of the external `sae` rise | at least 0 ns | 0.178 ns | ss_cold |
| `sae_i` rise after the external `sae` rise | at most 0.25 ns | 0.18 ns | ss_cold |
| Bitline differential at `sae_i` | at least 63 mV | 1590 mV | ss_cold |
| Cells that lost their data in the far_corner run, code 01 | 0 | 0 | every corner |
| Checkerboard far row and column, code 11, slice | 0 | 0 | every corner |
| Far-column cells that lost their data, code 11, slice | 0 | 0 | every corner |
| Slice checkerboard, 5 samples, code 01 | 0 in every sample | 0 | ss_cold, sf_hot, fs_hot |
| Slice checkerboard, 5 samples, code 11 | 0 in every sample | 0 | fs_hot |
| Write trip margin, code 01, mean minus 3 sigma of 20 samples | at least 250 mV | 528 mV | ss_cold |
| Hold SNM, code 11, mean minus 3 sigma of 20 samples | at least 150 mV | 208 mV | fs_hot |
| Read SNM with the bitlines at `vdd` + 120 mV, mean minus 3 sigma of 40 samples | at least 50 mV | 217 mV | sf_hot |
| `wlen` rise to the selected row's NOR output, decoder budget | at most 0.5 ns | 0.138 ns | ss_cold |
| Row NOR output to the far wordline's 50% point, driver budget | at most 0.6 ns | 0.178 ns | ss_cold |
| Tap within its level five time constants (1.3 us) after a code step | at most 2 mV | 0.60 mV | fs_hot |
| Whole macro from `vdd`, clock stopped low, worse register state | at most 7.7 uA | 5.54 uA (21.7 nA a bit) | ff_hot |
| Whole macro from `vdd` in sleep, worse register state before entry | at most 0.5 uA | 0.176 uA (0.69 nA a bit) | ff_hot |
| Far column read back after sleep entry, sleep and wake, code 11, slice | 0 | 0 | every corner |
| Same, 5 samples | 0 in every sample | 0 | fs_hot |
| `vddc` within 10 mV of its settled level through 100 ns of sleep, code 11, slice | at most 10 mV | 1.28 mV (1.67 mV over 5 samples at fs_hot) | ss_cold |
| Sleep fall to the data of the first read after wake | at most 25 ns | 22.7 ns | ss_cold |
| Hold SNM at the lower of the short and long sleep levels | at least 100 mV | 11 mV, missed (`signoff/pending`); 192 mV or more at the other corners | sf_hot |
| Same, mean minus 3 sigma of 20 samples | at least 100 mV | 129 mV | ss_cold |
| One column's sleep current | at most 6.25 nA | 4.40 nA | ff_hot, code 01 |

The analog configurations of the drawn blocks all end SIGNOFF PASS in the same run, with zero DRC errors in KLayout and Magic and an LVS match, and their rows are in section 8. The five planted faults are all caught: a copy slip in `wlsense` (`tests/faults/wlsense_input_slip.patch`) fails `checkerboard_far_deep`, a via left out of the bitcell's wordline strap (`tests/faults/array_layout_slip.patch`) fails the array's LVS, a decimal slip in the length of row 15's wordline driver (`tests/faults/rowdec_driver_slip.patch`), which also moves the bitline model (its differential at ss_cold falls from 1671 to 706 mV in a run of `model_bitline` on the patched copy), fails `wordline_driver_budget` at 1.48 ns, a trim that keeps its first passing code without a guard band (`tests/faults/march_trim_no_step.patch`) gives 29 differences in `march_bench`, and the header's leakage copies drawn at 0.15 um instead of 0.2 um (`tests/faults/colhead_leaker_length_slip.patch`) raise one column's sleep current to 36.1 nA at ff_hot and fail `column_sleep_current`.

The write margins before and after trim are the same at the slow corner, because the trim keeps the default code 01 there: 670 mV at -40 C and 810 mV at 100 C (benches `write_trip` and `trim`). The failure model's margins at every code and supply are in the datasheet, section 8. The assist levels per code come from `make vddc-table` (bench `vddc_table`, transient to a settled level, schematic, first cut) and are in `tables/vddc.csv`. They were not rerun on the drawn header.

## 3. Running

Two commands do all the set-up and the work on a fresh machine. `make run` draws the core, then writes and reads the far row and column at the typical corner and prints the bit errors and the access time. `make test` runs the unit tests of the measurement code and then `signoff run` over every configuration in `signoff/`, with the wall and CPU time of each.

```
make run
make test
```

The project needs these tools, as installed on this machine:
- `signoff`, the sign-off command. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT` (sky130A).
- Python 3.11 with numpy, pytest and gdstk, which `make` installs from `requirements.txt`, and GNU `time`, which `.ci/run` installs.

Other targets, each outside CI:
- `make plots` draws the datasheet curves in `doc/` from the run folders of the last `make test`, from `tables/vddc.csv` and from `model/margins_ss_100c.csv`: the read butterflies of the 40 samples at sf_hot (`doc/read_butterfly.png`), the far-column reads at ss_cold (`doc/far_corner_read.png`), the collapse of `vddc` at codes 01 and 11 at ss_cold (`doc/assist_collapse.png`), the bitline differential of the model against the slice at each corner (`doc/model_bitline.png`), `vddc` against code at each corner (`doc/vddc_codes.png`) and the array failure against supply and code (`doc/failure_supply.png`). Those committed were drawn from the run of section 2.
- `make margins` runs the failure model's block runs at every code, seven supplies from 0.8 to 1.98 V and 8 fixed-seed samples, at ss and 100 C, and writes `model/margins_ss_100c.csv`, from which the March C- bench draws its failure maps (about 90 CPU-minutes).
- `make vmin-check` runs the far-column slice at 1.4 V, ss and 100 C, with its mismatch samples at codes 01 and 11, to check the failure model on the transistors.
- `make cosim` runs the March C- sequencer in ngspice through `d_cosim` against the transistor slice at tt, for the background and the first read element.
- `make rule-checks` runs the kit's density deck and Magic's antenna check on the drawn cells; `make test` runs it too.
- `make crossings` runs each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`).
- `make low-supply` runs the far column at ss and 100 C from 1.62 V down (`doc/low_supply_sensing.rst`).
- `make slice-mismatch` runs the slice's mismatch rows with 20 samples a corner.
- `make tables`, `make vddc-table` and `make generated` regenerate the committed device, gate and assist tables, the array and slice netlists and the bench stimulus.

## 4. Blocks

The blocks are listed below. The drawn ones are extracted with capacitance only, and the wordline and bitline resistance and each column's n-well junction, which such an extraction cannot see, are computed from the drawn shapes by `netlist/make_array.py`.

| Cell | File | Count | Circuit | View |
|---|---|---|---|---|
| bitcell | `cells/bitcell.spice` | 256 | 6T, pull-downs 0.84/0.15, access 0.42/0.15, pull-ups 0.42/0.20, n-tap and p-tap in every cell | drawn |
| colhead | `cells/colhead.spice` | 16 | header 3.2/0.2, clamp 4/0.25 on `vtap` in series with an NMOS switch on `wa`, keeper 0.42/0.8 on the late sleep net, retention diode of two 0.42/3.95 PMOS in series switched onto `vddc` in sleep | drawn |
| assist_ref | `cells/assist_ref.spice` | 1 | 18-unit res_high_po ladder of 0.35 x 45 um, taps at 3, 2, 1 and 0 eighteenths of vdd, 4-to-1 selector, 2 pF tap decoupling, off in sleep | schematic |
| sleepctl | `cells/sleepctl.spice` | 1 | sleep buffer whose `slp_n` blocks the clock, periphery switch 400/0.25 with its pull-down, `vddp_off` that holds the wordlines, `wen`, `sae_i` and `dout` low until `vddp` is back, late sleep delay for the ladder | schematic |
| colio | `cells/colio.spice` | 16 | three precharge-equalize PMOS, two-high NMOS write drivers | schematic |
| sense | `cells/sense.spice` | 16 | StrongARM latch (inputs 3/0.4), NAND SR latch with a reset that powers it up low, output buffer, clamp that holds `dout` low in sleep and wake | schematic |
| wlsense | `cells/wlsense.spice` | 1 | two precharged NOR8 nodes on the far wordline ends, NAND2 output `wl_ok` | schematic |
| inreg | `cells/inreg.spice` | 1 | 21 transmission-gate master-slave flip-flops, each behind an input inverter, clock buffer whose first stage is a NAND with `slp_n` | schematic |
| ctrl | `cells/ctrl.spice` | 1 | clock buffers whose first stage is a NAND with `slp_n`, timing chain and gates for `wlen`, `pch_n`, `wen`, `wa`, `sae_i` | schematic |
| rowdec | `cells/rowdec.spice` | 1 | NAND2 and NAND3 predecode, NOR2 per row, two-stage wordline drivers | schematic |
| array16x16 | `netlist/array16x16.spice` | 1 | generated by `netlist/make_array.py`, drawn R and well per cell and column | drawn |
| sram16x16 | `netlist/sram16x16.spice` | 1 | hand-written top level with long-line wire loads and one supply strap a part (core, ladder, periphery) | |
| slice15 | `netlist/slice15.spice` | | far-column slice for the mismatch runs, section 8 | |

## 5. Ports

The macro subcircuit `sram16x16` has the ports below, in this order. Buses are listed from the most significant bit.

| Port | Direction | Function |
|---|---|---|
| clk | in | rising edge captures the inputs and starts an access, low phase precharges |
| we | in | 1 writes `din`, 0 reads |
| addr3 ... addr0 | in | row address |
| din15 ... din0 | in | write data, bit j to column j |
| sae | in | sense enable, one fixed delay after the `clk` rise (2.0 ns), falls with `clk` |
| trim1, trim0 | in | static assist code, 00 shallowest, 11 deepest, default 01 |
| assist_dis | in | static, 1 keeps every header on during writes |
| sleep | in | static, 1 holds the data at the lowest current; rises only while `clk` is low and no access is under way, and at least 0.1 ns before the next `clk` rise |
| dout15 ... dout0 | out | read data, held from one read to the next |
| vdd, vss | supply | 1.62 to 1.98 V |

Setup and hold of `we`, `addr` and `din` are 0.3 ns or less at every corner, so a register-launched driver may change them just after the `clk` rise. `sae` is gated inside with the captured read enable and with `wl_ok`, so a write never disturbs `dout` and a late wordline makes a read slower, never wrong.

## 6. Write assist

During a write the headers of all 16 columns turn off as soon as the captured `we_q` has settled, and each column's clamp pulls `vddc` to one PMOS threshold above the selected tap. The wordline waits for the collapse behind a long-channel delay in `ctrl`, and `vddc` returns to `vdd` after the wordline is off. The assist levels per code come from `make vddc-table` (bench `vddc_table`, schematic) and are in `tables/vddc.csv`.

The assist adds write margin; it does not make the write possible. On the drawn cell at ss_cold, over 10 fixed-seed samples, the write trip margin is 570 to 750 mV (mean 655 mV, sigma 49 mV) at code 01 and 420 to 600 mV (mean 505 mV, sigma 49 mV) with `assist_dis` high, so the assist adds about 150 mV there (`signoff sim signoff/sram16x16.toml write_trip --corner ss_cold --samples 10 --at assist_dis=0,1`, extracted bitcell and header, run on 2026-12-25). The review of the first cut found 550 to 740 mV and 480 to 640 mV on the schematic cell, about 70 to 100 mV of assist, with the collapse shallowest at ss_cold, where writes are weakest, and both near 300 mV at 1.2 V. The cell is sized for read stability, and the assist is what lets it stay so.

## 7. Sense interlock

The external `sae` sets the sensing time inside the range, one fixed delay of 2.0 ns after the `clk` rise. A detector at the far edge of the array (`wlsense`) discharges one of two precharged NOR8 nodes when the far end of any wordline rises, and its output `wl_ok` is an input of the `sae_i` gate in `ctrl`. A late wordline at low supply therefore delays `sae_i` instead of letting the amplifier resolve an empty bitline pair. No bitline development delay is added. The project rows `interlock_ahead_of_sense_enable` and `sense_enable_lag` hold `wl_ok` ahead of `sae` and `sae_i` within 0.25 ns of `sae` at every corner, and `sense_margin` holds the differential at `sae_i` at six sigma of the sense offset or more. Below the range the interlock takes over (`doc/low_supply_sensing.rst`).

## 8. Standby and sleep

Each part of the macro has its own supply strap from the `vdd` pin, and `far_corner` ends with the clock stopped low in both register states (every flip-flop holding 0 with 1 at its input, then the reverse), each followed by a sleep. The current of each strap is averaged over 10 ns of that transient. The whole macro's figures at ff_hot in the CI run are below, in the worse register state (extracted core, schematic periphery).

| Part | Standby (uA) | Sleep (uA) |
|---|---|---|
| Array, column headers, precharge and write drivers | 0.08 | 0.161 |
| Tap ladder with its selector | 2.87 | 0.005 |
| Periphery behind its switch, the always-on `wa` stage and the sleep control | 2.59 | 0.010 |
| Whole macro | 5.54 (21.7 nA a bit) | 0.176 (0.69 nA a bit) |

The specification's standby row names the array alone, 0.64 nA a bit at ff_hot (bench `leakage`). The review of the landed design measured 18.6 uA for the whole macro at ff_hot, before the ladder was cut from 9.0 uA to 2.9 uA and the periphery's final drivers, register clock buffer and flip-flops were given long-channel devices off the read path. The other corners print lower standby figures, and their 10 ns sleep windows, 45 ns after entry, still hold part of the entry transient (0.44 uA at tt, 0.49 uA at ss_cold), so only the ff_hot figure is held by a row.

In sleep (`sleep` high, only while `clk` is low) the periphery's switch is off and its supply is pulled to ground, `dout` is clamped low, the headers are off and the clamps take each column's supply to the trimmed code's write level before the ladder turns off about 20 ns later. The header's off copies of the cells' pull-ups and pull-downs then hold the level: at code 11 on the slice it is 710 mV (fs_hot) to 1056 mV (ss_cold) and moves by 1.3 mV or less through 100 ns of sleep. A read may start 20 ns after `sleep` falls, and the first read's data come 22.4 to 22.7 ns after it. An assisted write must wait up to 1.59 us for the tap to settle from `vdd` (code 00, fs_hot, bench `unit_assist_ref`). A long sleep at sf_hot is not safe: the level that it reaches there is 126 mV, where the hold margin is 11 mV, and that row stands in `signoff/pending`. The datasheet, section 13, has the rules and the figures at every corner.

## 9. Drawn core

`layout/core.py` draws the bitcell, the 16 x 16 array of mirrored cells, the column header at the column pitch and the core (`core16x16`, the array over the row of 16 headers) under the kit's ordinary logic rules, with no router and no generator library. `make layout` writes the GDS into `build/gds/`; no GDS is committed. The plots are `doc/layout_bitcell.png`, `doc/layout_array.png`, `doc/layout_colhead.png` and `doc/layout_core.png`.

The bitcell is a thin cell, 4.92 x 2.30 um: an n-well strip along the column in the middle holds the two pull-ups, with an NMOS strip on each side. Its two halves are alike, the right half being the left one turned by 180 degrees, because a mirror would cross the two cross-couple wires on one layer. The wordline is a met2 strap through the row, contacted to each access gate, and runs out to the far edge, where `wlsense` takes the far ends. The bitlines and `vddc` are met1 along the column. Every cell carries its own n-tap on `vddc` and p-tap on `vss`, so the leaf is clean on its own and no strap row is needed, at the cost of area. Each column's n-well is one strip on its `vddc`, 3.06 um from its neighbours'. The header is 4.92 x 10.33 um, with its own `vdd` well for the header, the keeper and the two retention diode fingers, the column's `vddc` well for the clamp, and the diode's NMOS sleep switch.

Each drawn block has a configuration of kind `analog`, which passes the kit's KLayout deck and Magic's full rules with zero errors and an LVS match in netgen, with one short row on the block alone.

| Configuration | Cells | Row |
|---|---|---|
| `signoff/bitcell.toml` | bitcell | read current of the extracted cell, at least 15 uA |
| `signoff/colhead.toml` | colhead | collapse settling of one column, at most 1.1 ns |
| `signoff/array16x16.toml` | array16x16, bitcell | read current of the far corner cell, at least 15 uA; area |
| `signoff/core16x16.toml` | core16x16 and its children | collapse settling of column 15 with all 16 columns collapsing, at most 1.1 ns |

The area per bit is compared below with the foundry's SRAM cell and two published SKY130 macros, whose sizes come from their LEF views. No kit cell is copied or used.

| Design | Size | Area per bit |
|---|---|---|
| obelus-sram bitcell (logic rules, tapped) | 4.92 x 2.30 um | 11.3 um2 |
| obelus-sram array, 16 x 16 | 78.72 x 36.80 um | 11.3 um2 |
| obelus-sram core, array and header row | 78.72 x 47.13 um | 14.5 um2 |
| foundry SRAM cell (special rules) | 1.31 x 1.58 um | 2.07 um2 |
| OpenRAM macro sky130_sram_1kbyte_1rw1r_32x256_8 (8192 bits, dual port) | 479.78 x 397.50 um | 23.3 um2 |
| SRAM22 macro sram22_64x32m4w8 (2048 bits) | 274.79 x 205.29 um | 27.5 um2 |

The cell is 5.5 times the foundry cell, the price of logic rules and a tap in every cell. The two macros include their periphery, which this table leaves out for obelus-sram.

## 10. Far-column slice

The mismatch runs of the whole function use a slice of the macro (`netlist/slice15.spice`): column 15 with every block that acts on it, the other 15 column headers as real instances on their columns' supply, and the other columns' loads on the shared lines. It matches the whole macro within 1.6% on access and 0.9% on the bitline differential at `sae_i`, and within 2 mV on the collapse depth and 5 mV on the lowest `vtap`, at ss_cold, sf_hot and fs_hot (`doc/slice_check.rst`). One slice run costs about 0.8 CPU-minutes against about 4 for the macro.

The slice's mismatch rows run 5 fixed-seed samples a corner in CI. The larger set, `make slice-mismatch` (20 samples at each of ss_cold, sf_hot and fs_hot at code 01, and 20 at fs_hot at code 11, extracted cells, schematic periphery), was run once on 2026-12-25. All 80 samples read and wrote with zero bit errors and left every cell of the column intact. Over them the worst access was 2.88 ns (ss_cold), the worst `vddc` settling 36.7 mV (fs_hot), the smallest lead of `wl_ok` over `sae` 0.089 ns (ss_cold) and the smallest differential at `sae_i` 1425 mV (ss_cold). No sample failed.

## 11. Sign-off cost

The whole `.ci/run` of the results above took 2254 s on this machine's 8 cores, and the sign-off 210.0 CPU-minutes, over the half hour and the 200 CPU-minutes of the budget. The configurations took the times below.

| Configuration | Wall (s) | CPU-minutes |
|---|---|---|
| array16x16 | 19 | 0.8 |
| bitcell | 3 | 0.1 |
| colhead | 25 | 1.3 |
| core16x16 | 38 | 1.7 |
| sram16x16 | 2142 | 206.1 |

The sign-off of the specification as built took 139.7 CPU-minutes. The standby and sleep tail doubles the length of each of the six `far_corner` runs, the sleep tail adds about half to each of the 25 `slice_far` runs, and the header's 24 sleep devices slow every column bench, which is why the load columns of `write_trip` and `hold_snm` now carry the header's write-time devices alone. On a 2-core machine the sign-off is estimated at about 105 minutes, inside the 120 minutes that CI allows but past the budget. Bringing it back within budget is open work.

## 12. Limits of this release

`signoff/pending` holds two items: the retention SNM of a long sleep at sf_hot (11 mV against 100 mV, three attempts in the design notes, note 28), and the failure model's lowest supply, which the CI run did not give because its write trip search met a sample that flipped with the bitline at `vdd`, which the search now fails. The sign-off is over its CPU budget (section 11). The limits below are of the models and views.
- The periphery is schematic, with estimated wire loads, and only the bitcell and the column header are drawn and extracted.
- The extraction is capacitance only, at the kit's one nominal set of capacitances at every corner, because the kit has no parameter that scales interconnect capacitance. The wordline and bitline resistance and the column well junction are computed from the drawn shapes. The resistance follows the metal sheet resistance of the res corners, but not the metal's temperature coefficient, and the resistance from the strap to each access gate (about 0.3 kohm through its contacts) is left out.
- The 90 fF of the other sense amplifiers and the 20 fF bitlines of the other columns in the slice are estimates.
- Both bitlines step 54 to 91 mV above `vdd` when the precharge devices turn off, and stay there for about 2 ns. It costs at most 4.1 mV of read SNM, and the row `read_snm_lifted_bitlines` holds the read SNM with the bitlines 120 mV above `vdd` (`doc/bitline_overshoot.rst`).
- Density is a chip rule judged after fill, so the core's metal density is given for the integrator (`doc/datasheet.rst`, section 12).

## 13. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `layout/` | the gdstk script of the drawn core, its plot script and the antenna and density checks |
| `netlist/` | generated array, slice array and LVS netlists, their generator, the hand-written top level and slice |
| `benches/` | ngspice testbenches of the sign-off rows and the command benches of the model, the trim and the sequencer; `benches/model/` holds the model's block decks, `benches/march/` the sequencer's testbench and cosimulation, `benches/unit/` single blocks, `benches/crossings/` the crossing corners |
| `measure/` | measurement code (SNM, write trip, waveforms, deck runs) and the bench sequences |
| `model/` | the bitline and cell failure model, the failure maps and the committed margins table |
| `rtl/` | the March C- and trim sequencer in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `tables/` | device, gate and assist level tables with their decks and generator |
| `tests/` | unit tests; `tests/cases/` holds the generated bench inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design review, design notes, records and plots |
