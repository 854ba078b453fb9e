slice_far  far row and column write and read on the far-column slice
* ============================================================================
* slice_far.sp  far row and column write and read on the slice
* ============================================================================

.param period     = 20n
.param first_rise = 5n
.param code       = 1
.param assist_dis = 0

.include netlist/array_slice.spice
.include netlist/slice15.spice
.include benches/doutload.spice
.include benches/slice_pins.spice
.include tests/cases/slice_far.stim.spice

.save v(clk) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n)
+ v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15)
+ v(xsram.wlf14) v(xsram.wlf15)
+ v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb)
+ v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)

.control
tran 20p 207n 0 250p
set wr_singlescale
set wr_vecnames
linearize v(clk) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
wrdata slice_far_waves.txt v(clk) v(dout15) v(sae) v(xsram.wl_ok) v(xsram.sae_i) v(xsram.wen) v(xsram.pch_n) v(xsram.wa) v(xsram.vddc15) v(xsram.vtap) v(xsram.bl15) v(xsram.blb15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
setplot tran1
.endc

.include tests/cases/cells_final_slice.spice
.end
