far_corner  far row and column write and read of sram16x16
* ============================================================================
* far_corner.sp  far row and column write and read of sram16x16
* ============================================================================

.param period     = 20n
.param first_rise = 5n
.param code       = 1
.param assist_dis = 0

.include netlist/array16x16.spice
.include netlist/sram16x16.spice
.include benches/doutload.spice
.include benches/macro_pins.spice
.include tests/cases/far_corner.stim.spice

.csparam vdd = {vdd}

* Trapezoidal integration rings in the supply straps after every edge, tens
* of microamperes about a mean of nanoamperes, which no window can average
* out. Gear's second order damps it.
.option method=gear

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap)
+ v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15)
+ v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb)
+ v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
+ v(sleep) v(xsram.vddp) v(xsram.slp_late)
+ @r.xsram.rstrap_core[i] @r.xsram.rstrap_ref[i] @r.xsram.rstrap_per[i]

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
tran 20p 397n 0 250p
* supply current of each part, from its strap
let i_core = @r.xsram.rstrap_core[i]
let i_ref  = @r.xsram.rstrap_ref[i]
let i_per  = @r.xsram.rstrap_per[i]
set wr_singlescale
set wr_vecnames
linearize v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb) v(sleep) v(xsram.vddp) v(xsram.slp_late) i_core i_ref i_per
wrdata far_corner_waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb) v(sleep) v(xsram.vddp) v(xsram.slp_late) i_core i_ref i_per

* settled sleep: the same circuit again, from its operating point, into a
* sleep with every input high (the state that once fed the gated well),
* long enough for the tap decoupling, the periphery and the column supplies
* to settle. Nothing switches after the entry, so the steps grow to 1 us.
* Its operating point is found by the same transient as above. Over 15 to
* 20 us the core at ss and 100 C still fell by 0.4 nA a microsecond and the
* ladder read -16 pA from that point (+9 pA from gmin stepping's); over 30
* to 40 us both starts agree within 1.3% in the core and both read +43 to
* +50 pA in the ladder (design notes, note 60), so the run is 40 us.
let high = vdd
alter @vin_sleep[pwl] = [ 0 0 1n 0 1.1n $&high 1 $&high ]
alter @vin_sleep[dc] = 0
foreach pin we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
  alter @vin_$pin[pwl] = [ 0 $&high 1 $&high ]
  alter @vin_$pin[dc] = $&high
end
foreach pin clk sae
  alter @vin_$pin[pwl] = [ 0 0 1 0 ]
  alter @vin_$pin[dc] = 0
end
tran 1n 40u 0 1u
let i_core = @r.xsram.rstrap_core[i]
let i_ref  = @r.xsram.rstrap_ref[i]
let i_per  = @r.xsram.rstrap_per[i]
wrdata far_corner_sleep.txt v(sleep) v(clk) i_core i_ref i_per
setplot tran1
.endc

.include tests/cases/cells_final.spice
.end
