slice_overshoot  far column reads with the bitlines, sense amplifier and cells saved
* ============================================================================
* slice_overshoot.sp  high bitline above vdd in reads, far column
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

* ---------------------------------------------------------------- saved nodes
* Every cell of the column is kept, so the unselected ones can be judged
* from the waves as well as from their final state.
.save v(clk) v(sae) v(dout15) v(xsram.sae_i) v(xsram.wl_ok) v(xsram.pch_n)
+ v(xsram.wen) v(xsram.wl14) v(xsram.wl15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.vddc15)
+ v(xsram.bl15) v(xsram.blb15) v(xsram.xsa15.tail) v(xsram.xsa15.ia) v(xsram.xsa15.ib) v(xsram.xsa15.la)
+ v(xsram.xsa15.lb) v(xsram.xarray.xc0_15.q) v(xsram.xarray.xc0_15.qb) v(xsram.xarray.xc1_15.q) v(xsram.xarray.xc1_15.qb) v(xsram.xarray.xc2_15.q)
+ v(xsram.xarray.xc2_15.qb) v(xsram.xarray.xc3_15.q) v(xsram.xarray.xc3_15.qb) v(xsram.xarray.xc4_15.q) v(xsram.xarray.xc4_15.qb) v(xsram.xarray.xc5_15.q)
+ v(xsram.xarray.xc5_15.qb) v(xsram.xarray.xc6_15.q) v(xsram.xarray.xc6_15.qb) v(xsram.xarray.xc7_15.q) v(xsram.xarray.xc7_15.qb) v(xsram.xarray.xc8_15.q)
+ v(xsram.xarray.xc8_15.qb) v(xsram.xarray.xc9_15.q) v(xsram.xarray.xc9_15.qb) v(xsram.xarray.xc10_15.q) v(xsram.xarray.xc10_15.qb) v(xsram.xarray.xc11_15.q)
+ v(xsram.xarray.xc11_15.qb) v(xsram.xarray.xc12_15.q) v(xsram.xarray.xc12_15.qb) v(xsram.xarray.xc13_15.q) v(xsram.xarray.xc13_15.qb) v(xsram.xarray.xc14_15.q)
+ v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)

.control
tran 20p 207n 0 250p
set wr_singlescale
set wr_vecnames
linearize v(clk) v(sae) v(dout15) v(xsram.sae_i) v(xsram.wl_ok) v(xsram.pch_n) v(xsram.wen) v(xsram.wl14) v(xsram.wl15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.vddc15) v(xsram.bl15) v(xsram.blb15) v(xsram.xsa15.tail) v(xsram.xsa15.ia) v(xsram.xsa15.ib) v(xsram.xsa15.la) v(xsram.xsa15.lb) v(xsram.xarray.xc0_15.q) v(xsram.xarray.xc0_15.qb) v(xsram.xarray.xc1_15.q) v(xsram.xarray.xc1_15.qb) v(xsram.xarray.xc2_15.q) v(xsram.xarray.xc2_15.qb) v(xsram.xarray.xc3_15.q) v(xsram.xarray.xc3_15.qb) v(xsram.xarray.xc4_15.q) v(xsram.xarray.xc4_15.qb) v(xsram.xarray.xc5_15.q) v(xsram.xarray.xc5_15.qb) v(xsram.xarray.xc6_15.q) v(xsram.xarray.xc6_15.qb) v(xsram.xarray.xc7_15.q) v(xsram.xarray.xc7_15.qb) v(xsram.xarray.xc8_15.q) v(xsram.xarray.xc8_15.qb) v(xsram.xarray.xc9_15.q) v(xsram.xarray.xc9_15.qb) v(xsram.xarray.xc10_15.q) v(xsram.xarray.xc10_15.qb) v(xsram.xarray.xc11_15.q) v(xsram.xarray.xc11_15.qb) v(xsram.xarray.xc12_15.q) v(xsram.xarray.xc12_15.qb) v(xsram.xarray.xc13_15.q) v(xsram.xarray.xc13_15.qb) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
wrdata slice_overshoot_waves.txt v(clk) v(sae) v(dout15) v(xsram.sae_i) v(xsram.wl_ok) v(xsram.pch_n) v(xsram.wen) v(xsram.wl14) v(xsram.wl15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.vddc15) v(xsram.bl15) v(xsram.blb15) v(xsram.xsa15.tail) v(xsram.xsa15.ia) v(xsram.xsa15.ib) v(xsram.xsa15.la) v(xsram.xsa15.lb) v(xsram.xarray.xc0_15.q) v(xsram.xarray.xc0_15.qb) v(xsram.xarray.xc1_15.q) v(xsram.xarray.xc1_15.qb) v(xsram.xarray.xc2_15.q) v(xsram.xarray.xc2_15.qb) v(xsram.xarray.xc3_15.q) v(xsram.xarray.xc3_15.qb) v(xsram.xarray.xc4_15.q) v(xsram.xarray.xc4_15.qb) v(xsram.xarray.xc5_15.q) v(xsram.xarray.xc5_15.qb) v(xsram.xarray.xc6_15.q) v(xsram.xarray.xc6_15.qb) v(xsram.xarray.xc7_15.q) v(xsram.xarray.xc7_15.qb) v(xsram.xarray.xc8_15.q) v(xsram.xarray.xc8_15.qb) v(xsram.xarray.xc9_15.q) v(xsram.xarray.xc9_15.qb) v(xsram.xarray.xc10_15.q) v(xsram.xarray.xc10_15.qb) v(xsram.xarray.xc11_15.q) v(xsram.xarray.xc11_15.qb) v(xsram.xarray.xc12_15.q) v(xsram.xarray.xc12_15.qb) v(xsram.xarray.xc13_15.q) v(xsram.xarray.xc13_15.qb) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
setplot tran1
.endc

.end
