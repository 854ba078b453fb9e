slice_sleep  far column through a long sleep and two blocked entries on the slice
* ============================================================================
* slice_sleep.sp  sleep, blocked entries and wake on the slice
* ============================================================================

.param period     = 20n
.param first_rise = 5n
.param code       = 3
.param assist_dis = 0

.include netlist/array_slice.spice
.include netlist/slice15.spice
.include benches/doutload.spice
.include benches/slice_pins.spice
.include tests/cases/slice_sleep.stim.spice

.save v(clk) v(sleep) v(dout15) v(sae) v(xsram.sae_i) v(xsram.wen) v(xsram.we_q) v(xsram.wl_ok)
+ v(xsram.vddc15) v(xsram.vddp) v(xsram.vddp_off) v(xsram.slp_late) v(xsram.bl15) v(xsram.blb15)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6)
+ v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13)
+ v(xsram.wl14) v(xsram.wl15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q)
+ v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)

* The operating point is the settled sleep, so the run starts with vddc at
* its long-sleep level. The 0.5 ns step limit keeps the edges. The sleeps
* are quiet and take the limit.
.control
tran 20p 406.4n 0 500p
set wr_singlescale
set wr_vecnames
let vddc_start = v(xsram.vddc15)[0]
echo "long-sleep vddc15 $&vddc_start"
linearize v(clk) v(sleep) v(dout15) v(sae) v(xsram.sae_i) v(xsram.wen) v(xsram.we_q) v(xsram.wl_ok) v(xsram.vddc15) v(xsram.vddp) v(xsram.vddp_off) v(xsram.slp_late) v(xsram.bl15) v(xsram.blb15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
wrdata slice_sleep_waves.txt v(clk) v(sleep) v(dout15) v(sae) v(xsram.sae_i) v(xsram.wen) v(xsram.we_q) v(xsram.wl_ok) v(xsram.vddc15) v(xsram.vddp) v(xsram.vddp_off) v(xsram.slp_late) v(xsram.bl15) v(xsram.blb15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15) v(xsram.wlf14) v(xsram.wlf15) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
setplot tran1
.endc

.include tests/cases/cells_final_slice.spice
.end
