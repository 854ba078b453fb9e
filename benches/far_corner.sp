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
tran 1n 20u 0 1u
let i_core = @r.xsram.rstrap_core[i]
let i_ref  = @r.xsram.rstrap_ref[i]
let i_per  = @r.xsram.rstrap_per[i]
wrdata far_corner_sleep.txt v(sleep) v(clk) i_core i_ref i_per
setplot tran1
.endc

.include tests/cases/cells_final.spice
.end
