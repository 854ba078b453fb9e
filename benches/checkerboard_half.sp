checkerboard_half  one half of the whole-array checkerboard of sram16x16
* ============================================================================
* checkerboard_half.sp  whole-array checkerboard or inverse, written and read
* ============================================================================

* The stimulus of the half, with its initial cells, is included ahead of
* this body by benches/checkerboard.py.

.param period     = 20n
.param first_rise = 5n
.param code       = 1
.param assist_dis = 0

.include netlist/array16x16.spice
.include netlist/sram16x16.spice
.include benches/doutload.spice
.include benches/macro_pins.spice

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
* Operating point by a transient (ngspice's optran: no direct Newton, no gmin
* or source stepping; 10 ns steps for 3 us with every source at its t = 0
* value). Direct Newton fails on the whole macro's 20,000 equations, and
* dynamic gmin stepping took 2 to 3 minutes of each run. The transient takes
* about 20 s and reaches the same DC point (the assist reference at tt within
* 0.1 uV), with the latches at rails where gmin stepping left some at
* mid-levels. In far_corner the cells kept their .ic states at every corner
* with 10 ns steps; 100 ns steps lost half of them at ff_hot (design notes,
* note 60).
optran 0 0 0 10n 3u 0
tran 50p 647n 0 500p
set wr_singlescale
set wr_vecnames
linearize v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata checkerboard_waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
setplot tran1
.endc

.include tests/cases/cells_final.spice
.end
