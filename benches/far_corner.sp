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

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap)
+ v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15)
+ v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb)
+ v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
+ v(sleep) v(xsram.vddp) v(xsram.slp_late)
+ @r.xsram.rstrap_core[i] @r.xsram.rstrap_ref[i] @r.xsram.rstrap_per[i]

.control
tran 20p 442n 0 250p
* supply current of each part, from its strap
let i_core = @r.xsram.rstrap_core[i]
let i_ref  = @r.xsram.rstrap_ref[i]
let i_per  = @r.xsram.rstrap_per[i]
set wr_singlescale
set wr_vecnames
linearize v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb) v(sleep) v(xsram.vddp) v(xsram.slp_late) i_core i_ref i_per
wrdata far_corner_waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb) v(sleep) v(xsram.vddp) v(xsram.slp_late) i_core i_ref i_per
setplot tran1
.endc

.include tests/cases/cells_final.spice
.end
