trim  checkerboard and inverse on the far column of the slice at one assist code
* ============================================================================
* trim.sp  trim sequence on the slice at one assist code
* ============================================================================

.param period     = 20n
.param first_rise = 5n
.param code       = 1
.param assist_dis = 0

.include netlist/array_slice.spice
.include netlist/slice15.spice
.include benches/doutload.spice
.include benches/slice_pins.spice
.include tests/cases/trim.stim.spice

.save v(clk) v(dout15) v(xsram.vddc15)

.csparam period     = {period}
.csparam first_rise = {first_rise}

.control
set num_threads=1
tran 20p 1287n 0 250p
set wr_singlescale
set wr_vecnames
linearize v(clk) v(dout15) v(xsram.vddc15) v(xsram.xarray.xc0_15.q) v(xsram.xarray.xc0_15.qb) v(xsram.xarray.xc1_15.q) v(xsram.xarray.xc1_15.qb) v(xsram.xarray.xc2_15.q) v(xsram.xarray.xc2_15.qb) v(xsram.xarray.xc3_15.q) v(xsram.xarray.xc3_15.qb) v(xsram.xarray.xc4_15.q) v(xsram.xarray.xc4_15.qb) v(xsram.xarray.xc5_15.q) v(xsram.xarray.xc5_15.qb) v(xsram.xarray.xc6_15.q) v(xsram.xarray.xc6_15.qb) v(xsram.xarray.xc7_15.q) v(xsram.xarray.xc7_15.qb) v(xsram.xarray.xc8_15.q) v(xsram.xarray.xc8_15.qb) v(xsram.xarray.xc9_15.q) v(xsram.xarray.xc9_15.qb) v(xsram.xarray.xc10_15.q) v(xsram.xarray.xc10_15.qb) v(xsram.xarray.xc11_15.q) v(xsram.xarray.xc11_15.qb) v(xsram.xarray.xc12_15.q) v(xsram.xarray.xc12_15.qb) v(xsram.xarray.xc13_15.q) v(xsram.xarray.xc13_15.qb) v(xsram.xarray.xc14_15.q) v(xsram.xarray.xc14_15.qb) v(xsram.xarray.xc15_15.q) v(xsram.xarray.xc15_15.qb)
wrdata trim_waves.txt v(clk) v(dout15) v(xsram.vddc15)

* ---------------------------------------------------------------- cell states
* q - qb of each cell 0.5 ns before every clk rise and once after the last
* cycle, read from the linearized plot by index
let d0 = v(xsram.xarray.xc0_15.q) - v(xsram.xarray.xc0_15.qb)
let d1 = v(xsram.xarray.xc1_15.q) - v(xsram.xarray.xc1_15.qb)
let d2 = v(xsram.xarray.xc2_15.q) - v(xsram.xarray.xc2_15.qb)
let d3 = v(xsram.xarray.xc3_15.q) - v(xsram.xarray.xc3_15.qb)
let d4 = v(xsram.xarray.xc4_15.q) - v(xsram.xarray.xc4_15.qb)
let d5 = v(xsram.xarray.xc5_15.q) - v(xsram.xarray.xc5_15.qb)
let d6 = v(xsram.xarray.xc6_15.q) - v(xsram.xarray.xc6_15.qb)
let d7 = v(xsram.xarray.xc7_15.q) - v(xsram.xarray.xc7_15.qb)
let d8 = v(xsram.xarray.xc8_15.q) - v(xsram.xarray.xc8_15.qb)
let d9 = v(xsram.xarray.xc9_15.q) - v(xsram.xarray.xc9_15.qb)
let d10 = v(xsram.xarray.xc10_15.q) - v(xsram.xarray.xc10_15.qb)
let d11 = v(xsram.xarray.xc11_15.q) - v(xsram.xarray.xc11_15.qb)
let d12 = v(xsram.xarray.xc12_15.q) - v(xsram.xarray.xc12_15.qb)
let d13 = v(xsram.xarray.xc13_15.q) - v(xsram.xarray.xc13_15.qb)
let d14 = v(xsram.xarray.xc14_15.q) - v(xsram.xarray.xc14_15.qb)
let d15 = v(xsram.xarray.xc15_15.q) - v(xsram.xarray.xc15_15.qb)
let step   = time[1] - time[0]
let sample = 0
let at     = 0
let index  = 0
echo "time d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15" > trim_cells.txt
while sample <= 64
  let at    = first_rise + sample * period - 0.5n
  let index = floor(at / step + 0.5)
  let s0 = d0[index]
  let s1 = d1[index]
  let s2 = d2[index]
  let s3 = d3[index]
  let s4 = d4[index]
  let s5 = d5[index]
  let s6 = d6[index]
  let s7 = d7[index]
  let s8 = d8[index]
  let s9 = d9[index]
  let s10 = d10[index]
  let s11 = d11[index]
  let s12 = d12[index]
  let s13 = d13[index]
  let s14 = d14[index]
  let s15 = d15[index]
  echo "$&at $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9 $&s10 $&s11 $&s12 $&s13 $&s14 $&s15" >> trim_cells.txt
  let sample = sample + 1
end
setplot tran1
.endc

.include tests/cases/cells_final_slice.spice
.end
